* event time of a light step
.include ../cells/pixel.sp
.include fixture.sp

.param iph0=1n iph1=2n
.param t_release=5u t_step=15u t_judge=215u

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode
iph pd 0 pwl(0 {iph0} {t_step} {iph0} {t_step+100n} {iph1})

vack ack_drive 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
rack ack_drive ack 1k
cack ack 0 50f
creq_on req_on 0 50f
creq_off req_off 0 50f

* the window's end as a node, so that the dim deck can move it
vjudge judge 0 {t_judge}

xdut pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd 0 pixel

.control
op
let stop = v(judge)
set stop_time = "$&stop"
tran 10n $stop_time 0 50n
meas tran supply avg v(vdd) from=0 to=5u
let middle = supply / 2
meas tran early_on max v(req_on) from=6u to=15u
meas tran early_off max v(req_off) from=6u to=15u
if early_on gt middle or early_off gt middle
  echo "Error: a request rose before the step"
end

meas tran peak_on max v(req_on) from=15u to=$stop_time
meas tran peak_off max v(req_off) from=15u to=$stop_time
if peak_on lt middle and peak_off lt middle
  echo "Error: no request within the window"
end
if peak_on gt middle and peak_off gt middle
  echo "Error: both requests rose after one step"
end
if peak_on gt middle
  meas tran rise_on when v(req_on)=$&middle rise=1 from=15u
  let on_us = 1e6 * (rise_on - 15e-6)
  print on_us
end
if peak_off gt middle
  meas tran rise_off when v(req_off)=$&middle rise=1 from=15u
  let off_us = 1e6 * (rise_off - 15e-6)
  print off_us
end
.endc
.end
