model block run of the photoreceptor and its follower
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.include @ROOT@/benches/loads.sp

.param iph0=100p iph1=200p t_step=20u

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column

* the sense source reads the total dark current of the bench photodiode
vsense pd pd_diode 0
xdiode pd_diode 0 photodiode
iph pd 0 pwl(0 {iph0} {t_step} {iph0} {t_step+100n} {iph1})

xfront pd vfe pr_bias vdd 0 photoreceptor
xload_front pd vfe xfront.load_gate vdd 0 photoreceptor_loads
xfollower vfe vsf sf_bias vdd 0 follower
xload_follower vsf 0 follower_loads

.control
save v(vfe) v(pd) i(vsense)

* operating points over the light range
let index = 0
foreach current 100p 200p 1n 2n
  alterparam iph0 = $current
  alterparam iph1 = $current
  reset
  op
  let vfe_$&index = v(vfe)
  let vpd_$&index = v(pd)
  let dark_$&index = i(vsense)
  print vfe_$&index vpd_$&index dark_$&index
  let index = index + 1
end

* light steps for the time constant
alterparam iph0 = 100p
alterparam iph1 = 200p
reset
tran 5n 60u 0 20n
wrdata @DIR@/photoreceptor_low.txt v(vfe)

alterparam iph0 = 1n
alterparam iph1 = 2n
reset
tran 1n 30u 0 5n
wrdata @DIR@/photoreceptor_high.txt v(vfe)
.endc
.end
