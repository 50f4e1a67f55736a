* cuediffdriver offset and output common-mode error, one mismatch sample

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

vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

.control
save vop von vref xdut.xcore.o1p xdut.xcore.o1n
op
let vos_mv = (v(vop) - v(von)) / 2 * 1000
let vocm_err_mv = ((v(vop) + v(von)) / 2 - v(vref)) * 1000
let o1_diff_mv = (v(xdut.xcore.o1p) - v(xdut.xcore.o1n)) * 1000
print vos_mv vocm_err_mv o1_diff_mv
quit
.endc

.end
