.subckt comparators vdiff on off start on_bias off_bias vdd vss

* on stage, two input units in parallel
xon_in1 on_stage vdiff vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet, two in parallel keep the on current near 1.7 na
xon_in2 on_stage vdiff vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet
xon_load on_stage on_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet

* on load regeneration
xon_sink on_gate on_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long sink, low dibl under ripple
xon_diode on_gate on_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet
xon_hold on_gate vdd sky130_fd_pr__cap_mim_m3_1 w=12.8 l=20 $ over 180 times the gate node's other capacitance, shaped to the pixel's third

* start-up
* At power-up each hold lifts its gate to vdd, and 1.69 na into 512 ff would take hundreds
* of microseconds to bring on_gate down. While a copy of the on diode carries less than half
* the on sink current, start pulls on_gate, off_gate and the differencer's load gate to vss.
xstart_copy start_sense on_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet, a copy of the on diode
xstart_sink1 start_sense on_bias start_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two sink units in series carry half the on current
xstart_sink2 start_mid on_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
xstart_inv_n start start_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel against leakage at 85 c
xstart_inv_p start start_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives three small gates
xstart_on on_gate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties a hold within a microsecond, off leakage far below the sink
xstart_off off_gate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the on pull-down

* on output buffer
* The first inverter keeps a short channel: at 0.5 um its larger gate on on_stage
* doubled the OFF threshold sigma at tt (2.7% against 1.2%).
xon_inv1_n on_mid on_stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate on the slow node
xon_inv1_p on_mid on_stage vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate on the slow node
xon_inv2_n on on_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel against leakage at 85 c
xon_inv2_p on on_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel against leakage at 85 c

* off stage, eight input units in series
xoff_in1 off_stage vdiff off_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet, eight in series make the weak off input
xoff_in2 off_s1 vdiff off_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet
xoff_in3 off_s2 vdiff off_s3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet
xoff_in4 off_s3 vdiff off_s4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet
xoff_in5 off_s4 vdiff off_s5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet
xoff_in6 off_s5 vdiff off_s6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet
xoff_in7 off_s6 vdiff off_s7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet
xoff_in8 off_s7 vdiff vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit nfet
xoff_load1 off_stage off_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet
xoff_load2 off_stage off_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet, twice the diode

* off load regeneration
xoff_sink off_gate off_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long sink, low dibl under ripple
xoff_diode off_gate off_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet
xoff_hold off_gate vdd sky130_fd_pr__cap_mim_m3_1 w=12.8 l=20 $ over 180 times the gate node's other capacitance, shaped to the pixel's third

* off output inverter
xoff_inv_n off off_stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel against leakage at 85 c
xoff_inv_p off off_stage vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel against leakage at 85 c

.ends comparators
