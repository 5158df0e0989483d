* power-up to an armed pixel, with the readout logic in the loop
.include ../cells/pixel.sp
.include fixture.sp
.include readout_logic.sp

.param iph0=100p

vsupply vdd 0 pwl(0 0 10u {vdd})
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode
iph pd 0 {iph0}

vclock clk 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
vreset rst 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
vhold hold_min 0 0
xlogic req_on req_off ack clk rst hold_min 0 readout_logic

xdut pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd 0 pixel

.control
tran 10n 400u 0 50n
meas tran supply avg v(vdd) from=390u to=400u
let half = supply / 2

* armed: ack has fallen for the last time and both requests stay low after it
meas tran ack_tail max v(ack) from=200u to=400u
meas tran req_tail_on max v(req_on) from=200u to=400u
meas tran req_tail_off max v(req_off) from=200u to=400u
if ack_tail gt half or req_tail_on gt half or req_tail_off gt half
  echo "Error: the pixel is not armed 200 us after power-up"
end
meas tran armed when v(ack)=$&half fall=last
let settle_us = 1e6 * armed
meas tran vfe_v avg v(xdut.vfe) from=390u to=400u
meas tran vsf_v avg v(xdut.vsf) from=390u to=400u
print settle_us vfe_v vsf_v
.endc
.end
