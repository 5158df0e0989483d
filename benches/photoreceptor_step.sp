* photoreceptor small-signal step at 10 nA, in the armed pixel
.include ../cells/pixel.sp
.include fixture.sp

.param iph0=10n iph1=10.5n
.param t_release=5u t_step=30u

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode
iph pd 0 pwl(0 {iph0} {t_step} {iph0} {t_step+100n} {iph1})

vack ack_drive 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
rack ack_drive ack 1k
cack ack 0 50f
creq_on req_on 0 50f
creq_off req_off 0 50f

xdut pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd 0 pixel

.control
op
let vfe_v = v(xdut.vfe)
let vsf_v = v(xdut.vsf)
print vfe_v vsf_v

* The release of ack moves vfe for some 20 us, so the step waits 25 us after it.
tran 1n 36u 0 10n
meas tran supply avg v(vdd) from=0 to=5u
meas tran vfe_early avg v(xdut.vfe) from=24.5u to=25u
meas tran vfe_before avg v(xdut.vfe) from=29.5u to=30u
meas tran vfe_peak max v(xdut.vfe) from=30u to=36u
meas tran vfe_late avg v(xdut.vfe) from=34.5u to=35u
meas tran vfe_final avg v(xdut.vfe) from=35.5u to=36u
meas tran peak_on max v(req_on) from=6u to=36u
meas tran peak_off max v(req_off) from=6u to=36u

* A step counts only when the pixel stayed armed, vfe was flat before the step, rose by
* a sensible amount and is flat at the end.
let step = vfe_final - vfe_before
let settling = abs(vfe_before - vfe_early)
let drift = abs(vfe_final - vfe_late)
if peak_on gt supply / 2 or peak_off gt supply / 2
  echo "Error: the pixel fired on a 5 % step"
else
  if step lt 0.3m
    echo "Error: vfe moved by $&step V, not a light step"
  else
    if settling gt 0.02 * step or drift gt 0.02 * step
      echo "Error: vfe drifting by $&settling V before the step or $&drift V at the end"
    else
      let overshoot_pct = 100 * (vfe_peak - vfe_final) / step
      print overshoot_pct
    end
  end
end

* dark operating point, for the follower sink's headroom
alterparam iph0=0
alterparam iph1=0
reset
op
let dark_vfe_v = v(xdut.vfe)
let dark_vsf_v = v(xdut.vsf)
print dark_vfe_v dark_vsf_v
.endc
.end
