* power-up of the whole pixel with the readout logic in the loop, then one light step
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.include @DIR@/readout_logic_clocked.sp

.param iph0=100p t_ramp=10u t_hold=100u t_early=1u
.param settled=@SETTLED@ t_step=@T_STEP@ contrast=@CONTRAST@
.param t_release={settled*t_early + (1-settled)*(t_ramp*1.62/vdd + t_hold)}

* a settled run starts at vdd, so that its operating point is settled
vsupply vdd 0 pwl(0 {settled*vdd} {t_ramp} {vdd})
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode
iph pd 0 pwl(0 {iph0} {t_step} {iph0} {t_step+100n} {iph0*(1+contrast)})

* rst is held for t_hold after vdd reaches 1.62 V, and the logic holds ack 12 us more
vreset rst 0 pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
vhold hold_min 0 {vdd}
xlogic req_on req_off ack rst hold_min 0 readout_logic_clocked

xdut pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd 0 pixel

.control
save v(vdd) v(ack) v(req_on) v(req_off) v(xdut.vfe) v(xdut.vsf)
tran 10n @T_STOP@ 0 50n
meas tran supply find v(vdd) at=@T_STEP@
let half = supply / 2

* armed: ack low at the step, and no request since its last fall
meas tran ack_at find v(ack) at=@T_STEP@
let ack_fall = 0
let quiet_on = 0
let quiet_off = 0
if ack_at lt half
  meas tran ack_fall when v(ack)=$&half fall=last from=0 to=@T_STEP@
  meas tran quiet_on max v(req_on) from=$&ack_fall to=@T_STEP@
  meas tran quiet_off max v(req_off) from=$&ack_fall to=@T_STEP@
end
let armed = (ack_at lt half) and (quiet_on lt half) and (quiet_off lt half)
let ack_fall_us = 1e6 * ack_fall

* the step's own request within the window, and never the other
meas tran fired_on max v(req_on) from=@T_STEP@ to=@T_STOP@
meas tran fired_off max v(req_off) from=@T_STEP@ to=@T_STOP@
let latency_us = 0
if @CONTRAST@ gt 0
  let passed = armed and (fired_on gt half) and (fired_off lt half)
  if fired_on gt half
    meas tran rise when v(req_on)=$&half rise=1 from=@T_STEP@
    let latency_us = 1e6 * (rise - @T_STEP@)
  end
else
  let passed = armed and (fired_off gt half) and (fired_on lt half)
  if fired_off gt half
    meas tran rise when v(req_off)=$&half rise=1 from=@T_STEP@
    let latency_us = 1e6 * (rise - @T_STEP@)
  end
end

let level_from = @T_STEP@ - 10e-6
meas tran vfe_v avg v(xdut.vfe) from=$&level_from to=@T_STEP@
meas tran vsf_v avg v(xdut.vsf) from=$&level_from to=@T_STEP@
print supply ack_at ack_fall_us quiet_on quiet_off fired_on fired_off latency_us vfe_v vsf_v passed
.endc
.end
