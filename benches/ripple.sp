* supply ripple against false events
.include ../cells/pixel.sp
.include fixture.sp

.param iph0=100p contrast=0 ripple=0
.param t_release=5u t_step=15u

* square ripple centred on the corner's supply, behind the supply's own resistance
vsupply supply 0 pulse({vdd-ripple/2} {vdd+ripple/2} {t_step} 1n 1n 499n 1u)
rsupply supply vdd 10
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode
iph pd 0 pwl(0 {iph0} {t_step} {iph0} {t_step+100n} {iph0*(1+contrast)})

vack ack_drive 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
rack ack_drive ack 1k
cack ack 0 50f
creq_on req_on 0 50f
creq_off req_off 0 50f

xdut pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd 0 pixel

.control
* results live in the constant plot, made before the first analysis
let vfe_v = 0
let vsf_v = 0
let threshold_mv = 0
let trip_on = 0
let trip_off = 0
let trip = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let trials = 0
let half = 0
op
let vfe_v = v(xdut.vfe)
let vsf_v = v(xdut.vsf)

* threshold at vdiff of this corner, by its own search at 100 pA without ripple
foreach polarity 1 -1
  let low = 0
  let high = 0.64
  let trials = 0
  let trip = 0
  while trials lt 8
    let middle = (low + high) / 2
    let step = $polarity * middle
    alterparam contrast = $&step
    alterparam ripple = 0
    reset
    tran 10n 115u 0 50n
    meas tran supply avg v(vdd) from=0 to=5u
    let half = supply / 2
    meas tran rest avg v(xdut.vdiff) from=13u to=15u
    if $polarity gt 0
      meas tran peak max v(req_on) from=15u to=115u
      meas tran level min v(xdut.vdiff) from=15u to=115u
    else
      meas tran peak max v(req_off) from=15u to=115u
      meas tran level max v(xdut.vdiff) from=15u to=115u
    end

    * vdiff's extreme before the latch resets it is the trip level, for the smallest step that fires
    if peak gt half
      let trip = abs(level - rest)
      let high = middle
    else
      let low = middle
    end
    let trials = trials + 1
  end
  if trip eq 0
    echo "Error: no trial fired up to 64 % contrast at 100 pA (polarity $polarity)"
  end
  if $polarity gt 0
    let trip_on = trip
  else
    let trip_off = trip
  end
end
let threshold_mv = 1e3 * trip_on
if trip_off lt trip_on
  let threshold_mv = 1e3 * trip_off
end

* 200 us of ripple on a reset pixel under static light
alterparam contrast = 0
alterparam ripple = 0.05
reset
tran 10n 215u 0 50n
meas tran supply avg v(vdd) from=0 to=5u
let half = supply / 2
meas tran ripple_pp pp v(vdd) from=20u to=215u
if ripple_pp lt 0.04
  echo "Error: the ripple did not reach the pixel's supply"
end
meas tran rest avg v(xdut.vdiff) from=13u to=15u
meas tran highest max v(xdut.vdiff) from=15u to=215u
meas tran lowest min v(xdut.vdiff) from=15u to=215u
wrdata ripple_vdiff.txt v(xdut.vdiff) v(vdd)
meas tran peak_on max v(req_on) from=6u to=215u
meas tran peak_off max v(req_off) from=6u to=215u
let events = 0
if peak_on gt half
  let events = events + 1
end
if peak_off gt half
  let events = events + 1
end
let excursion_mv = 1e3 * (highest - rest)
if 1e3 * (rest - lowest) gt excursion_mv
  let excursion_mv = 1e3 * (rest - lowest)
end
let excursion_pct = 100 * excursion_mv / threshold_mv
print vfe_v vsf_v threshold_mv excursion_mv excursion_pct events
.endc
.end
