* column bias and photodiode of the benches

* bias currents of one column
.param i_pr=7.5n i_sf=10n i_diff=5n i_on=1.69n i_off=9.5n

* each bias is a diode-connected copy of its pixel sink carrying the set current,
* with one pixel pitch of column wire
.subckt column pr_bias sf_bias diff_bias on_bias off_bias vss
ipr vss pr_bias {i_pr}
xnpr pr_bias pr_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
cpr pr_bias vss 5f
isf vss sf_bias {i_sf}
xnsf sf_bias sf_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
csf sf_bias vss 5f
idiff vss diff_bias {i_diff}
xndiff diff_bias diff_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdiff diff_bias vss 5f
ion vss on_bias {i_on}
xnon on_bias on_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
con on_bias vss 5f
ioff vss off_bias {i_off}
xnoff off_bias off_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
coff off_bias vss 5f
.ends

* 10 um by 10 um junction for the capacitance, with the corner's dark current;
* the photocurrent source is the deck's own
.subckt photodiode pd vss
xjunction vss pd sky130_fd_pr__photodiode area=100 perim=40
idark pd vss {idark}
.ends

