Slew of a step rising twice as fast as it falls, with overshoot on the rising step
.param low=-0.75 high=0.75 knee=0.075 knee_time=305.5n rise_peak=0.9 rise_end=311n rise_settle=330n fall_peak=-0.75 fall_end=620n fall_settle=640n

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
