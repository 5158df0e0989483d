* contrast sequence with the readout logic in the loop, typical steps
.include ../cells/pixel.sp
.include fixture.sp
.include readout_logic.sp

.param bright=1n dim=100p up=0.40 down=0.35 small=0.08

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode

* each level holds 100 us and is set against the reference left by the last event
iph pd 0 pwl(0 {bright}
+ 30u {bright} 30.1u {bright*(1+small)}
+ 130u {bright*(1+small)} 130.1u {bright}
+ 230u {bright} 230.1u {bright*(1+up)}
+ 330u {bright*(1+up)} 330.1u {bright*(1+up)*(1-down)}
+ 430u {bright*(1+up)*(1-down)} 430.1u {bright*(1+up)*(1-down)*(1-small)}
+ 530u {bright*(1+up)*(1-down)*(1-small)} 530.1u {bright*(1+up)*(1-down)}
+ 630u {bright*(1+up)*(1-down)} 630.1u {bright*(1+up)*(1-down)*(1+up)}
+ 730u {bright*(1+up)*(1-down)*(1+up)} 730.1u {bright*(1+up)*(1-down)*(1+up)*(1-down)}
+ 830u {bright*(1+up)*(1-down)*(1+up)*(1-down)} 840u {dim}
+ 930u {dim} 930.1u {dim*(1+small)}
+ 1030u {dim*(1+small)} 1030.1u {dim}
+ 1130u {dim} 1130.1u {dim*(1+up)}
+ 1230u {dim*(1+up)} 1230.1u {dim*(1+up)*(1-down)}
+ 1330u {dim*(1+up)*(1-down)} 1330.1u {dim*(1+up)*(1-down)*(1-small)}
+ 1430u {dim*(1+up)*(1-down)*(1-small)} 1430.1u {dim*(1+up)*(1-down)})

* 5 MHz bench clock; the logic is reset at power-up and again once the light has moved
* to dim, and runs one event pair at its minimum refractory period
vclock clk 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
vreset rst 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 900u 0 900.001u {vdd} 905u {vdd} 905.001u 0)
vhold hold_min 0 pwl(0 0 600u 0 600.001u {vdd} 830u {vdd} 830.001u 0)
xlogic req_on req_off ack clk rst hold_min 0 readout_logic

xdut pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd 0 pixel

.control
tran 10n 1530u 0 50n
meas tran supply avg v(vdd) from=0 to=5u
let half = supply / 2
compose starts values 0 30e-6 130e-6 230e-6 330e-6 430e-6 530e-6 630e-6 730e-6 830e-6 930e-6 1030e-6 1130e-6 1230e-6 1330e-6 1430e-6
compose ends values 30e-6 130e-6 230e-6 330e-6 430e-6 530e-6 630e-6 730e-6 830e-6 930e-6 1030e-6 1130e-6 1230e-6 1330e-6 1430e-6 1530e-6
compose expect_on values 0 0 0 1 0 0 0 1 0 0 0 0 1 0 0 0
compose expect_off values 0 0 0 0 1 0 0 0 1 0 0 0 0 1 0 0
compose judged values 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1
source $ROOT/benches/count_events.ngs
meas tran ack_end max v(ack) from=1520u to=1530u
* a pixel that still holds its request at the end has stopped answering
if ack_end gt half
  echo "ack is still high at the end of the sequence"
  let errors = errors + 1
end
print errors
.endc
.end
