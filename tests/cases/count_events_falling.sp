* event counter on requests that only fall, which are no events
vsupply vdd 0 1.8
von req_on 0 pwl(0 1.8 20u 1.8 20.1u 0)
voff req_off 0 pwl(0 1.8 50u 1.8 50.1u 0)
ron req_on 0 1meg
roff req_off 0 1meg
.control
set num_threads=1
tran 20n 100u
let half = 0.9
compose starts values 0 40e-6
compose ends values 40e-6 100e-6
compose expect_on values 0 0
compose expect_off values 0 0
compose judged values 1 1
source ../../benches/count_events.ngs
print errors
.endc
.end
