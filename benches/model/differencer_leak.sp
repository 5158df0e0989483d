model block run of the differencer's leak and feedback capacitance
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.include @ROOT@/benches/loads.sp

* gmin across every junction would swamp the kit's own junction current on vx
.option gmin=1e-18

.param vsf0=0.7 t_release=5u i_inject=0

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
vsf_source vsf_drive 0 {vsf0}
rsf vsf_drive vsf 10k
vreset reset 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
vreset_b reset_b 0 pwl(0 0 {t_release} 0 {t_release+200p} {vdd})
xdiff vsf vdiff reset reset_b start diff_bias vdd 0 differencer
xload_diff vsf xdiff.vx vdiff xdiff.load_gate vdd 0 differencer_loads
xcomp vdiff on off start on_bias off_bias vdd 0 comparators
xload_comp xcomp.on_stage xcomp.off_stage xcomp.on_mid xcomp.on_gate xcomp.off_gate on off vdd 0 comparators_loads

* a known current into vx, so that the drift it adds gives the feedback capacitance
iinject 0 xdiff.vx {i_inject}

.control
save v(vdiff)
tran 50n 600u 0 100n
meas tran early avg v(vdiff) from=300u to=320u
meas tran late avg v(vdiff) from=580u to=600u
let leak_drift = (late - early) / 280u
print leak_drift

alterparam i_inject = 2p
reset
tran 50n 600u 0 100n
meas tran early avg v(vdiff) from=300u to=320u
meas tran late avg v(vdiff) from=580u to=600u
let inject_drift = (late - early) / 280u
print inject_drift
.endc
.end
