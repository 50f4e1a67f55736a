Step settling used five times in one plot, the last four with an input missing or garbled
.param first=100n second=1100n end=2100n level_a=-0.75 level_b=0.75
.param first_peak=0.8 first_top=260n first_end=400n second_peak=-0.78 second_top=1180n second_end=1250n

vsig sig 0 pwl(0 {level_a} {first} {level_a} {first_top} {first_peak} {first_end} {level_b} {second} {level_b} {second_top} {second_peak} {second_end} {level_a})
vdrift drift 0 pwl(0 {level_a} {first} {level_a} {first_top} {first_peak} {end} {level_b})
rsig sig 0 1k
rdrift drift 0 1k

.control
set num_threads=1
tran 0.1n 2100n

* all inputs given
let step_sig = v(sig)
let step_first_start = 100n
let step_second_start = 1100n
let step_end = 2100n
let step_tail = 100n
let step_accuracy = 1e-3
.include tb/lib/step.ctl
let first_rise_ns = t_rise_ns
let first_fall_ns = t_fall_ns
let first_settle_ns = t_settle_ns
print first_rise_ns
print first_fall_ns
print first_settle_ns

* accuracy not given, the one of the previous use is gone
let step_sig = v(sig)
let step_first_start = 100n
let step_second_start = 1100n
let step_end = 2100n
let step_tail = 100n
.include tb/lib/step.ctl
let second_settle_ns = t_settle_ns
print second_settle_ns

* a constant in place of the step
let step_sig = v(sig) * 0 + 0.75
let step_first_start = 100n
let step_second_start = 1100n
let step_end = 2100n
let step_tail = 100n
let step_accuracy = 1e-3
.include tb/lib/step.ctl
let third_settle_ns = t_settle_ns
print third_settle_ns

* a step that still moves at the end of its half period
let step_sig = v(drift)
let step_first_start = 100n
let step_second_start = 1100n
let step_end = 2100n
let step_tail = 100n
let step_accuracy = 1e-3
.include tb/lib/step.ctl
let fourth_settle_ns = t_settle_ns
print fourth_settle_ns

* edges given in the wrong order
let step_sig = v(sig)
let step_first_start = 1100n
let step_second_start = 100n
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
