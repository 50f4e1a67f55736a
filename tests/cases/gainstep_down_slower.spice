Gain step with the falling change the slower and its READY margin the smaller
.param change1=0.3u ready1=0.7u top1=0.35u end1=0.45u peak1=0.78 final1=0.75
.param change2=1.3u ready2=1.75u top2=1.45u end2=1.7u peak2=0.35 final2=0.375
.param start=0.375

* the output rings once past its new level after each tap change and then runs straight into it
vdm dm 0 pwl(0 {start} {change1} {start} {top1} {peak1} {end1} {final1} {change2} {final1} {top2} {peak2} {end2} {final2})
vsel sel 0 pwl(0 0 {change1-1n} 0 {change1+1n} 1.8 {change2-1n} 1.8 {change2+1n} 0)
vready ready 0 pwl(0 1.8 {change1-1n} 1.8 {change1+1n} 0 {ready1-1n} 0 {ready1+1n} 1.8 {change2-1n} 1.8 {change2+1n} 0 {ready2-1n} 0 {ready2+1n} 1.8)
rdm dm 0 1k
rsel sel 0 1k
rready ready 0 1k

.control
set num_threads=1
tran 1n 2u
let gainstep_sig = v(dm)
let gainstep_select = v(sel)
let gainstep_ready = v(ready)
let gainstep_first_start = 0.2u
let gainstep_first_end = 1.2u
let gainstep_second_start = 1.2u
let gainstep_second_end = 2u
let gainstep_tail = 100n
let gainstep_accuracy = 1e-3
.include tb/lib/gainstep.ctl
print t_gain_first_ns t_gain_second_ns ready_after_first_ns ready_after_second_ns
print t_gain_settle_ns ready_after_gain_ns
quit
.endc
.end
