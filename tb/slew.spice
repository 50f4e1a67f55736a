* cuediffdriver slew rate for a 1.5 V differential output step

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

* source steps from -0.375 V to +0.375 V differential and back, 1 ns edges
vsp sp 0 pulse({vicm-0.1875} {vicm+0.1875} 300n 1n 1n 299n 600n)
vsn sn 0 pulse({vicm+0.1875} {vicm-0.1875} 300n 1n 1n 299n 600n)
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp bias_ok cuediffdriver

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

.control
save vop von
tran 0.1n 900n
let vd = v(vop) - v(von)
wrdata slew.dat vd
meas tran v_low find vd at=295n
meas tran v_high find vd at=595n

let slew_sig = vd
let slew_low = v_low
let slew_high = v_high
let slew_rise_start = 300n
let slew_fall_start = 600n
.include tb/lib/slew.ctl
let tr20 = slew_rise20
let tr80 = slew_rise80
let tf80 = slew_fall80
let tf20 = slew_fall20
print tr20 tr80 tf80 tf20
print sr_rise_vus sr_fall_vus
let vd_max = slew_peak
let overshoot_pct = slew_overshoot_pct
print vd_max overshoot_pct
quit
.endc

.end
