model block run of the differencer
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.include @ROOT@/benches/loads.sp

.param vsf0=0.7 vsf_step=2m t_release=5u t_step=30u

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column

* vsf from a stiff source, so that the step shows the capacitive division at vx
vsf_source vsf_drive 0 pwl(0 {vsf0} {t_step} {vsf0} {t_step+10n} {vsf0+vsf_step})
rsf vsf_drive vsf 10k

vreset reset 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
vreset_b reset_b 0 pwl(0 0 {t_release} 0 {t_release+200p} {vdd})

* the differencer has a supply of its own, which reads its load and reference currents
vdiff_supply vdd_diff 0 {vdd}
xdiff vsf vdiff reset reset_b start diff_bias vdd_diff 0 differencer
xload_diff vsf xdiff.vx vdiff xdiff.load_gate vdd_diff 0 differencer_loads
xcomp vdiff on off start on_bias off_bias vdd 0 comparators
xload_comp xcomp.on_stage xcomp.off_stage xcomp.on_mid xcomp.on_gate xcomp.off_gate on off vdd 0 comparators_loads

.control
save v(vdiff) v(xdiff.vx) v(vsf) i(vdiff_supply)
op
let reset_level = v(vdiff)
let supply_current = -i(vdiff_supply)
print reset_level supply_current

* twice the bias current moves the diode-connected m6 by its slope times ln 2
alterparam i_diff = 10n
reset
op
let reset_level_double = v(vdiff)
print reset_level_double

alterparam i_diff = 5n
reset
tran 2n 130u 0 10n
wrdata @DIR@/differencer_step.txt v(vsf) v(xdiff.vx) v(vdiff)
.endc
.end
