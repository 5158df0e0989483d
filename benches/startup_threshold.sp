* first contrast thresholds after power-up, with the readout logic in the loop
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.include @DIR@/readout_logic_clocked.sp

.param iph0=100p t_ramp=1u t_hold=100u t_early=10u
.param held=@HELD@ t_step=@T_STEP@ contrast=@CONTRAST@
.param t_release={held*(t_ramp*1.62/vdd + t_hold) + (1-held)*(t_ramp + t_early)}

vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode
iph pd 0 pwl(0 {iph0} {t_step} {iph0} {t_step+100n} {iph0*(1+contrast)})

* held: rst released t_hold after vdd reaches 1.62 V; early: t_early after the ramp ends
vreset rst 0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
vhold hold_min 0 {vdd}
xlogic req_on req_off ack rst hold_min 0 readout_logic_clocked

xdut pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd 0 pixel

.control
save v(vdd) v(ack) v(req_on) v(req_off)
tran 10n @T_STOP@ 0 50n
meas tran supply find v(vdd) at=@T_STEP@
let half = supply / 2

* unprompted: a request since the last fall of ack before the step
meas tran ack_low min v(ack) from=0 to=@T_STEP@
let ack_fall = 0
let quiet_on = 0
let quiet_off = 0
if ack_low lt half
  meas tran ack_fall when v(ack)=$&half fall=last from=0 to=@T_STEP@
  meas tran quiet_on max v(req_on) from=$&ack_fall to=@T_STEP@
  meas tran quiet_off max v(req_off) from=$&ack_fall to=@T_STEP@
else
  echo "ack was never released before the step"
end
let released = ack_low lt half
let unprompted = (quiet_on gt half) or (quiet_off gt half)
let ack_fall_us = 1e6 * ack_fall

if @CONTRAST@ gt 0
  meas tran peak max v(req_on) from=@T_STEP@ to=@T_STOP@
else
  meas tran peak max v(req_off) from=@T_STEP@ to=@T_STOP@
end
let fired = peak gt half
print supply released ack_fall_us quiet_on quiet_off unprompted peak fired
.endc
.end
