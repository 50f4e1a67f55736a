Settling with the differential output entering its band after the CM output, READY after settling
.param start=0.5u ready=2.5u
.param dm_base=0 dm_peak=1.02 dm_final=1 dm_top=1.2u dm_end=2.2u
.param cm_base=0.05 cm_peak=-0.01 cm_final=0 cm_top=0.8u cm_end=1.8u

* both outputs ring through their bands once before they enter them for good
vdm dm 0 pwl(0 {dm_base} {start} {dm_base} {dm_top} {dm_peak} {dm_end} {dm_final})
vcm cm 0 pwl(0 {cm_base} {start} {cm_base} {cm_top} {cm_peak} {cm_end} {cm_final})
vpd pd 0 pwl(0 1.8 {start-1e-9} 1.8 {start+1e-9} 0)
vready ready 0 pwl(0 0 {ready-1e-9} 0 {ready+1e-9} 1.8)
rdm dm 0 1k
rcm cm 0 1k
rpd pd 0 1k
rready ready 0 1k

.control
set num_threads=1
tran 1n 4u
meas tran dm_final avg v(dm) from=3.7u to=4u
meas tran cm_final avg v(cm) from=3.7u to=4u
meas tran t_pd when v(pd)=0.9 fall=1
meas tran t_ready when v(ready)=0.9 rise=1

let settle_dm = v(dm)
let settle_dm_final = dm_final
let settle_dm_band = 0.001 * abs(dm_final)
let settle_cm = v(cm)
let settle_cm_final = cm_final
let settle_cm_band = 0.001 * 0.9
let settle_ready_time = t_ready
let settle_start = t_pd
.include tb/lib/settle.ctl
print t_wake_us
print ready_margin_ns
print t_settle_us
quit
.endc
.end
