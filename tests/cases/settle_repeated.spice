Settling used four times in one plot, the last two with an input missing or garbled
.param start=0.5u a_ready=2.5u b_ready=1.9u
.param a_dm_base=0 a_dm_peak=1.02 a_dm_final=1 a_dm_top=1.2u a_dm_end=2.2u
.param a_cm_base=0.05 a_cm_peak=-0.01 a_cm_final=0 a_cm_top=0.8u a_cm_end=1.8u
.param b_dm_base=0 b_dm_peak=1.02 b_dm_final=1 b_dm_top=0.8u b_dm_end=1.6u
.param b_cm_base=0.05 b_cm_peak=-0.01 b_cm_final=0 b_cm_top=1.2u b_cm_end=2.4u

vdma dma 0 pwl(0 {a_dm_base} {start} {a_dm_base} {a_dm_top} {a_dm_peak} {a_dm_end} {a_dm_final})
vcma cma 0 pwl(0 {a_cm_base} {start} {a_cm_base} {a_cm_top} {a_cm_peak} {a_cm_end} {a_cm_final})
vdmb dmb 0 pwl(0 {b_dm_base} {start} {b_dm_base} {b_dm_top} {b_dm_peak} {b_dm_end} {b_dm_final})
vcmb cmb 0 pwl(0 {b_cm_base} {start} {b_cm_base} {b_cm_top} {b_cm_peak} {b_cm_end} {b_cm_final})
vpd pd 0 pwl(0 1.8 {start-1e-9} 1.8 {start+1e-9} 0)
vreadya readya 0 pwl(0 0 {a_ready-1e-9} 0 {a_ready+1e-9} 1.8)
vreadyb readyb 0 pwl(0 0 {b_ready-1e-9} 0 {b_ready+1e-9} 1.8)
rdma dma 0 1k
rcma cma 0 1k
rdmb dmb 0 1k
rcmb cmb 0 1k
rpd pd 0 1k
rreadya readya 0 1k
rreadyb readyb 0 1k

.control
set num_threads=1
tran 1n 4u
meas tran dma_final avg v(dma) from=3.7u to=4u
meas tran cma_final avg v(cma) from=3.7u to=4u
meas tran dmb_final avg v(dmb) from=3.7u to=4u
meas tran cmb_final avg v(cmb) from=3.7u to=4u
meas tran t_pd when v(pd)=0.9 fall=1
meas tran t_ready_a when v(readya)=0.9 rise=1
meas tran t_ready_b when v(readyb)=0.9 rise=1

* differential output late, READY after settling
let settle_dm = v(dma)
let settle_dm_final = dma_final
let settle_dm_band = 0.001 * abs(dma_final)
let settle_cm = v(cma)
let settle_cm_final = cma_final
let settle_cm_band = 0.001 * 0.9
let settle_ready_time = t_ready_a
let settle_start = t_pd
.include tb/lib/settle.ctl
let first_wake_us = t_wake_us
let first_margin_ns = ready_margin_ns
let first_settle_us = t_settle_us
print first_wake_us
print first_margin_ns
print first_settle_us

* CM output late, READY before settling
let settle_dm = v(dmb)
let settle_dm_final = dmb_final
let settle_dm_band = 0.001 * abs(dmb_final)
let settle_cm = v(cmb)
let settle_cm_final = cmb_final
let settle_cm_band = 0.001 * 0.9
let settle_ready_time = t_ready_b
let settle_start = t_pd
.include tb/lib/settle.ctl
let second_wake_us = t_wake_us
let second_margin_ns = ready_margin_ns
let second_settle_us = t_settle_us
print second_wake_us
print second_margin_ns
print second_settle_us

* READY time not given, the one of the previous use is gone
let settle_dm = v(dma)
let settle_dm_final = dma_final
let settle_dm_band = 0.001 * abs(dma_final)
let settle_cm = v(cma)
let settle_cm_final = cma_final
let settle_cm_band = 0.001 * 0.9
let settle_start = t_pd
.include tb/lib/settle.ctl
let third_wake_us = t_wake_us
print third_wake_us

* a constant in place of the differential output
let settle_dm = 1
let settle_dm_final = dma_final
let settle_dm_band = 0.001 * abs(dma_final)
let settle_cm = v(cma)
let settle_cm_final = cma_final
let settle_cm_band = 0.001 * 0.9
let settle_ready_time = t_ready_a
let settle_start = t_pd
.include tb/lib/settle.ctl
print t_wake_us
print ready_margin_ns
print t_settle_us
quit
.endc
.end
