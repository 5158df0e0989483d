* nmos source follower

.subckt follower vfe vsf sf_bias vdd vss

xm4 vdd vfe vsf vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long l against dibl from vdd, narrow for little gate overlap to vdd
xm5 vsf sf_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion, saturated within 4 vt

.ends follower
