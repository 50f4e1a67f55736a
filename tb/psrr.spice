* cuediffdriver supply rejection at 1 MHz

.include spice/bias.spice
.include spice/fbnet.spice
.include spice/core.spice
.include spice/cuediffdriver.spice

vdda vdda 0 dc {vdd} ac 1
vref vref_s 0 {vref}
rref vref_s vref 100
vpd pd_s 0 0
rpd pd_s pd 1k
vclamp clamp_s 0 0
rclamp clamp_s clamp 1k
vgain gain_s 0 0
rgain gain_s gain 1k

vsp sp 0 dc {vicm}
vsn sn 0 dc {vicm}
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

.control
save vop von
ac dec 20 10k 100meg
wrdata psrr.dat v(vop) v(von)

* differential output per volt of supply ripple, and the output common mode
let dm = mag(v(vop) - v(von))
let cm = mag((v(vop) + v(von)) / 2)
meas ac dm_1m find dm at=1e6
meas ac cm_1m find cm at=1e6
let supply_dm_db = 20 * log10(dm_1m)
let supply_cm_db = 20 * log10(cm_1m)
print supply_dm_db supply_cm_db

* signal gain with the supply quiet, for the ratio
alter vdda acmag=0
alter vsp acmag=0.5
alter vsn acmag=-0.5
ac lin 1 1meg 1meg
let gain_1m = mag(v(vop) - v(von))
let gain_db = 20 * log10(gain_1m)
let psrr_db = gain_db - ac1.supply_dm_db
print gain_db psrr_db
quit
.endc

.end
