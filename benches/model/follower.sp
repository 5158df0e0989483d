model block run of the follower into the armed differencer
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.include @ROOT@/benches/loads.sp

.param vfe0=@VFE0@ vfe_step=10m t_release=5u t_step=20u

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column

* vfe from a source, through the gate's own kind of impedance
vfe_source vfe_drive 0 pwl(0 {vfe0} {t_step} {vfe0} {t_step+100n} {vfe0+vfe_step})
rfe vfe_drive vfe 100k

* the follower has a supply of its own, which reads its bias current
vfollower_supply vdd_follower 0 {vdd}
xfollower vfe vsf sf_bias vdd_follower 0 follower
xload_follower vsf 0 follower_loads

* reset released as the latch would release it
vreset reset 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
vreset_b reset_b 0 pwl(0 0 {t_release} 0 {t_release+200p} {vdd})
xdiff vsf vdiff reset reset_b start diff_bias vdd 0 differencer
xload_diff vsf xdiff.vx vdiff xdiff.load_gate vdd 0 differencer_loads
xcomp vdiff on off start on_bias off_bias vdd 0 comparators
xload_comp xcomp.on_stage xcomp.off_stage xcomp.on_mid xcomp.on_gate xcomp.off_gate on off vdd 0 comparators_loads

.control
save v(vsf) v(vfe) i(vfollower_supply)
op
let vsf_rest = v(vsf)
let bias_current = -i(vfollower_supply)
print vsf_rest bias_current

alterparam vfe0 = @VFE0_RAISED@
reset
op
let vsf_raised = v(vsf)
print vsf_raised

alterparam vfe0 = @VFE0@
reset
tran 2n 40u 0 10n
wrdata @DIR@/follower_step.txt v(vsf)
.endc
.end
