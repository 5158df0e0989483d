.subckt differencer vsf vdiff reset reset_b start diff_bias vdd vss

* input capacitor c1, twenty units
* vx takes the top plates, which the bottom plates shield from the wiring below
xc1_1 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_2 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_3 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_4 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_5 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_6 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_7 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_8 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_9 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_10 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_11 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_12 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_13 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_14 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_15 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_16 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_17 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_18 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_19 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_20 vx vsf sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* feedback capacitor c2, one unit
xc2 vx vdiff sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* amplifier
* m6 is two unit nfets in series, which lifts its gain above 500 against about 90 for one unit
xm6a vdiff vx m6_mid vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet shared with the comparator inputs
xm6b m6_mid vx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet
xm7 vdiff load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet shared with the comparator loads

* load bias regeneration
xsink load_gate diff_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long sink, low dibl under ripple
xdiode load_gate load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet
xhold load_gate vdd sky130_fd_pr__cap_mim_m3_1 w=12.8 l=20 $ over 180 times the gate node's other capacitance, shaped to the pixel's third
xstart load_gate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-up pull-down, driven from the comparators

* reset switch, dummy and leak cancellation
* vx floats between resets, so any junction current on it ramps vdiff at I/C2. The
* switch and dummy share one diffusion on vx, which leaves 0.28 um2 of n+ there. The
* pfet has gate, source and drain on vx, so its p+ junctions in the n-well push back
* close to the current that the n+ draws, at 27 c and at 85 c. Its gate sits on vx
* because with the gate on vdd its gate-induced drain leakage was 50 fa at 27 c, forty
* times the n+ current it was meant to cancel.
xswitch vdiff reset vx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.0588 pd=1.42 ps=0.7 $ twice the dummy's gate area, least width
xdummy vx reset_b vx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1617 pd=0.7 ps=1.61 $ takes back the switch's half channel charge
xcancel vx vx vx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least pfet, its p+ current matched by the dummy's far end

.ends differencer
