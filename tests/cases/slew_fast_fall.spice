Slew of a step falling three times as fast as it rises, the rising edge bent halfway, with undershoot on the falling step only
.param low=0.2 high=1.4 knee=0.8 knee_time=306n rise_peak=1.4 rise_end=324n rise_settle=330n fall_peak=0.05 fall_end=609n fall_settle=630n

vsig sig 0 pwl(0 {low} 300n {low} {knee_time} {knee} {rise_end} {rise_peak} {rise_settle} {high} 600n {high} {fall_end} {fall_peak} {fall_settle} {low})
rsig sig 0 1k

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
print sr_rise_vus
print sr_fall_vus
print slew_overshoot_pct
quit
.endc
.end
