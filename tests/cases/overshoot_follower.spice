Overshoot of a follower: one response follows its applied step, one has lost its gain
.param before=0.5 level=0.6 peak=0.615 start=1u peak_time=1.02u settle=1.1u weak=0.502

vsig sig 0 pwl(0 {before} {start} {before} {peak_time} {peak} {settle} {level})
rsig sig 0 1k
vweak weak 0 pwl(0 {before} {start} {before} {settle} {weak})
rweak weak 0 1k

.control
set num_threads=1
tran 1n 3.2u
meas tran sig_before find v(sig) at=0.95u

let overshoot_sig = v(sig)
let overshoot_before = sig_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
let overshoot_end = 3u
set overshoot_applied = 0.1
.include tb/lib/overshoot.ctl
let follow_overshoot_pct = overshoot_pct
print follow_overshoot_pct

let overshoot_sig = v(weak)
let overshoot_before = sig_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
let overshoot_end = 3u
set overshoot_applied = 0.1
.include tb/lib/overshoot.ctl
let weak_overshoot_pct = overshoot_pct
print weak_overshoot_pct

* the same weak response with a falling applied step, opposite to its own
let overshoot_sig = v(weak)
let overshoot_before = sig_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
let overshoot_end = 3u
set overshoot_applied = -0.002
.include tb/lib/overshoot.ctl
let sign_overshoot_pct = overshoot_pct
print sign_overshoot_pct
quit
.endc
.end
