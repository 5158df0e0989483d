proc draw_latch {} {
  load latch -silent

  # device with bare li contacts; the wiring adds mcon where it needs them
  set mos {{name dev x y w args} {
    device $name sky130_fd_pr__$dev $x $y w $w l 0.5 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 {*}$args
  }}

  # shared gate of a column, from the nfet to the pfet
  set strip {{x y1 y2} {
    rect poly [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
  }}

  # poly contact with its li pad, centred on x y
  set pc {{x y} {
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
  }}
  set mc {{x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
  }}
  set v1 {{x y} {
    rect met1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect met2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  }}

  # li stub from a contact to a rail, with its mcon on the rail
  set stub {{x y1 y2 yc} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect mcon [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
  }}

  # nor3 and reset inverter: nfets at y 30.25, pfets at y 32.55
  foreach {n p x} {xnor_n1 xnor_p1 33.55 xnor_n2 xnor_p2 35.0 xreset_n xreset_p 36.45 xnor_n3 xnor_p3 38.6} {
    apply $mos $n nfet_01v8 $x 30.25 0.42
    apply $mos $p pfet_01v8 $x 32.55 0.84
    apply $strip $x 30.5 32.1
  }

  # off half: pfets at y 34.8, nfets at y 37.6
  # on half: nfets at y 39.35, pfets at y 42.35, with the ack inverter at the end
  # Each output stage is drawn as two fingers to keep its row short. LVS merges them into the
  # schematic's single device.
  foreach {tier yp yn} {off 34.8 37.6 on 42.35 39.35} {
    apply $mos x${tier}_set_p pfet_01v8 33.45 $yp 0.84
    apply $mos x${tier}_set_n nfet_01v8 33.45 $yn 0.84
    apply $mos x${tier}_hold_p pfet_01v8 34.85 $yp 0.84
    apply $mos x${tier}_hold_n nfet_01v8 34.85 $yn 0.42
    apply $mos x${tier}_ack_p pfet_01v8 36.25 $yp 0.84
    apply $mos x${tier}_ack_n nfet_01v8 36.25 $yn 0.42
    apply $mos x${tier}_out_p pfet_01v8 38.0 $yp 1 nf 2
    apply $mos x${tier}_out_n nfet_01v8 38.0 $yn 0.5 nf 2
  }
  apply $mos xack_p pfet_01v8 39.8 42.35 0.84
  apply $mos xack_n nfet_01v8 39.8 39.35 0.42
  foreach x {33.45 34.85 36.25 37.605 38.395} {
    apply $strip $x 35.3 37.3
    apply $strip $x 39.6 41.9
  }
  apply $strip 39.8 39.6 41.9
  rect poly 37.355 36.165 38.645 36.435
  rect poly 37.355 41.165 38.645 41.435

  # wells with their taps
  rect nwell 32.7 31.8 40.4 35.6
  rect nwell 32.7 41.45 40.4 44.2
  tap_strip nsubdiff 39.4 34.4 40.2 35.2 x
  rect met1 39.45 34.65 40.15 34.95
  rect li 39.715 33.6 39.885 34.8
  apply $mc 39.8 33.6
  tap_strip nsubdiff 34.2 43.35 36.4 43.95 x
  tap_strip psubdiff 39.4 38.2 40.2 38.7 x

  # vdd: rails, the riser between them, the top rail
  rect met1 32.95 33.45 40.3 33.75
  rect met1 32.95 43.5 40.3 43.8
  rect met1 33.0 43.5 33.5 44.6
  rect met1 39.8 43.5 40.3 44.6
  rect met2 32.95 33.45 33.25 43.8
  apply $v1 33.1 33.6
  apply $v1 33.1 43.65
  foreach x {33.155 36.055} {
    apply $mc $x 32.55
    rect met1 [expr {$x - 0.155}] 32.4 [expr {$x + 0.155}] 33.75
  }
  foreach x {33.055 37.21 38.79} {
    apply $stub $x 33.515 34.4 33.6
    apply $stub $x 42.7 43.735 43.65
  }
  apply $stub 39.405 42.7 43.735 43.65

  # vss: drop to the spine, bus under the nor3, riser and rail between the halves
  rect met2 31.0 24.0 31.4 29.4
  rect via1 31.07 24.07 31.33 24.33
  rect met1 31.04 24.04 31.36 24.36
  rect met2 31.0 29.1 32.25 29.4
  rect met2 31.95 29.1 32.25 38.6
  rect met2 31.95 29.4 39.6 29.76
  rect met1 31.95 38.3 40.3 38.6
  apply $v1 32.1 38.45
  foreach x {33.155 35.395 36.055 38.995} {
    apply $stub $x 29.45 30.48 29.6
    apply $v1 $x 29.6
  }
  foreach x {33.055 36.645 37.21 38.79} {
    apply $stub $x 37.8 39.2 38.45
  }
  rect li 39.32 38.365 39.49 39.3

  # on and off from the comparators up the left edge, the vss riser between them
  rect met1 30.6 30.4 31.8 30.8
  rect met1 30.6 31.4 32.75 31.8
  apply $v1 31.6 30.6
  apply $v1 32.6 31.6
  rect met2 31.45 30.45 31.75 40.9
  rect met2 32.45 31.45 32.75 35.9
  apply $v1 32.6 35.75
  rect met1 32.45 35.6 33.6 35.9
  apply $pc 33.45 35.75
  apply $mc 33.45 35.75
  apply $v1 31.6 40.75
  rect met1 31.45 40.6 33.6 40.9
  apply $pc 33.45 40.75
  apply $mc 33.45 40.75

  # nor3: pull-up chain and its output
  rect li 33.86 32.465 34.69 32.635
  rect li 35.31 32.9 35.48 33.33
  rect li 38.91 32.9 39.08 33.33
  rect li 35.31 33.16 39.08 33.33
  rect li 33.86 30.165 34.69 30.335
  apply $mc 34.275 30.25
  apply $v1 34.275 30.25
  rect met2 34.1 30.1 38.4 30.4
  rect met1 38.0 28.8 38.4 32.75
  foreach y {30.25 31.15 32.55} {
    apply $mc 38.205 $y
  }
  apply $v1 38.205 30.25

  # reset inverter: gate from reset_b, output down to the switch
  apply $pc 36.45 31.15
  rect li 36.365 31.065 38.29 31.235
  rect met1 36.73 28.8 37.2 32.75
  apply $mc 36.845 30.25
  apply $mc 36.845 32.55

  # nor3 inputs: req_on, req_off, ack
  apply $pc 33.55 31.15
  apply $mc 33.55 31.15
  rect met1 33.4 31.0 33.84 31.3
  apply $v1 33.65 31.15
  rect met2 33.5 31.0 33.8 40.35
  apply $pc 35.0 31.15
  apply $mc 35.0 31.15
  apply $v1 35.0 31.15
  rect met2 34.85 31.0 35.15 35.9
  apply $pc 38.6 31.6
  rect li 38.6 31.515 39.535 31.685
  apply $mc 39.45 31.6
  apply $v1 39.45 31.6
  rect met1 39.3 31.45 40.4 31.75
  rect met2 39.3 31.45 39.6 40.91

  # off half: state, its link to the output gate, the stack nodes
  foreach x {33.76 34.37} {
    rect li $x 36.215 [expr {$x + 0.17}] 37.5
  }
  foreach x {35.16 35.77} {
    rect li $x 35.0 [expr {$x + 0.17}] 36.385
  }
  rect li 33.76 36.215 38.085 36.385
  apply $pc 38.0 36.3
  rect li 35.16 37.515 35.94 37.685
  foreach x {33.76 34.37 36.56} {
    rect li $x 34.02 [expr {$x + 0.17}] 34.6
  }
  rect li 33.76 34.02 36.73 34.19
  apply $pc 34.85 35.75
  apply $mc 34.85 35.75
  apply $v1 35.0 35.75
  rect met1 34.7 35.6 40.4 35.9
  rect met1 37.85 34.6 38.15 37.75
  apply $mc 38.0 34.8
  apply $mc 38.0 37.6
  apply $pc 36.25 36.85
  apply $mc 36.25 36.85
  apply $v1 36.25 36.85
  rect met2 36.1 36.7 36.4 41.45

  # on half: state, its link to the output gate, the stack nodes
  foreach x {33.76 34.37} {
    rect li $x 39.4 [expr {$x + 0.17}] 41.385
  }
  foreach x {35.16 35.77} {
    rect li $x 41.215 [expr {$x + 0.17}] 42.2
  }
  rect li 33.76 41.215 38.085 41.385
  apply $pc 38.0 41.3
  rect li 35.16 39.265 35.94 39.435
  foreach x {33.76 34.37 36.56} {
    rect li $x 42.5 [expr {$x + 0.17}] 43.14
  }
  rect li 33.76 42.97 36.73 43.14
  apply $pc 34.85 40.2
  apply $mc 34.85 40.2
  apply $v1 33.65 40.2
  rect met1 33.5 40.05 40.4 40.35
  rect met1 37.85 39.2 38.15 42.5
  apply $mc 38.0 39.35
  apply $mc 38.0 42.35
  apply $pc 36.25 40.75
  apply $mc 36.25 40.75
  apply $v1 36.25 40.75

  # ack inverter: ack in from the pin side, ack_b across to both ack gates
  apply $pc 39.8 40.75
  rect li 39.365 40.665 39.8 40.835
  apply $mc 39.45 40.75
  apply $v1 39.45 40.75
  rect li 40.11 39.35 40.28 42.35
  apply $mc 40.195 41.3
  apply $v1 40.195 41.3
  rect met2 36.1 41.15 40.355 41.45
}
