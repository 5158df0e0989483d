proc draw_comparators {} {
  load comparators -silent

  set via1 {met1 0.16 met2 0.16 via1 0.13}
  set via2 {met2 0.185 met3 0.25 via2 0.14}
  set via3 {met3 0.25 met4 0.2 via3 0.16}

  # matched row, slots 2 to 11, plain generator orientation
  set row {xon_in1 xon_in2 xoff_in1 xoff_in2 xoff_in3 xoff_in4 xoff_in5 xoff_in6 xoff_in7 xoff_in8}
  foreach name $row i {2 3 4 5 6 7 8 9 10 11} {
    device $name sky130_fd_pr__nfet_01v8 [expr {16.0 + 2.1 * $i}] 17.6 w 1 l 1 guard 0
  }

  # row body tap and its vss bar above the gates, the bar left open under the stage risers
  foreach {x1 x2} {19.5 20.55 21.15 23.03 23.55 40.2} {
    tap_strip psubdiff $x1 18.85 $x2 19.3 x 0.15 0.07
  }
  rect psubdiff 20.5 18.85 21.2 19.3
  rect psubdiff 22.98 18.85 23.6 19.3
  rect li 20.4 18.99 21.3 19.16
  rect li 22.9 18.99 23.7 19.16
  foreach {x1 x2} {19.35 20.65 21.05 23.13 23.45 40.2} {
    rect met1 $x1 18.85 $x2 19.3
  }
  rect met1 19.35 17.1 19.57 18.85
  rect met1 22.92 17.1 23.08 18.85
  rect met1 39.73 17.1 40.1 18.85

  # drain straps: on_stage, then the off series chain
  rect li 20.76 17.5 21.74 17.67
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

  # stage nodes up through the channel at minimum width, row vss down to the spine
  via_stack 20.85 17.94 $via1
  rect met2 20.78 17.78 20.92 24.94
  via_stack 23.6 17.94 $via1
  rect met2 23.22 17.78 23.76 18.1
  rect met2 23.22 17.78 23.36 25.95
  via_stack 28.6 19.075 $via1
  rect met2 28.45 18.9 28.75 24.36
  via_stack 28.6 24.2 $via1

  # holds, plates joined to each other and to the differencer hold
  device xon_hold sky130_fd_pr__cap_mim_m3_1 7.53 34.6 w 12.8 l 20
  device xoff_hold sky130_fd_pr__cap_mim_m3_1 22.43 34.6 w 12.8 l 20
  rect met3 14.86 24.4 15.1 44.8
  rect met3 29.76 24.4 30.0 44.8

  # top plates out through the channel and back up on met2
  # The bottom plates cover the whole band, so each top plate drops to a met3 pad in the channel,
  # kept 1.34 um below capm (capm.11).
  set x 11.15
  rect met4 [expr {$x - 0.2}] 22.7 [expr {$x + 0.2}] 25.0
  via_stack $x 22.98 $via3
  via_stack $x 22.54 $via2
  rect met2 [expr {$x - 0.15}] 22.36 [expr {$x + 0.15}] 25.53
  via_stack $x 25.37 $via1

  # off_gate drops to a low pad with its two vias side by side, under the differencer's
  # vdiff line on met3 at y 22.9
  rect met4 21.6 22.2 22.02 25.0
  rect met3 21.6 22.26 22.41 22.6
  rect via3 21.65 22.27 21.97 22.59
  rect via2 22.06 22.29 22.34 22.57
  rect met2 22.02 22.205 22.38 22.655
  rect met2 22.13 22.205 22.27 25.53
  via_stack 22.2 25.37 $via1

  # top band vss bar on the spine and the body tap under it, both left open where the
  # stage nodes arrive
  foreach {x1 x2} {1.2 17.15 23.65 29.85} {
    rect met1 $x1 24.3 $x2 25.0
  }
  foreach {x1 x2} {1.3 17.05 23.7 29.7} {
    tap_strip psubdiff $x1 24.62 $x2 25.05 x 0.15 0.07
  }

  # lower row: on sink, diode, load and first inverter, then the off loads sharing their drain
  # and the off diode sharing the second load's source
  # The stage nodes reach the load drains on li, which couples less to the plates and the
  # substrate than met1 does, so those drains are drawn without met1.
  device xon_sink sky130_fd_pr__nfet_01v8 9.45 26.555 w 1 l 4 guard 0 botc 0
  device xon_diode sky130_fd_pr__pfet_01v8 13.55 26.6 w 2 l 2 guard 0 topc 0
  device xon_load sky130_fd_pr__pfet_01v8 16.4 26.695 w 2 l 2 guard 0 topc 0 botc 0 viasrc 0
  device xon_inv1_n sky130_fd_pr__nfet_01v8 18.6 25.275 w 0.42 l 0.15 guard 0 topc 0 viagate 0
  device xon_inv1_p sky130_fd_pr__pfet_01v8 18.6 26.5 w 0.42 l 0.15 guard 0 topc 0 botc 0
  device xoff_load1 sky130_fd_pr__pfet_01v8 22.145 26.6 w 2 l 2 guard 0 topc 0 viasrc 0
  device xoff_load2 sky130_fd_pr__pfet_01v8 24.435 26.6 w 2 l 2 guard 0 topc 0 viadrn 0
  device xoff_diode sky130_fd_pr__pfet_01v8 26.725 26.6 w 2 l 2 guard 0 topc 0

  # on_bias to the sink gate, sink source to the bar
  rect met2 6.0 24.6 6.3 27.36
  via_stack 6.15 27.2 $via1
  rect met1 6.0 27.06 7.5 27.29
  rect met1 7.19 24.9 7.42 25.9

  # on_gate: sink drain, top plate and diode below the row, load gate joined on poly
  rect met1 10.99 25.26 14.53 25.49
  rect met1 11.48 25.26 11.71 25.9
  rect met1 12.29 25.26 12.52 25.7
  rect poly 14.4 27.825 15.55 27.975

  # on_stage on li through the gap in the tap, past the first inverter's gate to the load drain
  via_stack 20.85 24.9 $via1
  rect mcon 20.765 24.86 20.935 25.03
  rect li 17.46 24.86 20.935 25.03
  rect li 17.46 24.86 17.63 25.7

  # first on inverter: gates joined on poly, nfet source down to the spine across on_stage
  rect poly 18.525 25.7 18.675 26.2
  rect met1 18.265 24.3 18.495 25.64
  rect met1 18.705 25.22 18.935 26.71
  rect met1 18.265 26.66 18.495 28.75
  rect nwell 17.2 25.98 20.675 29.45

  # off_gate: gate bar with the diode drain
  rect met1 21.145 25.26 27.985 25.49
  rect met1 27.755 25.26 27.985 25.7

  # off_stage straight into the shared drain, then up on li to the off inverter over it
  via_stack 23.29 25.79 $via1
  rect mcon 23.205 25.705 23.375 25.875
  rect li 23.205 27.7 23.375 28.13
  device xoff_inv_p sky130_fd_pr__pfet_01v8 23.29 28.845 w 0.84 l 0.5 guard 0 topc 0 viagate 0
  device xoff_inv_n sky130_fd_pr__nfet_01v8 23.29 30.22 w 0.42 l 0.5 guard 0 topc 0 botc 0
  rect poly 23.04 29.4 23.54 29.95
  rect met1 23.57 28.52 23.8 30.43
  rect nwell 22.57 27.9 24.01 28.1

  # well tap and vdd bar above the row, fed from the plates between the holds
  rect nwell 12.08 27.9 22.6 29.45
  tap_strip nsubdiff 12.4 28.75 22.3 29.2 x 0.15 0.07
  rect met1 12.3 28.75 23.01 29.2
  rect met1 14.58 25.695 15.37 27.695
  rect met1 20.885 27.69 21.115 28.75
  via_stack 14.975 26.3 $via1
  via_stack 14.975 26.95 $via2
  rect met2 14.79 26.3 15.16 26.95
  via_stack 14.95 28.975 $via1
  via_stack 14.35 28.975 $via2
  rect met2 14.35 28.79 14.95 29.16

  # vdd for the shared off source, from the plate beside the diode
  rect met1 25.465 27.69 25.695 28.2
  rect met1 25.465 27.9 28.56 28.2
  via_stack 28.4 28.05 $via1
  via_stack 28.4 28.6 $via2
  rect met2 28.215 28.05 28.585 28.6

  # second on inverter over the vdd bar
  device xon_inv2_p sky130_fd_pr__pfet_01v8 18.8 30.015 w 0.84 l 0.5 guard 0 botc 0
  device xon_inv2_n sky130_fd_pr__nfet_01v8 18.8 31.39 w 0.42 l 0.5 guard 0 topc 0 botc 0
  rect poly 18.55 30.75 19.05 31.1
  rect met1 18.57 30.5 19.03 30.82
  rect met1 18.29 29.2 18.52 29.5
  rect met1 19.2 29.5 19.5 31.6
  via_stack 18.82 26.6 $via1
  rect met2 18.67 26.44 18.97 30.82
  via_stack 18.8 30.66 $via1

  # off sink above the diode, its drain back to the gate bar on met2, off_bias round the row
  device xoff_sink sky130_fd_pr__nfet_01v8 26.64 29.2 w 1 l 4 guard 0 topc 0
  via_stack 24.495 29.35 $via1
  rect met2 24.345 25.37 24.645 29.35
  via_stack 24.495 25.37 $via1
  rect met2 24.0 24.6 29.8 24.75
  rect met2 24.0 24.6 24.3 24.9
  rect met2 29.5 24.6 29.8 28.74
  via_stack 29.65 28.58 $via1
  rect met1 28.62 28.465 29.81 28.695

  # vss for the upper nfets, from the band's bar at the left edge
  rect met1 1.5 24.3 1.8 32.2
  rect met1 1.5 31.9 28.9 32.2
  rect met1 18.29 31.6 18.52 31.9
  rect met1 22.78 30.43 23.01 31.9
  rect met1 28.67 29.85 28.9 31.9

  # outputs to the latch
  via_stack 19.35 31.4 $via1
  rect met2 19.2 31.24 19.5 32.9
  rect met2 19.2 32.6 31.2 32.9
  rect met2 30.9 30.44 31.2 32.9
  via_stack 31.05 30.6 $via1
  rect met1 30.6 30.4 31.8 30.8
  via_stack 23.685 29.7 $via1
  rect met2 23.535 29.54 23.835 31.75
  rect met2 23.535 31.45 30.71 31.75
  via_stack 30.55 31.6 $via1
  rect met1 30.39 31.4 31.8 31.8

  # start-up, under the on hold: sinks and the pull-down of on_gate below the vss bar,
  # copy, inverter and well above it
  device xstart_sink2 sky130_fd_pr__nfet_01v8 4.45 29.4 w 1 l 4 guard 0 topc 0
  device xstart_sink1 sky130_fd_pr__nfet_01v8 9.4 29.4 w 1 l 4 guard 0 topc 0
  device xstart_on sky130_fd_pr__nfet_01v8 11.0 31.0 w 0.42 l 1 guard 0 topc 0
  device xstart_copy sky130_fd_pr__pfet_01v8 10.4 39.6 w 2 l 2 guard 0 topc 0
  device xstart_inv_p sky130_fd_pr__pfet_01v8 7.0 40.4 w 0.42 l 0.5 guard 0 topc 0
  device xstart_inv_n sky130_fd_pr__nfet_01v8 7.0 37.0 w 0.42 l 0.5 guard 0 botc 0

  # sinks: gates on on_bias, in series from the vss spine
  rect met1 2.47 28.665 11.38 28.895
  rect met2 5.99 27.04 6.31 27.75
  rect met2 4.3 27.45 6.31 27.75
  rect met2 4.3 27.45 4.6 28.94
  via_stack 4.45 28.78 $via1
  rect met1 6.48 29.6 7.37 29.9
  rect met1 1.5 24.3 1.8 32.2
  rect met1 1.5 29.3 2.42 29.6
  tap_strip psubdiff 1.45 27.6 1.85 31.6 y

  # on_gate riser from the hold's pad, through the pull-down to the copy's gate
  rect met2 10.965 25.53 11.335 38.535
  rect met1 10.24 30.99 11.31 31.31
  via_stack 11.15 31.15 $via1
  rect met1 11.53 31.3 11.76 31.9
  via_stack 11.15 38.375 $via1

  # start_sense from the sinks up to the copy and the inverter gates
  # The riser keeps about a micron from on_gate's, which it would otherwise couple to.
  rect met1 11.43 29.39 12.61 29.71
  via_stack 12.45 29.55 $via1
  rect met2 12.3 29.39 12.6 39.2
  rect met2 9.1 38.9 12.6 39.2
  via_stack 9.255 39.05 $via1
  rect met1 7.15 38.9 9.37 39.2
  rect met1 6.85 37.3 7.15 39.95

  # start from the inverter to the pull-down gates and down to the channel
  rect met1 5.8 40.35 6.72 40.65
  rect met1 5.8 36.7 6.1 40.65
  rect met1 2.84 36.7 6.72 37.0
  via_stack 3.0 36.85 $via1
  rect met2 2.85 20.2 3.15 37.0
  rect met1 2.84 30.5 11.48 30.8
  via_stack 3.0 30.65 $via1
  via_stack 3.0 20.375 $via1

  # inverter nfet to the vss bar, with its own tap
  rect met1 7.28 32.2 7.51 36.635
  tap_strip psubdiff 7.9 36.4 8.3 37.3 y
  rect met1 7.51 36.45 8.25 37.25

  # well, tap and vdd bar from the left spine
  rect nwell 5.9 37.95 12.6 42.3
  tap_strip nsubdiff 6.2 41.6 12.3 42.0 x
  rect met1 0.59 41.6 12.6 42.0
  via_stack 0.75 41.8 $via1
  rect met1 11.43 40.695 11.66 41.6
  rect met1 7.28 40.705 7.51 41.6

  # off_gate pull-down in the channel, on start, source up to the vss spine on li
  device xstart_off sky130_fd_pr__nfet_01v8 22.9 20.85 w 0.42 l 1 guard 0 topc 0
  rect met2 22.13 20.84 22.27 22.3
  via_stack 22.25 21.0 $via1
  rect li 23.46 21.2 23.63 24.4
  rect mcon 23.46 24.115 23.63 24.285

  # vdd to the plates from the rail
  rect met1 13.2 43.2 29.85 44.5
  foreach {x1 x2 y} {13.3 14.3 43.53 28.2 29.8 43.53} {
    rect met2 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect via2 [expr {$x1 + 0.05}] [expr {$y - 0.14}] [expr {$x1 + 0.33}] [expr {$y + 0.14}]
    rect via1 [expr {$x2 - 0.36}] [expr {$y - 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.13}]
  }
}
