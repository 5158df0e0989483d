* nikta pixel
.subckt pixel pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd vss
xpr pd vfe pr_bias vdd vss photoreceptor
xsf vfe vsf sf_bias vdd vss follower
xdiff vsf vdiff reset reset_b start diff_bias vdd vss differencer
xcmp vdiff on off start on_bias off_bias vdd vss comparators
xlatch on off ack req_on req_off reset reset_b vdd vss latch
.ends
