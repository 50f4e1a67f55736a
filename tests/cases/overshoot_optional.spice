Overshoot with and without the applied step, which one use must not leave to the next
.param before=0.5 level=0.6 peak=0.615 start=1u peak_time=1.02u settle=1.1u

vsig sig 0 pwl(0 {before} {start} {before} {peak_time} {peak} {settle} {level})
rsig sig 0 1k

.control
set num_threads=1
tran 1n 3.2u
meas tran sig_before find v(sig) at=0.95u

* a 100 mV response against a 2 mV applied step does not follow it
let overshoot_sig = v(sig)
let overshoot_before = sig_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
let overshoot_end = 3u
set overshoot_applied = 2m
.include tb/lib/overshoot.ctl
let given_overshoot_pct = overshoot_pct
print given_overshoot_pct

* the same response with no applied step
let overshoot_sig = v(sig)
let overshoot_before = sig_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
let overshoot_end = 3u
.include tb/lib/overshoot.ctl
let free_overshoot_pct = overshoot_pct
print free_overshoot_pct
quit
.endc
.end
