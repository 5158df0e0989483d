photoreceptor small-signal step at 10 nA

.include ../cells/photoreceptor.sp
.include ../cells/follower.sp

.param iph0=10n iph1=10.5n

vsupply vdd 0 {vdd}
vground vss 0 0

.include frontend_bias.sp
iph pd vss pwl(0 {iph0} 2u {iph0} 2.1u {iph1})

xfront pd vfe pr_bias vdd vss photoreceptor
xbuffer vfe vsf sf_bias vdd vss follower

* stand-in for c1 of the differencer
xc1 vsf vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.control
op
let vfe_v = v(vfe)
let vsf_v = v(vsf)
print vfe_v vsf_v

tran 1n 8u
meas tran vfe_before avg v(vfe) from=1.5u to=2u
meas tran vfe_peak max v(vfe) from=2u to=8u
meas tran vfe_late avg v(vfe) from=6.5u to=7u
meas tran vfe_final avg v(vfe) from=7.5u to=8u

* A step counts only when vfe rose by a sensible amount and is flat at the end.
let step = vfe_final - vfe_before
let drift = abs(vfe_final - vfe_late)
if step < 0.3m
  echo error: vfe moved by $&step V, not a light step
else
  if drift > 0.02 * step
    echo error: vfe still drifting by $&drift V at the end
  else
    let overshoot_pct = 100 * (vfe_peak - vfe_final) / step
    print overshoot_pct
  end
end

* dark operating point, for follower sink headroom
alterparam iph0=0
alterparam iph1=0
reset
op
let dark_vfe_v = v(vfe)
let dark_vsf_v = v(vsf)
print dark_vfe_v dark_vsf_v
.endc

.end
