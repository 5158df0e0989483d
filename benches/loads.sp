* estimated wire loads of the block schematics
* The cells carry no wiring capacitance, because the drawn pixel brings its own. A block
* bench adds these on the block's inner nodes by their expanded names (xdiff.vx).

.subckt photoreceptor_loads pd vfe load_gate vss
cpd pd vss 0.5f
cvfe vfe vss 0.5f
cgate load_gate vss 0.3f
.ends

.subckt follower_loads vsf vss
cvsf vsf vss 0.5f
.ends

.subckt differencer_loads vx vdiff load_gate vss
cvx vx vss 1f
cvdiff vdiff vss 2f
cgate load_gate vss 0.5f
.ends

.subckt comparators_loads on_stage off_stage on_mid on_gate off_gate on off vss
con_stage on_stage vss 1f
coff_stage off_stage vss 1f
con_mid on_mid vss 0.5f
con_gate on_gate vss 0.5f
coff_gate off_gate vss 0.5f
con on vss 1f
coff off vss 1f
.ends

.subckt latch_loads ack_b state_on_b state_off_b reset reset_b vss
cack_b ack_b vss 1f
cstate_on_b state_on_b vss 0.5f
cstate_off_b state_off_b vss 0.5f
creset reset vss 1f
creset_b reset_b vss 1f
.ends

* wires between the blocks
.subckt wiring_loads vfe vsf vdiff on off reset reset_b vss
cvfe vfe vss 0.5f
cvsf vsf vss 1f
cvdiff vdiff vss 1f
con on vss 0.3f
coff off vss 0.3f
creset reset vss 1f
creset_b reset_b vss 0.5f
.ends
