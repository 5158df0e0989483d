model block run of the comparators and the latch
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.include @ROOT@/benches/loads.sp

.param vrest=@VREST@ vtarget=@VREST@ t_step=10u

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column

* vdiff from a source behind the differencer's output resistance at its bias current
vdiff_source vdiff_drive 0 pwl(0 {vrest} {t_step} {vrest} {t_step+10n} {vtarget})
rdiff vdiff_drive vdiff 100k

xcomp vdiff on off start on_bias off_bias vdd 0 comparators
xload_comp xcomp.on_stage xcomp.off_stage xcomp.on_mid xcomp.on_gate xcomp.off_gate on off vdd 0 comparators_loads

* the latch, cleared by ack and then armed, with its column loads
vack ack_drive 0 pwl(0 {vdd} 5u {vdd} 5.0002u 0)
rack ack_drive ack 1k
cack ack 0 50f
xlatch on off ack req_on req_off reset reset_b vdd 0 latch
xload_latch xlatch.ack_b xlatch.state_on_b xlatch.state_off_b reset reset_b 0 latch_loads
creq_on req_on 0 50f
creq_off req_off 0 50f

.control
save v(on) v(off) v(req_on) v(req_off) v(vdiff)

* results live in the constant plot, so create them before the first run
let half = @VDD@ / 2
let on_level = 0
let off_level = 0
let index = 0

* trip levels from the comparator outputs over a slow sweep
dc vdiff_source @SWEEP_LOW@ @SWEEP_HIGH@ 0.2m
meas dc on_trip when v(on)=$&half cross=1
meas dc off_trip when v(off)=$&half cross=1
let on_level = on_trip
let off_level = off_trip
print on_trip off_trip

* event delay beyond each trip, from a step at vdiff to the request
let index = 0
foreach overdrive @OVERDRIVES@
  let target = on_level - $overdrive
  alterparam vtarget = $&target
  reset
  tran 5n 150u 0 20n
  meas tran rise when v(req_on)=$&half rise=1 from=10u
  let on_delay_$&index = rise - 10u
  print on_delay_$&index
  let index = index + 1
end
let index = 0
foreach overdrive @OVERDRIVES@
  let target = off_level + $overdrive
  alterparam vtarget = $&target
  reset
  tran 5n 150u 0 20n
  meas tran rise when v(req_off)=$&half rise=1 from=10u
  let off_delay_$&index = rise - 10u
  print off_delay_$&index
  let index = index + 1
end
.endc
.end
