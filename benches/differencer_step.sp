differencer step, overshoot for a small input step

.param vstep=-2m
.param vfe_rest=0.95

.include ../cells/follower.sp
.include ../cells/differencer.sp
.include ../cells/comparators.sp
.include ../cells/latch.sp
.include fixture.sp
.include loads.sp

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column

* step at the follower's gate, from the photoreceptor's output level at 100 pA
vsource source 0 pwl(0 {vfe_rest} 60u {vfe_rest} 60.1u {vfe_rest+vstep})
rsource source vfe 100k
cfe vfe 0 80f
xfollower vfe vsf sf_bias vdd 0 follower

* acknowledge from the column, released at 15 us
vack ack_source 0 pwl(0 {vdd} 15u {vdd} 15.0002u 0)
rack ack_source ack 1k
cack ack 0 50f

xdiff vsf vdiff reset reset_b start diff_bias vdd 0 differencer
xcomp vdiff on off start on_bias off_bias vdd 0 comparators
xlatch on off ack req_on req_off reset reset_b vdd 0 latch
creq_on req_on 0 50f
creq_off req_off 0 50f

* estimated wiring of the blocks
xload_follower vsf 0 follower_loads
xload_diff vsf xdiff.vx vdiff xdiff.load_gate vdd 0 differencer_loads
xload_comp xcomp.on_stage xcomp.off_stage xcomp.on_mid xcomp.on_gate xcomp.off_gate on off vdd 0 comparators_loads
xload_latch xlatch.ack_b xlatch.state_on_b xlatch.state_off_b reset reset_b 0 latch_loads

* trapezoidal integration rings on the latch outputs here

.control
save v(vdiff) v(vsf) v(req_on) v(req_off) v(vdd)
tran 50n 180u

meas tran supply avg v(vdd) from=0 to=10u
meas tran level_before avg v(vdiff) from=55u to=59.9u
meas tran level_late avg v(vdiff) from=150u to=160u
meas tran level_final avg v(vdiff) from=170u to=180u
meas tran input_before avg v(vsf) from=55u to=59.9u
meas tran input_final avg v(vsf) from=170u to=180u
meas tran level_peak max v(vdiff) from=60u to=180u
meas tran request_peak max v(req_on) from=16u to=180u
meas tran request_off_peak max v(req_off) from=16u to=180u

* refuse a run that fired, did not move or did not settle
let swing = level_final - level_before
let input_step = input_before - input_final
let expected = 20 * input_step
if request_peak > supply / 2
  echo error: the on comparator fired, so the differencer was reset
  quit 1
end
if request_off_peak > supply / 2
  echo error: the off comparator fired, so the differencer was reset
  quit 1
end
if input_step < 1m
  echo error: vsf did not step
  quit 1
end
if swing < 0.5 * expected
  echo error: vdiff did not follow the step
  quit 1
end
if abs(level_final - level_late) > 0.05 * swing
  echo error: vdiff did not settle
  quit 1
end

let overshoot_pct = 100 * (level_peak - level_final) / swing
let gain = swing / input_step
print gain overshoot_pct
.endc
.end
