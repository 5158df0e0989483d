* leak events at steady light, from the late drift of vdiff out of reset
.include ../cells/pixel.sp
.include fixture.sp

.param iph0=100p contrast=0
.param t_release=5u t_step=15u

vsupply vdd 0 {vdd}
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
* gmin across every junction would be most of vx's current at tt and ss
option gmin=1e-18

* results live in the constant plot, made before the first analysis
let drift_mv_ms = 0
let threshold_mv = 0
let leak_hz = 0
let trip = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let trials = 0
let half = 0
let polarity = 0

* late drift of vdiff, 300 us to 600 us after the release
tran 10n 615u 0 50n
meas tran supply avg v(vdd) from=0 to=5u
let half = supply / 2
meas tran peak_on max v(req_on) from=6u to=615u
meas tran peak_off max v(req_off) from=6u to=615u
if peak_on gt half or peak_off gt half
  echo "Error: the pixel fired while held at steady light"
end
meas tran level_early avg v(xdut.vdiff) from=300u to=310u
meas tran level_late avg v(xdut.vdiff) from=600u to=610u
let drift_mv_ms = 1e3 * (level_late - level_early) / 0.3
let polarity = -1
if drift_mv_ms gt 0
  let polarity = 1
end

* the threshold at vdiff on the side the drift moves toward, by bisection of the step
* A rising vdiff fires OFF, which a falling light step does.
let low = 0
let high = 0.64
let trials = 0
while trials lt 8
  let middle = (low + high) / 2
  let step = -1 * polarity * middle
  alterparam contrast = $&step
  reset
  tran 10n 115u 0 50n
  meas tran rest avg v(xdut.vdiff) from=13u to=15u
  if polarity gt 0
    meas tran peak max v(req_off) from=15u to=115u
    meas tran level max v(xdut.vdiff) from=15u to=115u
  else
    meas tran peak max v(req_on) from=15u to=115u
    meas tran level min v(xdut.vdiff) from=15u to=115u
  end
  if peak gt half
    let trip = abs(level - rest)
    let high = middle
  else
    let low = middle
  end
  let trials = trials + 1
end
if trip eq 0
  echo "Error: no trial fired up to 64 % contrast"
end
let threshold_mv = 1e3 * trip
let leak_hz = 1e3 * abs(drift_mv_ms) / threshold_mv
print drift_mv_ms threshold_mv leak_hz
.endc
.end
