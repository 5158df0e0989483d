noise on vx while the differencer is held in reset, the level that the release samples

.param vsf_rest=0.35

.include ../cells/differencer.sp
.include ../cells/comparators.sp
.include ../cells/latch.sp
.include fixture.sp
.include loads.sp

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column

* vsf is held by an ideal source at its level at 100 pA, so that vx carries the
* differencer's own noise alone; the photoreceptor's and follower's noise is in the
* noise bench's figure at vsf.
vsf_drive vsf 0 dc {vsf_rest} ac 1

* ack held high, so the latch holds the switch closed
vack ack_source 0 {vdd}
rack ack_source ack 1k
cack ack 0 50f

xdiff vsf vdiff reset reset_b start diff_bias vdd 0 differencer
xcomp vdiff on off start on_bias off_bias vdd 0 comparators
xlatch on off ack req_on req_off reset reset_b vdd 0 latch
creq_on req_on 0 50f
creq_off req_off 0 50f

* estimated wiring of the blocks
xload_diff vsf xdiff.vx vdiff xdiff.load_gate vdd 0 differencer_loads
xload_comp xcomp.on_stage xcomp.off_stage xcomp.on_mid xcomp.on_gate xcomp.off_gate on off vdd 0 comparators_loads
xload_latch xlatch.ack_b xlatch.state_on_b xlatch.state_off_b reset reset_b 0 latch_loads

.control
op
let reset_v = v(reset)
let vx_v = v(xdiff.vx)
let vdiff_v = v(vdiff)
print reset_v vx_v vdiff_v

* refuse an operating point with the switch open
if reset_v < 0.9 * v(vdd)
  echo error: reset is not held high
  quit 1
end
if abs(vx_v - vdiff_v) > 1m
  echo error: vx and vdiff are not joined by the switch
  quit 1
end

* The switch's channel and the vdiff node reach past 1 GHz, so the sweep runs to
* 100 GHz to take the whole of the noise that the release samples.
noise v(xdiff.vx) vsf_drive dec 10 10 100g
let vx_mv = 1e3 * onoise_total
print vx_mv
.endc
.end
