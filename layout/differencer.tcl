proc draw_differencer {} {
  load differencer

  # capacitor array
  # Units beside c2 keep 1.54 um from it, because no other met3 may come within 1.34 um
  # of its top plate. The last column is mirrored so that its bottom-plate strips share
  # the gap with those of the column before it.
  set columns {15.6 20.345 26.345 32.345 37.09}
  set rows {1.14 4.98 9.52 14.06 17.9}
  set unit 0
  set dummy 0
  for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
      set left [lindex $columns $c]
      set bottom [lindex $rows $r]
      if {$r == 2 && $c == 2} {
        set name xc2
      } elseif {($r == 0 || $r == 4) && ($c == 0 || $c == 4)} {
        set name xcap_dummy_[incr dummy]
      } else {
        set name xc1_[incr unit]
      }
      if {$c == 4} {
        device $name sky130_fd_pr__cap_mim_m3_1 [expr {$left + 0.77}] [expr {$bottom + 1.5}] w 3 l 3
        select cell $name
        sideways
        select clear
      } else {
        device $name sky130_fd_pr__cap_mim_m3_1 [expr {$left + 2.23}] [expr {$bottom + 1.5}] w 3 l 3
      }
    }
  }

  # vsf bottom plates
  # The sheet keeps 1.34 um from c2's top plate and stops at the next units' plates. Left of
  # c2 it is also open between the second and third rows, over the vdiff line.
  rect met3 15.4 0.94 40.29 21.1
  box 25.005um 8.18um 32.145um 13.86um
  erase met3
  box 15.4um 12.72um 25.005um 13.86um
  erase met3
  rect met3 14.3 9.0 15.4 10.0

  # vx top plates
  foreach left $columns full {0 1 1 1 0} {
    set middle [expr {$left + 1.5}]
    if {$full} {
      rect met4 [expr {$middle - 0.5}] 1.335 [expr {$middle + 0.5}] 20.705
    } else {
      rect met4 [expr {$middle - 0.5}] 5.175 [expr {$middle + 0.5}] 16.865
    }
  }
  rect met4 15.795 8.42 39.895 8.72
  rect met4 15.795 13.32 39.895 13.62

  # dummy top plates to vsf strips
  foreach y {2.14 18.9} {
    rect met4 18.2 $y 20.24 [expr {$y + 1.0}]
    rect met4 36.505 $y 37.5 [expr {$y + 1.0}]
  }

  # c2 bottom plate to vdiff
  # vdiff runs out on li, the layer farthest from the vsf plates.
  rect met3 25.405 12.1 26.2 12.72
  rect via2 25.5 12.3 25.78 12.58
  rect met2 25.455 12.26 25.825 12.62
  rect via1 25.51 12.31 25.77 12.57
  rect met1 25.48 12.25 25.8 12.63
  rect mcon 25.555 12.355 25.725 12.525
  rect li 25.5 12.3 25.78 12.58
  rect li 25.5 12.3 25.67 13.37
  rect li 14.8 13.2 25.67 13.37

  # matched row, slots 0 and 1
  device xm6a sky130_fd_pr__nfet_01v8 16.0 17.6 w 1 l 1 guard 0
  device xm6b sky130_fd_pr__nfet_01v8 18.1 17.6 w 1 l 1 guard 0
  rect met1 15.52 18.26 19.19 18.56
  rect met1 16.53 17.45 17.57 17.75
  rect via1 18.9 18.28 19.16 18.54
  rect via1 15.225 17.44 15.485 17.7
  rect met1 15.225 17.41 15.485 17.73
  rect met2 14.8 17.41 15.515 17.73

  # row body tap and vss from the bottom rail
  rect psubdiff 15.3 16.1 18.9 16.44
  for {set x 15.5} {$x < 18.8} {set x [expr {$x + 0.5}]} {
    rect psubdiffcont $x 16.185 [expr {$x + 0.17}] 16.355
    rect mcon $x 16.185 [expr {$x + 0.17}] 16.355
  }
  rect li 15.42 16.105 18.75 16.435
  rect met1 15.3 16.1 19.1 16.44
  rect met1 18.63 17.1 19.1 17.35
  rect met1 18.8 16.1 19.1 17.35
  rect met1 16.85 0.3 17.15 16.44

  # vdiff up the array's left edge and to the comparator inputs
  rect li 14.8 13.2 15.1 13.52
  rect mcon 14.865 13.275 15.035 13.445
  rect met1 14.8 13.2 15.1 13.52
  rect via1 14.82 13.23 15.08 13.49
  rect met2 14.8 13.2 15.1 13.52
  rect met2 14.8 13.2 14.94 22.65
  rect li 19.0 13.2 19.3 13.52
  rect mcon 19.065 13.275 19.235 13.445
  rect met1 19.0 13.2 19.3 13.52
  rect via1 19.02 13.23 19.28 13.49
  rect met2 19.0 13.2 19.3 15.0
  rect met2 19.0 14.0 19.4 15.0

  # channel: vx track, vdiff line and islands
  # Islands and lines on met3 stay in y 22.24..23.26, 1.34 um from the array and the holds.
  set middle [expr {[lindex $columns 2] + 1.5}]
  rect met4 [expr {$middle - 0.5}] 20.705 [expr {$middle + 0.5}] 21.65
  rect met4 18.85 21.35 38.25 21.65
  rect met4 19.3 21.35 19.72 22.6
  rect met3 18.85 22.26 19.72 22.6
  rect via3 19.35 22.27 19.67 22.59
  rect via2 18.89 22.29 19.17 22.57
  rect met2 18.87 18.26 19.19 22.615
  rect met4 37.85 21.35 38.25 22.6
  rect met3 37.85 22.26 38.74 22.6
  rect via3 37.88 22.27 38.2 22.59
  rect via2 38.41 22.29 38.69 22.57
  rect met2 38.4 22.245 38.7 27.515

  # The vdiff line runs low in the band and steps up over the vx island and the off_gate pad.
  rect met3 14.8 22.24 15.3 22.69
  rect via2 14.86 22.325 15.14 22.605
  rect met2 14.815 22.28 15.185 22.65
  rect met3 14.8 22.26 18.55 22.56
  rect met3 18.25 22.26 18.55 23.2
  rect met3 18.25 22.9 24.0 23.2
  rect met3 23.7 22.26 24.0 23.2
  rect met3 23.7 22.26 36.9 22.56
  rect met3 36.5 22.24 36.98 22.69
  rect via2 36.61 22.325 36.89 22.605
  rect met2 36.6 22.28 36.9 25.02

  # vss strips over the vdiff line
  # They take most of the line's coupling to the vdd hold plates, for somewhat more to vss.
  rect met3 15.7 22.96 17.85 23.26
  rect met3 16.5 22.9 17.0 23.26
  rect via2 16.61 22.95 16.89 23.23
  rect met2 16.6 22.905 16.9 24.4
  rect via1 16.62 24.07 16.88 24.33
  rect met3 24.4 22.96 33.9 23.26
  rect met3 26.85 22.9 27.35 23.26
  rect via2 26.96 22.95 27.24 23.23
  rect met2 26.95 22.905 27.25 24.4
  rect via1 26.97 24.07 27.23 24.33

  # hold top plate down to the load gates, above the vdiff line
  rect met4 34.2 22.9 34.6 24.9
  rect met3 34.2 22.9 34.99 23.24
  rect via3 34.24 22.91 34.56 23.23
  rect via2 34.66 22.93 34.94 23.21
  rect met2 34.65 22.885 34.95 28.98

  # hold and its vdd bus
  # No via2 may sit under capm, so the bottom plate takes vdd from a strip below the hold.
  # The strip is left open where vdiff comes up.
  device xhold sky130_fd_pr__cap_mim_m3_1 37.33 34.6 w 12.8 l 20
  rect met3 33.2 23.95 36.0 24.4
  rect met3 37.5 23.95 40.29 24.4

  # vdd from the spine
  rect met2 33.4 19.6 33.7 27.68
  rect via1 33.42 19.67 33.68 19.93
  rect via2 33.41 24.09 33.69 24.37
  rect via1 33.42 27.37 33.68 27.63
  rect met1 33.17 27.3 33.96 27.7

  # sink
  # The gate is contacted at its left end only, which keeps its poly clear of the pfets above.
  device xsink sky130_fd_pr__nfet_01v8 32.65 25.35 w 1 l 4 guard 0 topc 0 botc 0
  rect poly 30.65 25.96 30.93 26.29
  rect polycont 30.705 26.04 30.875 26.21
  rect li 30.625 26.04 30.955 26.21
  rect mcon 30.705 26.04 30.875 26.21
  rect met1 30.39 24.3 30.62 24.85
  rect met2 30.0 24.6 30.3 26.29
  rect via1 30.03 26.0 30.29 26.26
  rect met1 30.0 26.0 30.95 26.26
  rect via1 34.67 25.22 34.93 25.48
  rect met1 34.64 25.19 34.96 25.51

  # power-up pull-down in the channel, on start, source up to the vss spine on li
  device xstart sky130_fd_pr__nfet_01v8 35.55 20.85 w 0.42 l 1 guard 0 topc 0
  rect met2 34.65 20.84 34.95 22.9
  via_stack 34.85 21.0 {met1 0.16 met2 0.16 via1 0.13}
  rect li 36.11 21.2 36.28 24.4
  rect mcon 36.11 24.115 36.28 24.285

  # sink body tap
  rect psubdiff 30.13 26.45 30.45 27.3
  rect psubdiffcont 30.205 26.6 30.375 26.77
  rect psubdiffcont 30.205 26.95 30.375 27.12
  rect li 30.125 26.52 30.455 27.2
  rect li 30.205 25.5 30.375 26.52
  rect li 30.205 25.5 30.59 25.87

  # regeneration diode and load
  # The load's vdiff diffusion (the generator's source side) is left without metal, so that
  # less of vdiff faces the hold plate.
  device xdiode sky130_fd_pr__pfet_01v8 32.14 27.595 w 2 l 2 guard 0 botc 0
  device xm7 sky130_fd_pr__pfet_01v8 34.99 27.595 w 2 l 2 guard 0 botc 0 viasrc 0
  rect met1 30.88 28.705 35.97 28.935
  rect met1 30.88 28.4 31.11 28.935
  rect via1 34.67 28.69 34.93 28.95
  rect met1 34.6 28.66 35.0 28.98

  # well tap under the load
  rect nwell 35.28 24.75 36.46 26.5
  rect nsubdiff 35.465 24.95 35.875 25.8
  rect nsubdiffcont 35.585 25.05 35.755 25.22
  rect nsubdiffcont 35.585 25.45 35.755 25.62
  rect li 35.505 24.97 35.835 25.7
  rect mcon 35.585 25.05 35.755 25.22
  rect met1 35.47 24.95 35.87 25.8
  rect via1 35.54 25.3 35.8 25.56
  rect met2 35.52 24.0 35.82 25.6
  rect via2 35.53 24.09 35.81 24.37

  # vdiff to the load and the switch, on li under the hold plate
  rect via1 36.62 24.68 36.88 24.94
  rect met1 36.59 24.6 36.91 25.02
  rect mcon 36.665 24.73 36.835 24.9
  rect li 36.665 24.65 36.835 27.57
  rect li 36.05 27.4 36.835 27.57
  rect mcon 36.665 27.4 36.835 27.57
  rect met1 36.62 27.32 37.1 27.68
  rect met1 36.8 27.32 37.1 28.3

  # reset switch and dummy on one diffusion
  # The diffusion between the gates and the dummy's far end are the only n+ on vx. The
  # shared strip has the least contacted length. The far end is 0.12 um longer than that,
  # which leaves the drawn junctions and their extraction (where Magic counts a device's
  # diffusion twice when both its ends are on vx) within 1 mV/ms of the leak pfet at 85 c.
  rect ndiff 36.8 27.91 38.205 28.33
  # The gate contacts sit 0.44 um above the diffusion, and the far vx contact sits at
  # the strip's end, which keeps reset and reset_b off the vx contacts.
  rect poly 37.09 27.78 37.39 28.77
  rect poly 37.075 28.77 37.405 29.04
  rect poly 37.67 27.78 37.82 28.77
  rect poly 37.625 28.77 37.955 29.04
  rect ndiffc 36.865 28.035 37.035 28.205
  rect ndiffc 37.445 28.035 37.615 28.205
  rect ndiffc 37.975 28.035 38.145 28.205
  rect polycont 37.155 28.82 37.325 28.99
  rect polycont 37.705 28.82 37.875 28.99
  rect li 36.865 27.955 37.035 28.285
  rect li 37.445 27.25 37.615 28.285
  rect li 37.975 27.25 38.145 28.285
  rect li 37.445 27.25 38.145 27.42
  rect li 37.075 28.82 37.405 28.99
  rect li 37.625 28.82 37.955 28.99
  rect mcon 36.865 28.035 37.035 28.205
  rect mcon 37.155 28.82 37.325 28.99
  rect mcon 37.705 28.82 37.875 28.99
  rect mcon 37.66 27.25 37.83 27.42
  rect met1 36.8 28.79 37.385 29.1
  rect met1 36.8 28.8 37.2 29.8
  rect met1 37.645 28.79 38.4 29.1
  rect met1 38.0 28.8 38.4 29.8

  # switch body tap
  rect psubdiff 36.9 26.3 38.0 26.65
  rect psubdiffcont 37.1 26.39 37.27 26.56
  rect psubdiffcont 37.6 26.39 37.77 26.56
  rect li 37.02 26.31 37.85 26.64
  rect mcon 37.3 26.39 37.47 26.56
  rect met1 37.24 24.3 37.53 26.62
  # Its strap is doubled on met2, between vx's met2 and the vdd wiring of the load.
  rect met2 37.24 24.6 37.53 26.62
  rect via1 37.255 26.3 37.515 26.56

  # leak cancellation pfet, with room below it for a wider one
  device xcancel sky130_fd_pr__pfet_01v8 39.6 27.8 w 0.42 l 0.15 guard 0
  rect met1 39.265 27.155 39.935 28.445
  rect met1 37.6 27.2 39.5 27.47
  rect via1 38.42 27.21 38.68 27.47
  rect nwell 38.75 24.75 40.29 28.8
  rect nsubdiff 39.3 24.95 40.09 25.29
  rect nsubdiffcont 39.45 25.035 39.62 25.205
  rect nsubdiffcont 39.8 25.035 39.97 25.205
  rect li 39.37 24.955 40.05 25.285
  rect mcon 39.45 25.035 39.62 25.205
  rect met1 39.3 24.95 40.25 25.3
  rect via1 39.95 24.97 40.21 25.23
  rect met2 39.92 24.0 40.24 25.27
  rect via2 39.94 24.09 40.22 24.37
}
