Slew used four times in one plot, on a step that never falls and with inputs garbled or missing
.param low=-0.75 high=0.75 knee=0.075 knee_time=305.5n rise_peak=0.9 rise_end=311n rise_settle=330n fall_peak=-0.75 fall_end=620n fall_settle=640n
.param held_rise_end=330n

vsig sig 0 pwl(0 {low} 300n {low} {knee_time} {knee} {rise_end} {rise_peak} {rise_settle} {high} 600n {high} {fall_end} {fall_peak} {fall_settle} {low})
vheld held 0 pwl(0 {low} 300n {low} {held_rise_end} {high})
rsig sig 0 1k
rheld held 0 1k

.control
set num_threads=1
tran 0.1n 900n
meas tran v_low find v(sig) at=295n
meas tran v_high find v(sig) at=595n

let slew_sig = v(sig)
let slew_low = v_low
let slew_high = v_high
let slew_rise_start = 300n
let slew_fall_start = 600n
.include tb/lib/slew.ctl
let first_rise_vus = sr_rise_vus
let first_fall_vus = sr_fall_vus
let first_overshoot_pct = slew_overshoot_pct
print first_rise_vus
print first_fall_vus
print first_overshoot_pct

* a step that stays high
let slew_sig = v(held)
let slew_low = v_low
let slew_high = v_high
let slew_rise_start = 300n
let slew_fall_start = 600n
.include tb/lib/slew.ctl
let second_rise_vus = sr_rise_vus
let second_fall_vus = sr_fall_vus
let second_overshoot_pct = slew_overshoot_pct
print second_rise_vus
print second_fall_vus
print second_overshoot_pct

* plateau levels swapped
let slew_sig = v(sig)
let slew_low = v_high
let slew_high = v_low
let slew_rise_start = 300n
let slew_fall_start = 600n
.include tb/lib/slew.ctl
let third_rise_vus = sr_rise_vus
let third_fall_vus = sr_fall_vus
let third_overshoot_pct = slew_overshoot_pct
print third_rise_vus
print third_fall_vus
print third_overshoot_pct

* falling step start never given
let slew_sig = v(sig)
let slew_low = v_low
let slew_high = v_high
let slew_rise_start = 300n
.include tb/lib/slew.ctl
print sr_rise_vus
print sr_fall_vus
print slew_overshoot_pct
quit
.endc
.end
