proc draw_photoreceptor {} {
  load photoreceptor -silent

  set via1 {met1 0.16 met2 0.16 via1 0.13}
  set via2 {met2 0.19 met3 0.2 via2 0.14}
  set via3 {met3 0.22 met4 0.22 via3 0.16}

  # capacitors: c_c and c_fe below, the hold mirrored so that its top plate leaves to the right
  device xcc sky130_fd_pr__cap_mim_m3_1 2.53 4.94 w 3 l 3
  device xcfe sky130_fd_pr__cap_mim_m3_1 10.18 4.1 w 6.2 l 6.2
  device xhold sky130_fd_pr__cap_mim_m3_1 6.03 14.2 w 10 l 10
  select cell xhold
  sideways
  select clear

  # feedback pair
  upright xm1 sky130_fd_pr__nfet_01v8_lvt 1.35 5.1 w 0.42 l 8 guard 0 topc 0 botc 0
  upright xm2 sky130_fd_pr__nfet_01v8 2.65 5.1 w 0.5 l 8 guard 0 topc 0 botc 0

  # load pairs under c_fe, each sharing its drain strip at y 9.43
  upright xm3ab sky130_fd_pr__pfet_01v8 7.0 9.43 w 0.5 l 8 nf 2 guard 0 topc 0 botc 0 viasrc 0
  upright xm3cd sky130_fd_pr__pfet_01v8 8.0 9.43 w 0.5 l 8 nf 2 guard 0 topc 0 botc 0 viasrc 0

  # bias regeneration, diode above the sink
  upright xdiode sky130_fd_pr__pfet_01v8 9.7 14.3 w 0.5 l 8 guard 0 topc 0 botc 0
  upright xsink sky130_fd_pr__nfet_01v8 10.35 5.1 w 0.5 l 8 guard 0 topc 0 botc 0

  # load_gate poly joined away from the drains
  rect poly 7.3 3.0 7.7 3.4
  rect poly 7.3 15.6 7.7 16.0
  rect poly 8.33 8.9 8.63 10.0
  rect poly 8.3 15.6 9.4 16.0

  # well, with margin round the load_gate poly
  rect nwell 6.2 0.815 9.3 9.9
  rect nwell 3.5 9.75 11.0 18.8
  rect nwell 10.5 11.6 12.9 13.0
  tap_strip nsubdiff 8.83 12.8 9.17 14.0 y

  # pd: m1 source, m2 gate, c_c top plate, left edge
  rect met1 0 0.84 2.25 1.14
  rect met1 0.66 0.84 1.2 2.1
  rect met1 1.95 0.84 2.25 2.2
  gate_contact 2.125 2.0
  rect poly 2.125 1.865 2.3 2.135
  via_stack 0.97 1.75 $via1
  via_stack 0.97 1.75 $via2
  via_stack 0.97 1.75 $via3
  rect met3 0.7 1.4 1.3 2.05
  rect met4 0.75 1.53 1.19 4.0

  # vfe: m1 gate, m2 drain, c_c bottom plate, load drains
  # The bar runs under c_c and the link to the drains on li, both to keep vfe off the hold.
  gate_contact 1.845 6.0
  rect poly 1.6 5.865 1.845 6.135
  rect met1 1.7 5.85 5.6 6.15
  rect met1 2.5 5.85 2.8 9.3
  via_stack 3.59 6.0 $via1
  via_stack 3.59 6.0 $via2
  rect met1 5.3 5.85 5.6 9.56
  rect mcon 5.365 9.345 5.535 9.515
  rect li 5.285 9.345 8.27 9.515

  # vfe: c_c bottom plate to c_fe top plate, and out to the follower
  rect met4 4.46 4.0 6.8 4.6
  rect met4 12.0 6.8 12.35 8.35
  rect met4 12.0 8.05 13.68 8.35
  rect met4 13.17 8.05 13.61 9.03
  rect met3 13.1 8.55 13.68 9.25
  via_stack 13.39 8.81 $via3
  via_stack 13.39 8.84 $via2
  via_stack 13.4 8.85 $via1
  rect met1 13.2 8.55 13.6 9.15

  # hold plate widened on the right, with a vdd guard beside the top plate
  # The guard takes the top plate's fringe off the substrate. It keeps the wide-metal spacing of 0.4
  # from the plate and from its exit.
  rect met3 11.9 10.5 12.7 19.4
  rect met4 11.965 10.5 12.45 11.6
  rect met4 11.965 13.1 12.45 19.4
  rect via3 12.0 10.9 12.32 11.22
  rect via3 12.0 16.3 12.32 16.62

  # load_gate: hold top plate, diode, sink drain
  rect met4 11.3 12.0 13.68 12.7
  rect met3 13.1 12.0 13.68 12.7
  via_stack 13.39 12.35 $via3
  via_stack 13.39 12.35 $via2
  via_stack 13.39 12.3 $via1
  rect met1 10.12 12.14 13.55 12.46
  gate_contact 10.27 10.6
  rect poly 10.0 10.465 10.27 10.735
  rect met1 10.12 10.45 10.42 12.46
  rect li 9.8 10.07 10.355 10.24
  rect li 10.185 10.07 10.355 10.6
  rect li 9.75 9.16 9.92 10.24
  rect li 9.75 9.16 10.25 9.33

  # vdd: m1 drain and hold plate, load sources, diode source, spine
  # The m1 drain takes vdd from the hold plate's contact margin, which keeps vdd wiring away from vfe.
  rect met1 0.66 9.1 1.56 9.4
  via_stack 0.87 9.25 $via1
  via_stack 0.87 9.25 $via2
  rect met1 8.85 1.0 9.15 19.8
  rect met1 6.75 1.0 9.15 1.28
  rect met1 6.75 17.56 9.15 17.86
  rect met1 8.85 18.3 9.95 18.6
  via_stack 0.87 19.05 $via2
  via_stack 0.87 19.05 $via1
  rect met1 0.71 18.89 1.03 19.8

  # vss: m2 and sink sources, taps, c_fe bottom plate
  rect met1 2.5 0.3 2.8 1.0
  rect met1 10.15 0.3 10.55 1.0
  tap_strip psubdiff 3.2 0.85 3.6 1.45 y
  rect met1 3.25 0.3 3.55 1.4
  tap_strip psubdiff 11.05 0.85 11.45 1.45 y
  rect met1 11.1 0.3 11.4 1.4
  via_stack 12.89 1.14 $via2
  via_stack 12.89 1.14 $via1
  rect met1 12.73 0.3 13.05 1.3

  # pr_bias: sink gate, then up under the plate strip
  gate_contact 10.875 2.0
  rect poly 10.65 1.865 10.875 2.135
  rect met1 10.75 1.85 12.26 2.15
  via_stack 12.1 2.0 $via1
  rect met2 11.95 1.84 12.25 19.4
}
