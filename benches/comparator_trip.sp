comparator trips, reset release injection and latch sequence of the back end

.param vstep=0 t_release=15u
.param vsf_rest=0.7

.include ../cells/differencer.sp
.include ../cells/comparators.sp
.include ../cells/latch.sp
.include fixture.sp
.include loads.sp

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column

* vsf from a source behind the follower's output resistance, for a block run
vsource source 0 pwl(0 {vsf_rest} 45u {vsf_rest} 45.1u {vsf_rest+vstep})
rsource source vsf 1meg

* acknowledge from the column
vack ack_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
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

* latch on its own, with the comparator outputs from the bench
vcheck_ack check_ack_source 0 pwl(0 {vdd} 5u {vdd} 5.0002u 0 13u 0 13.0002u {vdd} 30u {vdd} 30.0002u 0 43u 0 43.0002u {vdd} 60u {vdd} 60.0002u 0)
rcheck_ack check_ack_source check_ack 1k
ccheck_ack check_ack 0 50f
vcheck_on check_on_source 0 pwl(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0)
rcheck_on check_on_source check_on 1k
vcheck_off check_off_source 0 pwl(0 0 40u 0 40.001u {vdd} 50u {vdd} 50.001u 0)
rcheck_off check_off_source check_off 1k
xcheck check_on check_off check_ack check_req_on check_req_off check_reset check_reset_b vdd 0 latch
ccheck_req_on check_req_on 0 50f
ccheck_req_off check_req_off 0 50f
xload_check xcheck.ack_b xcheck.state_on_b xcheck.state_off_b check_reset check_reset_b 0 latch_loads

* trapezoidal integration rings on the latch outputs here

.control
save v(vdiff) v(vsf) v(on) v(off) v(req_on) v(req_off) v(vdd) v(check_req_on) v(check_req_off) v(check_reset)

* results live in the constant plot, so create them before the first run
let half_supply = 0
let dv_on = 0
let dv_off = 0
let injection_mv = 0
let on_trip_mv = 0
let off_trip_mv = 0
let on_trip_vsf_mv = 0
let off_trip_vsf_mv = 0
let closed_gain = 0
let closed_tau_us = 0
let reset_tau_us = 0
let on_delay_us = 0
let off_delay_us = 0
let on_latency_us = 0
let off_latency_us = 0
let search_errors = 0

* on trip, bisection of a rising vsf step
let lo = 0
let hi = 10m
let n = 0
while n < 10
  let mid = (lo + hi) / 2
  alterparam vstep = $&mid
  reset
  tran 50n 145u
  meas tran level_reset avg v(vdiff) from=13u to=14.5u
  meas tran level_armed avg v(vdiff) from=43u to=44.5u
  meas tran level_end avg v(vdiff) from=140u to=145u
  meas tran req_peak max v(req_on) from=45.5u to=145u
  meas tran wrong_peak max v(req_off) from=16u to=145u
  meas tran supply avg v(vdd) from=0 to=10u
  let half_supply = supply / 2
  if wrong_peak > half_supply
    echo off fired during the on search
    let search_errors = search_errors + 1
  end
  if req_peak > half_supply
    let hi = mid
  else
    let lo = mid
    let dv_on = level_reset - level_end
    let injection_mv = (level_armed - level_reset) * 1000
  end
  let n = n + 1
end
if lo = 0
  echo the smallest on step fired
  let search_errors = search_errors + 1
end
if hi = 10m
  echo on never fired
  let search_errors = search_errors + 1
end
let on_trip_mv = dv_on * 1000
let on_trip_vsf_mv = lo * 1000

* off trip, bisection of a falling vsf step
let lo = 0
let hi = 10m
let n = 0
while n < 10
  let mid = (lo + hi) / 2
  let vstep_neg = 0 - mid
  alterparam vstep = $&vstep_neg
  reset
  tran 50n 145u
  meas tran level_reset avg v(vdiff) from=13u to=14.5u
  meas tran level_end avg v(vdiff) from=140u to=145u
  meas tran req_peak max v(req_off) from=45.5u to=145u
  meas tran wrong_peak max v(req_on) from=16u to=145u
  if wrong_peak > half_supply
    echo on fired during the off search
    let search_errors = search_errors + 1
  end
  if req_peak > half_supply
    let hi = mid
  else
    let lo = mid
    let dv_off = level_end - level_reset
  end
  let n = n + 1
end
if lo = 0
  echo the smallest off step fired
  let search_errors = search_errors + 1
end
if hi = 10m
  echo off never fired
  let search_errors = search_errors + 1
