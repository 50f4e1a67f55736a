* cuediffdriver small step at rest, one mismatch sample

.include spice/bias.spice
.include spice/fbnet.spice
.include spice/core.spice
.include spice/cuediffdriver.spice

vdda vdda 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 100
vpd pd_s 0 0
rpd pd_s pd 1k
vclamp clamp_s 0 0
rclamp clamp_s clamp 1k
vgain gain_s 0 0
rgain gain_s gain 1k

* source steps by 2 mV differential at 100 ns and back at 400 ns, 1 ns edges, so that the
* stage-2 quiescent current stays what mismatch leaves it at rest
vspc spc 0 {vicm}
vsnc snc 0 {vicm}
vsp sp spc pulse(0 0.001 100n 1n 1n 299n 600n)
vsn sn snc pulse(0 -0.001 100n 1n 1n 299n 600n)
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

.control
set num_threads=1
save vop von
tran 0.5n 700n
let vd = v(vop) - v(von)
let step_sig = vd
let step_first_start = 100n
let step_second_start = 400n
let step_end = 700n
let step_tail = 100n
let step_accuracy = 1e-2
.include tb/lib/step.ctl
let rest_step_ns = t_settle_ns
print rest_step_ns
quit
.endc

.end
