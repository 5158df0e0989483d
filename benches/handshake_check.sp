handshake of the event readout logic through d_cosim

.include readout_logic.sp

vsupply vdd 0 {vdd}

* clock, 5 MHz
vclk clk_source 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclk clk_source clk 100
cclk clk 0 5f

* reset, then the minimum hold until 40 us
vrst rst_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rrst rst_source rst 1k
vhold hold_source 0 pwl(0 {vdd} 40u {vdd} 40.001u 0)
rhold hold_source hold_min 1k

* requests, through the latch's output resistance
von on_source 0 pwl(0 0 20u 0 20.001u {vdd} 23u {vdd} 23.001u 0)
ron on_source req_on 2k
voff off_source 0 pwl(0 0 45u 0 45.001u {vdd} 50u {vdd} 50.001u 0)
roff off_source req_off 2k

xlogic req_on req_off ack clk rst hold_min 0 readout_logic

.control
save v(ack) v(req_on) v(req_off) v(rst) v(vdd)
tran 2n 75u
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]

* reset
meas tran ack_reset_v min v(ack) from=0 to=2u
meas tran reset_release_time trig v(rst) val=$&half fall=1 targ v(ack) val=$&half fall=1

* req_on with the minimum hold
meas tran on_ack_time trig v(req_on) val=$&half rise=1 targ v(ack) val=$&half rise=1 td=19u
let on_from = 20u + on_ack_time + 50n
meas tran on_held_v min v(ack) from=$&on_from to=23u
meas tran on_release_time trig v(req_on) val=$&half fall=1 targ v(ack) val=$&half fall=1 td=21u

* req_off with the normal hold
meas tran off_ack_time trig v(req_off) val=$&half rise=1 targ v(ack) val=$&half rise=1 td=44u
let off_from = 45u + off_ack_time + 50n
meas tran off_held_v min v(ack) from=$&off_from to=50u
meas tran off_release_time trig v(req_off) val=$&half fall=1 targ v(ack) val=$&half fall=1 td=46u

let reset_release_us = reset_release_time * 1e6
let on_ack_ns = on_ack_time * 1e9
let on_release_us = on_release_time * 1e6
let off_ack_ns = off_ack_time * 1e9
let off_release_us = off_release_time * 1e6
echo "reset_release_us = $&reset_release_us"
echo "on_ack_ns = $&on_ack_ns"
echo "on_release_us = $&on_release_us"
echo "off_ack_ns = $&off_ack_ns"
echo "off_release_us = $&off_release_us"

* checks
let faults = 0
if ack_reset_v < high
  echo "ack fell during reset"
  let faults = faults + 1
end
if reset_release_us < 12
  echo "ack released less than 12 us after reset"
  let faults = faults + 1
end
if on_ack_ns > 1000
  echo "ack rose late after req_on"
  let faults = faults + 1
end
if on_held_v < high
  echo "ack fell while req_on was high"
  let faults = faults + 1
end
if on_release_us < 12 | on_release_us > 13
  echo "minimum hold after req_on out of 12 us to 13 us"
  let faults = faults + 1
end
if off_ack_ns > 1000
  echo "ack rose late after req_off"
  let faults = faults + 1
end
if off_held_v < high
  echo "ack fell while req_off was high"
  let faults = faults + 1
end
if off_release_us < 20 | off_release_us > 21
  echo "normal hold after req_off out of 20 us to 21 us"
  let faults = faults + 1
end

* A fault leaves a failed measure behind, which voids the run.
if faults > 0
  meas tran handshake_fault when v(ack)=-1
  let handshake_faults = handshake_fault
end
.endc

.end
