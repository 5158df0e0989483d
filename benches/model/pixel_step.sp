model transistor step of the whole pixel
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp

.param iph0=@IPH0@ iph1=@IPH1@ t_release=5u t_step=15u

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
save v(req_on) v(req_off)
let half = @VDD@ / 2
op
tran 10n @STOP@ 0 50n
meas tran late_off max v(req_off) from=6u to=@STOP@
if late_off gt half
  echo error: an off request rose after an on step
end
meas tran rise when v(req_on)=$&half rise=1 from=15u
let step_latency = rise - 15u
print step_latency
.endc
.end
