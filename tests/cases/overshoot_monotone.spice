Overshoot of a ramp and of a first-order response, neither with a peak
.param before=0.2 level=0.3 ramp_end=1.05u start=1u tau=400n

vramp ramp 0 pwl(0 {before} {start} {before} {ramp_end} {level})
vstep step 0 pwl(0 0 {start} 0 {start+1e-9} 1)
rramp ramp 0 1k
rstep step slow 1k
cslow slow 0 {tau/1k}

.control
set num_threads=1
tran 1n 3.2u
meas tran ramp_before find v(ramp) at=0.95u
meas tran slow_before find v(slow) at=0.95u

let overshoot_sig = v(ramp)
let overshoot_before = ramp_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
let overshoot_end = 3u
.include tb/lib/overshoot.ctl
let ramp_overshoot_pct = overshoot_pct
print ramp_overshoot_pct

* still creeping up over the tail, so the peak at the end lies above the tail mean
let overshoot_sig = v(slow)
let overshoot_before = slow_before
let overshoot_start = 1u
let overshoot_tail_start = 2.5u
let overshoot_end = 3u
.include tb/lib/overshoot.ctl
let slow_overshoot_pct = overshoot_pct
print slow_overshoot_pct
quit
.endc
.end
