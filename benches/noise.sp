* noise at the follower output at 100 pA, in the whole pixel
.include ../cells/pixel.sp
.include fixture.sp

.param iph=100p

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode
iph pd 0 dc {iph} ac 1

* .noise needs an operating point, and the armed pixel has none because vx floats. ack
* is held high, so the differencer sits in reset at the level it is armed from, with C1
* loading vsf as in operation.
vack ack_drive 0 {vdd}
rack ack_drive ack 1k
cack ack 0 50f
creq_on req_on 0 50f
creq_off req_off 0 50f

* photocurrent shot noise
* Current sources are silent in .noise, so a resistor of 2kT/(qI) shorted by a
* sense source makes a current noise of 2qI, mirrored into pd. Its value is
* set below from the simulated temperature.
rshot shot 0 1g
vshot_sense shot 0 0
fshot pd 0 vshot_sense 1
hshot_probe shot_probe 0 vshot_sense 1

xdut pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd 0 pixel

.control
op
let kelvin = @rshot[temp] + 273.15
let current = @iph[dc]
alter rshot resistance = 2 * 1.380649e-23 * kelvin / (1.602176634e-19 * current)

op
let vfe_v = v(xdut.vfe)
let vsf_v = v(xdut.vsf)
print vfe_v vsf_v

* The spectrum counts only from a working front end, with 4 V_T across the
* follower sink and the load out of its triode region.
if vsf_v < 0.125 | vfe_v > v(vdd) - 0.15
  echo error: front end out of its operating range
else
  noise v(shot_probe) iph lin 2 1k 2k
  setplot previous
  let shot_density = onoise_spectrum[0]
  print shot_density

  noise v(xdut.vsf) iph dec 20 10 1meg
  let sf_mv = 1e3 * onoise_total
  print sf_mv
end
.endc
.end
