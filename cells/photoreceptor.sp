* logarithmic photoreceptor with regenerated load bias

.subckt photoreceptor pd vfe pr_bias vdd vss

* feedback and amplifier
xm1 vdd vfe pd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long l against dibl from vdd, least w for gate overlap to vdd
xm2 vfe pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow and long to lift vpd for follower headroom, 4 um2 for flicker

* load, four units at 1:4
* Pairs of units share one drain strip, so each carries half of it. The drain
* junctions sit in the n-well on vdd and are most of the coupling of vfe to vdd.
xm3a vfe load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.0725 as=0.145 pd=0.79 ps=1.58 $ 4 um2 unit for matching, narrow to keep drain small
xm3b vfe load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.0725 as=0.145 pd=0.79 ps=1.58 $ load unit
xm3c vfe load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.0725 as=0.145 pd=0.79 ps=1.58 $ load unit
xm3d vfe load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.0725 as=0.145 pd=0.79 ps=1.58 $ load unit

* bias regeneration
* The gate capacitor holds load_gate on vdd through each ripple edge. It must
* stay at least 180 times the capacitance of load_gate to every node but vdd.
xdiode load_gate load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same unit as the load
xsink load_gate pr_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow drain keeps its junction off load_gate, long l against dibl
xhold load_gate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 ff, about 250 times the rest of load_gate, bottom plate on vdd

* coupling and output capacitors
xcc pd vfe sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ c_c, 20 ff, pd on the top plate that vfe's bottom plate shields
xcfe vfe vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ c_fe, 80 ff, holds vfe coupling to vdd under 1 percent

.ends photoreceptor
