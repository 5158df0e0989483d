* bias pins, photodiode and dark current shared by the front-end testbenches

ipr_ref vdd pr_bias 7.5n
xpr_diode pr_bias pr_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
cpr_wire pr_bias vss 5f

isf_ref vdd sf_bias 10n
xsf_diode sf_bias sf_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
csf_wire sf_bias vss 5f

xphotodiode vss pd sky130_fd_pr__photodiode area=100 perim=40
idark pd vss {idark}
