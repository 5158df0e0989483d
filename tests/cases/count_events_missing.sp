* event counter without its judged windows, which must fail
vsupply vdd 0 1.8
von req_on 0 pulse(0 1.8 10u 100n 100n 5u 20u)
voff req_off 0 0
ron req_on 0 1meg
roff req_off 0 1meg
.control
set num_threads=1
tran 20n 100u
let half = 0.9
compose starts values 0 40e-6
compose ends values 40e-6 100e-6
compose expect_on values 2 3
compose expect_off values 0 0
source ../../benches/count_events.ngs
print errors
.endc
.end
