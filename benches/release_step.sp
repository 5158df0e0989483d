* step left at vdiff by the release of ack
.include ../cells/pixel.sp
.include fixture.sp

.param iph0=1n
.param t_release=5u

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode
iph pd 0 {iph0}

vack ack_drive 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
rack ack_drive ack 1k
cack ack 0 50f
creq_on req_on 0 50f
creq_off req_off 0 50f

xdut pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd 0 pixel

.control
tran 1n 15u 0 10n
meas tran supply avg v(vdd) from=0 to=5u
meas tran held avg v(xdut.vdiff) from=3u to=4.9u
meas tran released avg v(xdut.vdiff) from=10u to=15u
meas tran peak_on max v(req_on) from=5.5u to=15u
meas tran peak_off max v(req_off) from=5.5u to=15u
if peak_on gt supply / 2 or peak_off gt supply / 2
  echo "Error: the release fired an event"
end

* charge from the switch, the dummy and every digital edge near vx and vdiff
let release_signed_mv = 1e3 * (released - held)
let release_step_mv = abs(release_signed_mv)
print release_signed_mv release_step_mv
.endc
.end
