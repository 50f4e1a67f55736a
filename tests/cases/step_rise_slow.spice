Step settling, rising edge first and settling slower than the falling edge
.param first=100n second=1100n end=2100n level_a=-0.75 level_b=0.75
.param first_peak=0.8 first_top=260n first_end=400n second_peak=-0.78 second_top=1180n second_end=1250n

vsig sig 0 pwl(0 {level_a} {first} {level_a} {first_top} {first_peak} {first_end} {level_b} {second} {level_b} {second_top} {second_peak} {second_end} {level_a})
rsig sig 0 1k

.control
set num_threads=1
tran 0.1n 2100n

let step_sig = v(sig)
let step_first_start = 100n
let step_second_start = 1100n
let step_end = 2100n
let step_tail = 100n
let step_accuracy = 1e-3
.include tb/lib/step.ctl
print t_rise_ns
print t_fall_ns
print t_settle_ns
quit
.endc
.end
