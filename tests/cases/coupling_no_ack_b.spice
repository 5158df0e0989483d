* flat extraction that lacks ack_b
.subckt pixel pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd vss
X0 xdiff_vx reset_b xdiff_vx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 vdiff reset xdiff_vx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X3 vsf vfe vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
Cw0 xdiff_vx reset_b 20a
Cw1 reset_b xdiff_vx 2.5e-17
Cw2 xdiff_vx reset 0.01f
Cw3 vdiff reset 4e-17
Cw5 pd ack 1e-17
Cw6 req_on pd 0.02f
Cw7 vsf req_off 3.0e-18
Cw8 vsf vdd 5e-15
Cw9 pd vss 1e-15
.ends
