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
.csparam vdd_now = {vdd}
vgain gain_s 0 0
rgain gain_s gain 1k

* differential source, 50 ohm per side
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac -0.5
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver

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
* 6 dB, then 12 dB with the gain input at the supply
foreach setting 0 1
  set suffix = ""
  if $setting = 1
    set suffix = _x4
    alter vgain dc=vdd_now
  end
  ac dec 40 100k 2g
  let gdb = db(v(vop) - v(von))
  wrdata closedloop{$suffix}.dat gdb
  meas ac gain{$suffix}_db find gdb at=1e6
  let gcut = gain{$suffix}_db - 3
  meas ac bw{$suffix}_hz when gdb=gcut fall=1
  let bw{$suffix}_mhz = bw{$suffix}_hz / 1e6
  print bw{$suffix}_mhz
  let peaking{$suffix}_db = vecmax(gdb) - gain{$suffix}_db
  print peaking{$suffix}_db
end
quit
.endc

.end
