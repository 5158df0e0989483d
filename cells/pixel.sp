* nikta pixel
.subckt pixel pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd vss
xpr pd vfe pr_bias vdd vss photoreceptor
xsf vfe vsf sf_bias vdd vss follower
xdiff vsf vdiff reset reset_b diff_bias vdd vss differencer
xcmp vdiff on off on_bias off_bias vdd vss comparators
xlatch on off ack req_on req_off reset reset_b vdd vss latch

* estimated wire loads between blocks
cw_vfe vfe vss 0.5f
cw_vsf vsf vss 1f
cw_vdiff vdiff vss 1f
cw_on on vss 0.3f
cw_off off vss 0.3f
cw_reset reset vss 1f
cw_reset_b reset_b vss 0.5f
.ends
