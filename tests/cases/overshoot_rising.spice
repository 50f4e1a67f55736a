Overshoot of a rising step with a 15 percent peak
.param before=0.5 level=0.6 peak=0.615 start=1u peak_time=1.02u settle=1.1u

vsig sig 0 pwl(0 {before} {start} {before} {peak_time} {peak} {settle} {level})
rsig sig 0 1k

.control
set num_threads=1
tran 1n 3.2u
meas tran sig_before find v(sig) at=0.95u

let overshoot_sig = v(sig)
let overshoot_before = sig_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
let overshoot_end = 3u
.include tb/lib/overshoot.ctl
print overshoot_pct
print overshoot_step
print overshoot_level
print overshoot_peak
quit
.endc
.end
