* cuediffdriver gain of a small 1 MHz sine from rest, one mismatch sample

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

* 0.1875 V peak to peak differential at 1 MHz, a quarter of full scale, small enough that
* the stage-2 quiescent current stays near what mismatch leaves it at rest
vsp sp 0 sin({vicm} 0.046875 1meg)
vsn sn 0 sin({vicm} -0.046875 1meg)
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

.control
set num_threads=1
save vop von sp sn

* 0.5 us to settle, then two periods on a 1 ns grid
tran 1n 2.5u 0.5u 1n
linearize v(vop) v(von) v(sp) v(sn)
let thd_time = time
let thd_f0 = 1e6
let thd_sig = v(sp) - v(sn)
.include tb/lib/thd.ctl
let source_v = thd_fund
let thd_sig = v(vop) - v(von)
.include tb/lib/thd.ctl
let small_gain_db = 20 * log10(thd_fund / source_v)
let small_thd_dbc = thd_dbc
print small_gain_db small_thd_dbc
quit
.endc

.end
