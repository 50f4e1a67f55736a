* cuediffdriver closed-loop gain and bandwidth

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

* differential source, 50 ohm per side
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac -0.5
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp bias_ok cuediffdriver

* adc input load
rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

.control
save vop von xdut.xcore.xstage1_tail xdut.xcore.xstage1_d1p xdut.xcore.xstage1_d1n
op
let tail_v = v(xdut.xcore.xstage1_tail)
* input pair drain to source, from nets of the extracted core (xstage1/d1p is xstage1_d1p there)
let pair_vds_p = v(xdut.xcore.xstage1_d1p) - tail_v
let pair_vds_n = v(xdut.xcore.xstage1_d1n) - tail_v
print tail_v pair_vds_p pair_vds_n
ac dec 40 100k 2g
let gdb = db(v(vop) - v(von))
wrdata closedloop.dat gdb
meas ac gain_db find gdb at=1e6
let gcut = gain_db - 3
meas ac bw_hz when gdb=gcut fall=1
let bw_mhz = bw_hz / 1e6
print bw_mhz
let peaking_db = vecmax(gdb) - gain_db
print peaking_db
quit
.endc

.end
