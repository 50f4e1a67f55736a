* cuediffdriver common-mode step responses of both CM loops

.include spice/bias.spice
.include spice/fbnet.spice
.include spice/core.spice

vdda vdda 0 {vdd}
vpd pd_s 0 0
rpd pd_s pd 1k
vclamp clamp_s 0 0
rclamp clamp_s clamp 1k
vgain gain_s 0 0
rgain gain_s gain 1k

* 20 mV steps: vcm1 between the bias and the core at 300 ns, vref at 1.3 us
* The settled level is the mean of the last 95 ns of each window, which the peak
* over the window can never undercut, so a response without overshoot reads 0.
vstep1 vcm1_core vcm1 pwl(0 0 300n 0 301n 20m)
vref vref_s 0 pwl(0 {vref} 1300n {vref} 1301n {vref+0.02})
rref vref_s vref 100

vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xbias vdda 0 pd bias_ok vbn vbp vcm1 bias
xcore vdda 0 pd clamp gain inp inn vop von vbn vbp vcm1_core vref cm1 cm1 cm2 cm2 core
xfbnet vdda 0 gain vip vin inp inn vop von fbnet

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

.control
save vop von xcore.o1p xcore.o1n
tran 0.2n 2300n
let cm1 = (v(xcore.o1p) + v(xcore.o1n)) / 2
let cm2 = (v(vop) + v(von)) / 2

meas tran cm1_before find cm1 at=295n
let overshoot_sig = cm1
let overshoot_before = cm1_before
let overshoot_start = 300n
let overshoot_tail_start = 1200n
let overshoot_end = 1295n
set overshoot_applied = 20m
.include tb/lib/overshoot.ctl
let cm1_after = overshoot_level
let cm1_peak = overshoot_peak
let cm1_overshoot_pct = overshoot_pct
let cm1_step_mv = overshoot_step * 1000

meas tran cm2_before find cm2 at=1295n
let overshoot_sig = cm2
let overshoot_before = cm2_before
let overshoot_start = 1300n
let overshoot_tail_start = 2200n
let overshoot_end = 2295n
set overshoot_applied = 20m
.include tb/lib/overshoot.ctl
let cm2_after = overshoot_level
let cm2_peak = overshoot_peak
let cm2_overshoot_pct = overshoot_pct
let cm2_step_mv = overshoot_step * 1000

print cm1_after cm1_peak cm2_after cm2_peak
print cm1_overshoot_pct cm2_overshoot_pct cm1_step_mv cm2_step_mv
quit
.endc

.end
