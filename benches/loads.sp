* wire loads of the block schematics
* The cells carry no wiring capacitance, because the drawn pixel brings its own. A block
* bench adds these on the block's inner nodes by their expanded names (xdiff.vx). The
* values are the larger terms of the drawn pixel's extraction (make extract), rounded.

.subckt photoreceptor_loads pd vfe load_gate vdd vss
cpd pd vss 2.1f
cpd_vfe pd vfe 1.8f
cvfe vfe vss 8.7f
cvfe_vdd vfe vdd 0.84f
cgate load_gate vdd 16f
cgate_vss load_gate vss 1.4f
cgate_vfe load_gate vfe 0.6f
.ends

.subckt follower_loads vsf vss
cvsf vsf vss 12f
.ends

* vx's wiring to vsf and vdiff adds to C1 and C2
.subckt differencer_loads vsf vx vdiff load_gate vdd vss
cvx_vsf vx vsf 36f
cvx_vdiff vx vdiff 2.5f
cvx vx vss 3.8f
cvx_vdd vx vdd 1.4f
cvsf_vdiff vsf vdiff 4.6f
cvdiff vdiff vss 10f
cvdiff_vdd vdiff vdd 1.1f
cgate load_gate vdd 28f
cgate_vss load_gate vss 2.2f
.ends

.subckt comparators_loads on_stage off_stage on_mid on_gate off_gate on off vdd vss
con_stage on_stage vss 3f
coff_stage off_stage vss 3f
con_mid on_mid vss 2.1f
con_gate on_gate vdd 26f
con_gate_vss on_gate vss 2.9f
coff_gate off_gate vdd 28f
coff_gate_vss off_gate vss 2.4f
con on vss 3.1f
con_vdd on vdd 3.2f
coff off vss 1.9f
coff_vdd off vdd 2f
con_off on off 0.56f
.ends

.subckt latch_loads ack_b state_on_b state_off_b reset reset_b vss
cack_b ack_b vss 4.2f
cstate_on_b state_on_b vss 2.7f
cstate_off_b state_off_b vss 2.6f
creset reset vss 1.4f
creset_b reset_b vss 3.3f
.ends
