* event counter on one event of each polarity, expected the other way round
vsupply vdd 0 1.8
von req_on 0 pwl(0 0 20u 0 20.1u 1.8 30u 1.8 30.1u 0)
voff req_off 0 pwl(0 0 60u 0 60.1u 1.8 70u 1.8 70.1u 0)
ron req_on 0 1meg
roff req_off 0 1meg
.control
set num_threads=1
tran 20n 100u
let half = 0.9
compose starts values 0 40e-6
compose ends values 40e-6 100e-6
compose expect_on values 0 1
compose expect_off values 1 0
compose judged values 1 1
source ../../benches/count_events.ngs
print errors
.endc
.end
