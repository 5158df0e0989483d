.subckt differencer vsf vdiff reset reset_b diff_bias vdd vss

* input capacitor c1, twenty units
xc1_1 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_2 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_3 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_4 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_5 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_6 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_7 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_8 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_9 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_10 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_11 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_12 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_13 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_14 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_15 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_16 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_17 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_18 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_19 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1_20 vsf vx sky130_fd_pr__cap_mim_m3_1 w=3 l=3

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
xhold load_gate vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ over 180 times the gate node's other capacitance

* reset switch and half-size dummy
* the two share one diffusion on vx, and the dummy's far end is the only other junction there
xswitch vdiff reset vx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ twice the dummy
xdummy vx reset_b vx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.42 $ cancels the switch charge

* wire loads
cvx vx vss 1f
cvdiff vdiff vss 2f
cload_gate load_gate vss 0.5f

.ends differencer
