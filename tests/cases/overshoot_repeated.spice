Overshoot used four times in one plot, on a rising and a falling step, on no step and with an input missing
.param a_before=0.5 a_level=0.6 a_peak=0.615 a_peak_time=1.02u a_settle=1.1u
.param b_before=0.9 b_level=0.88 b_peak=0.879 b_peak_time=1.03u b_settle=1.2u
.param flat=0.7 start=1u

vrise rise 0 pwl(0 {a_before} {start} {a_before} {a_peak_time} {a_peak} {a_settle} {a_level})
vfall fall 0 pwl(0 {b_before} {start} {b_before} {b_peak_time} {b_peak} {b_settle} {b_level})
vflat flat 0 {flat}
rrise rise 0 1k
rfall fall 0 1k
rflat flat 0 1k

.control
set num_threads=1
tran 1n 3.2u
meas tran rise_before find v(rise) at=0.95u
meas tran fall_before find v(fall) at=0.95u
meas tran flat_before find v(flat) at=0.95u

let overshoot_sig = v(rise)
let overshoot_before = rise_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
let overshoot_end = 3u
.include tb/lib/overshoot.ctl
let first_overshoot_pct = overshoot_pct
let first_step_mv = overshoot_step * 1000
print first_overshoot_pct
print first_step_mv

let overshoot_sig = v(fall)
let overshoot_before = fall_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
let overshoot_end = 3u
.include tb/lib/overshoot.ctl
let second_overshoot_pct = overshoot_pct
let second_step_mv = overshoot_step * 1000
print second_overshoot_pct
print second_step_mv

let overshoot_sig = v(flat)
let overshoot_before = flat_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
let overshoot_end = 3u
.include tb/lib/overshoot.ctl
let third_overshoot_pct = overshoot_pct
print third_overshoot_pct

* window end never given
let overshoot_sig = v(rise)
let overshoot_before = rise_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
.include tb/lib/overshoot.ctl
print overshoot_pct
quit
.endc
.end
