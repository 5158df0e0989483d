proc draw_follower {} {
  load follower -silent

  set via1 {met1 0.16 met2 0.16 via1 0.13}
  set via2 {met2 0.19 met3 0.2 via2 0.14}

  # m4 over the m5 sink, both beside the vsf meeting rectangle
  upright xm4 sky130_fd_pr__nfet_01v8 14.1 14.85 w 0.5 l 8 guard 0 topc 0 botc 0
  upright xm5 sky130_fd_pr__nfet_01v8 13.85 5.9 w 1 l 4 guard 0 topc 0 botc 0

  # vfe from the photoreceptor's rectangle to the m4 gate
  rect met1 13.2 8.55 13.6 11.3
  gate_contact 13.575 11.1
  rect poly 13.575 10.965 13.74 11.235
  rect met1 13.2 10.95 13.7 11.3

  # vsf: m4 source, m5 drain, out to the array on met3
  # The m4 gate is covered by vsf, which follows vfe, to keep it from the hold and the bias risers.
  rect met1 13.95 8.0 14.25 11.45
  rect met1 13.72 11.45 14.48 18.55
  via_stack 14.1 9.5 $via1
  rect met2 13.94 9.31 14.78 9.69
  via_stack 14.59 9.5 $via2
  rect met3 14.3 9.0 15.0 10.0

  # vdd to the spine
  rect met1 13.85 18.85 14.35 19.8

  # vss to the rail, with the body tap within latch-up reach of m4
  rect met1 13.4 0.3 14.3 3.85
  rect met1 12.7 3.5 14.3 3.85
  rect met1 12.7 3.5 13.1 4.6
  rect psubdiff 12.75 3.6 13.05 4.6
  rect psubdiffcont 12.815 3.72 12.985 4.48
  rect li 12.815 3.64 12.985 4.56
  rect mcon 12.815 3.72 12.985 4.48

  # sf_bias: m5 gate, up the right edge of the hold
  gate_contact 13.075 5.2
  rect poly 13.075 5.065 13.25 5.335
  rect met1 12.4 5.05 13.2 5.35
  via_stack 12.55 5.2 $via1
  rect met2 12.4 5.04 12.7 14.3
  rect met2 12.4 14.0 13.6 14.3
  rect met2 13.3 14.0 13.6 19.4
}
