proc draw_comparators {} {
  load comparators -silent

  # square cut with its landing pads, centred on x y
  set via {{x y layers} {
    foreach {layer half} $layers {
      rect $layer [format %.3f [expr {$x - $half}]] [format %.3f [expr {$y - $half}]] \
        [format %.3f [expr {$x + $half}]] [format %.3f [expr {$y + $half}]]
    }
  }}
  set via1 {met1 0.16 met2 0.16 via1 0.13}
  set via2 {met2 0.185 met3 0.25 via2 0.14}
  set via3 {met3 0.25 met4 0.2 via3 0.16}

  # tap strip: diffusion, one long contact, li and mcon
  set tap {{diff x1 y1 x2 y2} {
    set yc [expr {($y1 + $y2) / 2.0}]
    set c1 [format %.3f [expr {$yc - 0.085}]]
    set c2 [format %.3f [expr {$yc + 0.085}]]
    rect $diff $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.07}] $c1 [expr {$x2 - 0.07}] $c2
    rect ${diff}cont [expr {$x1 + 0.15}] $c1 [expr {$x2 - 0.15}] $c2
    rect mcon [expr {$x1 + 0.15}] $c1 [expr {$x2 - 0.15}] $c2
  }}

  # matched row, slots 2 to 11, plain generator orientation
  set row {xon_in1 xon_in2 xoff_in1 xoff_in2 xoff_in3 xoff_in4 xoff_in5 xoff_in6 xoff_in7 xoff_in8}
  foreach name $row i {2 3 4 5 6 7 8 9 10 11} {
    device $name sky130_fd_pr__nfet_01v8 [expr {16.0 + 2.1 * $i}] 17.6 w 1 l 1 guard 0
  }

  # row body tap and its vss bar above the gates
  apply $tap psubdiff 19.5 18.85 40.2 19.3
  rect met1 19.35 18.85 40.2 19.3
  rect met1 19.35 17.1 19.57 18.85
  rect met1 22.93 17.1 23.25 18.85
  rect met1 39.73 17.1 40.1 18.85

  # drain straps: on_stage, then the off series chain
  rect met1 20.73 17.1 21.77 18.1
  foreach i {4 5 6 7 8 9 10} {
    set x [expr {16.0 + 2.1 * $i}]
    rect met1 [format %.3f [expr {$x + 0.53}]] 17.1 [format %.3f [expr {$x + 1.57}]] 18.1
  }

  # vdiff along the lower gate contacts, in from the meeting rectangle
  rect met1 19.35 16.71 39.58 16.94
  rect met1 19.35 16.55 19.7 16.94
  rect via1 19.39 16.62 19.65 16.88
  rect met2 19.0 14.0 19.4 15.0
  rect met2 19.35 14.0 19.65 16.91

  # row nodes up to the channel
  apply $via 21.25 17.6 $via1
  apply $via 23.755 17.6 $via1
  rect met2 23.6 17.44 23.91 19.25
  rect met2 23.6 18.95 27.8 19.25
  apply $via 28.6 19.075 $via1
  rect met2 28.45 18.9 28.75 24.81
  apply $via 28.6 24.65 $via1

  # holds, plates joined to each other and to the differencer hold
  device xon_hold sky130_fd_pr__cap_mim_m3_1 7.53 34.6 w 12.8 l 20
  device xoff_hold sky130_fd_pr__cap_mim_m3_1 22.43 34.6 w 12.8 l 20
  rect met3 14.86 24.4 15.1 44.8
  rect met3 29.76 24.4 30.0 44.8

  # top plates out through the channel and back up on met2
  # The bottom plates cover the whole band, so each top plate drops to a met3 pad in the channel,
  # kept 1.34 um below capm (capm.11).
  set x 4.145
  rect met4 [expr {$x - 0.2}] 22.7 [expr {$x + 0.2}] 25.0
  apply $via $x 22.98 $via3
  apply $via $x 22.54 $via2
  rect met2 [expr {$x - 0.15}] 22.36 [expr {$x + 0.15}] 41.36

  # off_gate drops to a low pad with its two vias side by side, under the differencer's
  # vdiff line on met3 at y 22.9
  rect met4 21.9 22.2 22.32 25.0
  rect met3 21.9 22.26 22.9 22.6
  rect via3 21.95 22.27 22.27 22.59
  rect via2 22.36 22.29 22.64 22.57
  rect met2 22.28 22.24 22.72 22.62
  rect met2 22.315 22.24 22.685 41.36

  # top band vss bar on the spine, with the body tap of the lower row
  rect met1 1.2 24.3 29.85 25.0
  apply $tap psubdiff 1.3 24.62 29.7 25.05

  # sinks and inverter nfets, drains up; the generator lifts a device 0.155 without its lower contact
  foreach {name x w l} {
    xon_sink 6.29 1 4  xon_inv1_n 10.5 0.42 0.15  xon_inv2_n 12.3 0.42 0.5
    xoff_sink 24.645 1 4  xoff_inv_n 28.6 0.42 0.5
  } {
    device $name sky130_fd_pr__nfet_01v8 $x 26.555 w $w l $l guard 0 botc 0
  }
  foreach {x1 x2} {8.32 8.55 10.165 10.395 11.79 12.02 26.675 26.905 28.09 28.32} {
    rect met1 $x1 24.9 $x2 26.2
  }
  apply $via 4.145 26.4 $via1
  apply $via 22.5 26.4 $via1

  # bias pins on the sink gates
  foreach x {6.15 24.15} {
    rect met2 [expr {$x - 0.15}] 24.6 [expr {$x + 0.15}] 27.36
    apply $via $x 27.2 $via1
  }

  # pfet row: diodes, loads and their well; the generator drops a device 0.095 without its upper contact
  foreach {name x} {
    xon_diode 3.0 xon_load 7.7 xoff_diode 21.355 xoff_load1 24.555 xoff_load2 27.755
  } {
    device $name sky130_fd_pr__pfet_01v8 $x 41.105 w 2 l 2 guard 0 topc 0
  }
  rect nwell 1.3 39.5 29.8 44.2
  apply $tap nsubdiff 1.5 42.7 29.5 43.15
  rect met1 1.2 42.5 29.85 44.5
  foreach x {1.855 6.555 20.21 23.41 28.9} {
    rect met1 [expr {$x - 0.115}] 42.1 [expr {$x + 0.115}] 42.6
  }

  # gate bars, diode drains on them
  rect met1 2.02 39.765 8.68 39.995
  rect met1 20.375 39.765 28.735 39.995
  rect met1 4.03 39.765 4.26 40.3
  rect met1 22.385 39.765 22.615 40.3

  # off loads share their drain strap
  rect met1 25.585 40.2 26.725 42.2
  foreach x {4.145 8.845 22.5 26.155} {
    apply $via $x 41.2 $via1
  }

  # on_stage to its load and to the first inverter, clear of the sink gate
  rect met2 21.1 17.44 21.4 25.55
  rect met2 8.695 25.25 21.4 25.55
  rect met2 8.695 25.25 8.995 41.36
  rect met2 10.35 25.25 10.65 27.31
  apply $via 10.5 27.15 $via1

  # off_stage to its inverter and round the sink to the loads
  rect met2 27.5 18.95 27.8 38.65
  rect met2 26.0 38.35 27.8 38.65
  rect met2 26.0 38.35 26.3 41.36
  rect met2 27.5 26.92 28.75 27.22
  apply $via 28.6 27.07 $via1

  # inverter pfets over their nfets, gates joined
  foreach {name x w l} {xon_inv1_p 10.5 0.42 0.15 xon_inv2_p 12.3 0.84 0.5 xoff_inv_p 28.6 0.84 0.5} {
    device $name sky130_fd_pr__pfet_01v8 $x 27.905 w $w l $l guard 0 topc 0
  }
  rect met1 10.355 26.77 10.645 27.585
  rect met1 12.07 26.77 12.53 27.375
  rect met1 28.37 26.77 28.83 27.375
  rect poly 12.05 26.95 12.55 27.2
  rect poly 28.35 26.95 28.85 27.2

  # on inverter drains, on_mid and the on riser
  rect met1 10.8 26.19 11.08 28.21
  rect met1 11.08 26.95 12.07 27.25
  rect met1 12.7 26.19 13.0 28.42
  apply $via 12.86 27.3 $via1
  rect met2 12.7 27.14 13.0 30.76
  apply $via 12.86 30.6 $via1
  rect met1 12.7 30.4 31.8 30.8

  # off inverter drain and the off riser
  rect met1 29.0 26.19 29.45 28.76
  apply $via 29.29 28.6 $via1
  rect met2 29.14 28.44 29.44 31.76
  apply $via 29.29 31.6 $via1
  rect met1 29.13 31.4 31.8 31.8

  # inverter wells and taps, supplied from the hold plates
  rect nwell 9.7 27.0 13.3 29.45
  apply $tap nsubdiff 9.9 28.75 13.1 29.2
  rect met1 10.0 28.7 14.3 29.25
  rect met1 10.165 28.1 10.395 28.75
  rect met1 11.79 28.3 12.02 28.75
  rect nwell 27.7 27.0 29.32 29.45
  apply $tap nsubdiff 27.9 28.75 28.7 29.2
  rect met1 27.8 28.7 28.8 29.25
  rect met1 28.09 28.3 28.32 28.75
  apply $via 28.5 28.975 $via1
  rect met2 28.34 28.8 28.66 29.82
  apply $via 28.5 29.58 $via2

  # vdd to the plates, clear of the capm edge
  foreach {x1 x2 y} {13.3 14.3 28.975 13.3 14.3 43.53 28.2 29.8 43.53} {
    rect met2 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect via2 [expr {$x1 + 0.05}] [expr {$y - 0.14}] [expr {$x1 + 0.33}] [expr {$y + 0.14}]
    rect via1 [expr {$x2 - 0.36}] [expr {$y - 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.13}]
  }
}