end
let off_trip_mv = dv_off * 1000
let off_trip_vsf_mv = lo * 1000

* the timing runs need both searches to have found a trip
if search_errors eq 0

  * closed-loop time constant, small falling step
  alterparam vstep = -1m
  reset
  tran 50n 145u
  meas tran level_armed avg v(vdiff) from=43u to=44.5u
  meas tran level_end avg v(vdiff) from=140u to=145u
  let closed_gain = (level_end - level_armed) / 1m
  let level_tau = level_armed + 0.632 * (level_end - level_armed)
  meas tran closed_tau trig at=45.05u targ v(vdiff) val=$&level_tau rise=1
  let closed_tau_us = closed_tau * 1e6

  * reset time constant, step while held in reset
  alterparam vstep = 5m
  alterparam t_release = 200u
  reset
  tran 50n 80u
  meas tran level_held avg v(vdiff) from=40u to=44.5u
  meas tran kick max v(vdiff) from=45u to=60u
  let level_a = level_held + 0.6 * (kick - level_held)
  let level_b = level_held + 0.22 * (kick - level_held)
  meas tran t_a when v(vdiff)=$&level_a fall=1 from=45.2u
  meas tran t_b when v(vdiff)=$&level_b fall=1 from=45.2u
  let reset_tau_us = (t_b - t_a) * 1e6

  * comparator delay from the trip level, steps of 1.5 times the trip
  * it is taken at the request, because the latch resets the differencer as soon as on or off passes its gate threshold and leaves them a runt pulse
  alterparam t_release = 15u
  let vstep_on = 1.5 * on_trip_vsf_mv / 1000
  alterparam vstep = $&vstep_on
  reset
  tran 50n 145u
  meas tran level_reset avg v(vdiff) from=13u to=14.5u
  let level_trip = level_reset - dv_on
  meas tran on_delay trig v(vdiff) val=$&level_trip fall=1 targ v(req_on) val=$&half_supply rise=1
  let on_delay_us = on_delay * 1e6
  let vstep_off = -1.5 * off_trip_vsf_mv / 1000
  alterparam vstep = $&vstep_off
  reset
  tran 50n 145u
  meas tran level_reset avg v(vdiff) from=13u to=14.5u
  let level_trip = level_reset + dv_off
  meas tran off_delay trig v(vdiff) val=$&level_trip rise=1 targ v(req_off) val=$&half_supply rise=1
  let off_delay_us = off_delay * 1e6

  * response to a large step, vsf edge to request
  alterparam vstep = 18m
  reset
  tran 50n 80u
  meas tran on_latency trig at=45.05u targ v(req_on) val=$&half_supply rise=1
  let on_latency_us = on_latency * 1e6
  alterparam vstep = -18m
  reset
  tran 50n 80u
  meas tran off_latency trig at=45.05u targ v(req_off) val=$&half_supply rise=1
  let off_latency_us = off_latency * 1e6

end

* latch sequence, taken from the last run
meas tran armed_on find v(check_req_on) at=8u
meas tran armed_off find v(check_req_off) at=8u
meas tran armed_reset find v(check_reset) at=8u
meas tran set_on find v(check_req_on) at=12u
meas tran held_on find v(check_req_on) at=18u
meas tran cleared_on find v(check_req_on) at=23u
meas tran set_off find v(check_req_off) at=42u
meas tran held_off find v(check_req_off) at=48u
meas tran cleared_off find v(check_req_off) at=53u
meas tran crossed_off max v(check_req_off) from=6u to=35u
meas tran crossed_on max v(check_req_on) from=36u to=80u
let latch_errors = 0
if armed_on > half_supply | armed_off > half_supply | armed_reset > half_supply
  let latch_errors = latch_errors + 1
end
if set_on < half_supply | held_on < half_supply | cleared_on > half_supply
  let latch_errors = latch_errors + 1
end
if set_off < half_supply | held_off < half_supply | cleared_off > half_supply
  let latch_errors = latch_errors + 1
end
if crossed_off > half_supply | crossed_on > half_supply
  let latch_errors = latch_errors + 1
end
let latch_errors = latch_errors + search_errors
print armed_on armed_off held_on cleared_on held_off cleared_off latch_errors

* the trips and delays exist only when both searches found a trip
if search_errors eq 0
  print on_trip_mv off_trip_mv on_trip_vsf_mv off_trip_vsf_mv injection_mv closed_gain closed_tau_us reset_tau_us on_delay_us off_delay_us on_latency_us off_latency_us
end
.endc
.end
