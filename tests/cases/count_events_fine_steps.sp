* event counter on known pulses at a fine step, where a mean times a length is not a whole number
vsupply vdd 0 1.8
von req_on 0 pulse(0 1.8 10u 100n 100n 5u 20u)
voff req_off 0 pwl(0 0 59.9u 0 60u 1.8 64u 1.8 64.1u 0 79.9u 0 80u 1.8)
ron req_on 0 1meg
roff req_off 0 1meg
.control
set num_threads=1
tran 7n 100u
let half = 0.9
compose starts values 0 40e-6 55e-6 75e-6
compose ends values 40e-6 55e-6 75e-6 100e-6
compose expect_on values 2 1 1 0
compose expect_off values 0 0 1 0
compose judged values 1 1 1 0
source ../../benches/count_events.ngs
print errors
.endc
.end
