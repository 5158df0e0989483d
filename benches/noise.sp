photoreceptor and follower noise at 100 pA

.include ../cells/photoreceptor.sp
.include ../cells/follower.sp

.param iph=100p

vsupply vdd 0 {vdd}
vground vss 0 0

.include frontend_bias.sp
iph pd vss dc {iph} ac 1

* photocurrent shot noise
* Current sources are silent in .noise, so a resistor of 2kT/(qI) shorted by a
* sense source makes a current noise of 2qI, mirrored into pd. Its value is
* set below from the simulated temperature.
rshot shot vss 1g
vshot_sense shot vss 0
fshot pd vss vshot_sense 1
hshot_probe shot_probe vss vshot_sense 1

xfront pd vfe pr_bias vdd vss photoreceptor
xbuffer vfe vsf sf_bias vdd vss follower

* stand-in for c1 of the differencer
xc1 vsf vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.control
op
let kelvin = @rshot[temp] + 273.15
let current = @iph[dc]
alter rshot resistance = 2 * 1.380649e-23 * kelvin / (1.602176634e-19 * current)

op
let vfe_v = v(vfe)
let vsf_v = v(vsf)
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

  noise v(vsf) iph dec 20 10 1meg
  let sf_mv = 1e3 * onoise_total
  print sf_mv
end
.endc

.end
