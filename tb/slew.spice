* cuediffdriver slew rate for a 1.5 V differential output step

.include spice/bias.spice
.include spice/stage1.spice
.include spice/stage2.spice
.include spice/cmfb2.spice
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
meas tran v_low find vd at=295n
meas tran v_high find vd at=595n
let v20 = v_low + 0.2 * (v_high - v_low)
let v80 = v_low + 0.8 * (v_high - v_low)
meas tran tr20 when vd=v20 rise=1 from=300n
meas tran tr80 when vd=v80 rise=1 from=300n
meas tran tf80 when vd=v80 fall=1 from=600n
meas tran tf20 when vd=v20 fall=1 from=600n
let sr_rise_vus = (v80 - v20) / (tr80 - tr20) / 1e6
let sr_fall_vus = (v80 - v20) / (tf20 - tf80) / 1e6
print sr_rise_vus sr_fall_vus
meas tran vd_max max vd from=300n to=595n
let overshoot_pct = (vd_max - v_high) / (v_high - v_low) * 100
print overshoot_pct
quit
.endc

.end
