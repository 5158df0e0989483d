* contrast thresholds by bisection of the step size
.include ../cells/pixel.sp
.include fixture.sp

.param iph0=1n contrast=0.2 contrast_top=0.64
.param t_release=5u t_step=15u t_judge=115u

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode
iph pd 0 pwl(0 {iph0} {t_step} {iph0} {t_step+100n} {iph0*(1+contrast)})

* ack from the column driver, held from power-up to arm a reset pixel
vack ack_drive 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
rack ack_drive ack 1k
cack ack 0 50f
creq_on req_on 0 50f
creq_off req_off 0 50f

* the window's end and the top of the search as nodes, so that a sweep can move them
vjudge judge 0 {t_judge}
vtop top 0 {contrast_top}

xdut pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd 0 pixel

.control
* results live in the constant plot, made before the first analysis
let on_pct = 0
let off_pct = 0
let percent = 0
let reset_low = 1e3
let reset_high = -1e3
let early = 0
let set_errors = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let trials = 0
let fired_top = 0
op
let stop = v(judge)
let top = v(top)
set stop_time = "$&stop"
set top_contrast = "$&top"

* on: steps up, off: steps down; ten trials each from 0 to the top (64 %, at most 96 % down)
foreach polarity 1 -1
  let low = 0
  let high = $top_contrast
  if $polarity lt 0 and high gt 0.96
    let high = 0.96
  end
  let trials = 0
  let fired_top = 0
  while trials lt 10
    let middle = (low + high) / 2
    let step = $polarity * middle
    alterparam contrast = $&step
    reset
    tran 10n $stop_time 0 50n
    meas tran supply avg v(vdd) from=0 to=5u
    meas tran level_reset avg v(xdut.vdiff) from=4u to=5u
    meas tran early_on max v(req_on) from=6u to=15u
    meas tran early_off max v(req_off) from=6u to=15u
    if $polarity gt 0
      meas tran peak max v(req_on) from=15u to=$stop_time
    else
      meas tran peak max v(req_off) from=15u to=$stop_time
    end

    * a firing trial must leave its request latched at the rail to the end of the window
    if peak gt supply / 2
      let middle_level = supply / 2
      if $polarity gt 0
        meas tran crossing when v(req_on)=$&middle_level rise=1 from=15u
        let settled = crossing + 0.2e-6
        meas tran held find v(req_on) at=$stop_time
        if settled lt $stop_time - 0.1e-6
          meas tran held min v(req_on) from=$&settled to=$stop_time
        end
      else
        meas tran crossing when v(req_off)=$&middle_level rise=1 from=15u
        let settled = crossing + 0.2e-6
        meas tran held find v(req_off) at=$stop_time
        if settled lt $stop_time - 0.1e-6
          meas tran held min v(req_off) from=$&settled to=$stop_time
        end
      end
      if held lt 0.9 * supply
        let set_errors = set_errors + 1
      end
    end
    if level_reset lt reset_low
      let reset_low = level_reset
    end
    if level_reset gt reset_high
      let reset_high = level_reset
    end
    if early_on gt supply / 2 or early_off gt supply / 2
      let early = early + 1
    end
    if peak gt supply / 2
      let high = middle
      let fired_top = 1
    else
      let low = middle
    end
    let trials = trials + 1
  end
  if fired_top eq 0
    echo "Error: no trial fired up to the top of the search (polarity $polarity)"
  end
  if low eq 0
    echo "Error: the smallest trial fired (polarity $polarity)"
  end
  let percent = 100 * (low + high) / 2
  if $polarity gt 0
    let on_pct = percent
  else
    let off_pct = percent
  end
end

if early gt 0
  echo "Error: $&early trials fired before the step"
end

* the same mismatch sample in every trial holds vdiff's reset level exactly
let reset_spread_mv = 1e3 * (reset_high - reset_low)
print on_pct off_pct reset_spread_mv set_errors
.endc
.end
