model block run of the front end's noise at 100 pA
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.include @ROOT@/benches/loads.sp

.param iph=100p

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode
iph pd 0 dc {iph} ac 1

* photocurrent shot noise
* Current sources are silent in .noise, so a resistor of 2kT/(qI) shorted by a sense
* source makes a current noise of 2qI, mirrored into pd.
rshot shot 0 1g
vshot_sense shot 0 0
fshot pd 0 vshot_sense 1

xfront pd vfe pr_bias vdd 0 photoreceptor
xload_front pd vfe xfront.load_gate vdd 0 photoreceptor_loads
xfollower vfe vsf sf_bias vdd 0 follower
xload_follower vsf 0 follower_loads

* the differencer held in reset loads vsf with C1, as the noise bench does
vreset reset 0 {vdd}
vreset_b reset_b 0 0
xdiff vsf vdiff reset reset_b start diff_bias vdd 0 differencer
xload_diff vsf xdiff.vx vdiff xdiff.load_gate vdd 0 differencer_loads
xcomp vdiff on off start on_bias off_bias vdd 0 comparators
xload_comp xcomp.on_stage xcomp.off_stage xcomp.on_mid xcomp.on_gate xcomp.off_gate on off vdd 0 comparators_loads

.control
op
let kelvin = @rshot[temp] + 273.15
let current = @iph[dc]
alter rshot resistance = 2 * 1.380649e-23 * kelvin / (1.602176634e-19 * current)
op

noise v(vfe) iph dec 20 10 10meg
let fe_total = onoise_total
print fe_total
setplot previous
wrdata @DIR@/noise_fe.txt onoise_spectrum

noise v(vsf) iph dec 20 10 10meg
let sf_total = onoise_total
print sf_total
.endc
.end
