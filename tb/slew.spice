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
.csparam vdd_now = {vdd}
vgain gain_s 0 0
rgain gain_s gain 1k

* source steps from -0.375 V to +0.375 V differential and back, 1 ns edges, half that at 12 dB
vspc spc 0 {vicm}
vsnc snc 0 {vicm}
vsp sp spc pulse(-0.1875 0.1875 300n 1n 1n 299n 600n)
vsn sn snc pulse(0.1875 -0.1875 300n 1n 1n 299n 600n)
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

.control
save vop von
* 6 dB, then 12 dB with the gain input at the supply and half the source step
foreach setting 0 1
  set suffix = ""
  if $setting = 1
    set suffix = _x4
    alter vgain dc=vdd_now
    alter @vsp[pulse] = [ -0.09375 0.09375 300n 1n 1n 299n 600n ]
    alter @vsn[pulse] = [ 0.09375 -0.09375 300n 1n 1n 299n 600n ]
  end
  tran 0.1n 900n
  let vd = v(vop) - v(von)
  wrdata slew{$suffix}.dat vd
  meas tran v_low find vd at=295n
  meas tran v_high find vd at=595n

  let slew_sig = vd
  let slew_low = v_low
  let slew_high = v_high
  let slew_rise_start = 300n
  let slew_fall_start = 600n
.include tb/lib/slew.ctl
  let tr20{$suffix} = slew_rise20
  let tr80{$suffix} = slew_rise80
  let tf80{$suffix} = slew_fall80
  let tf20{$suffix} = slew_fall20
  print tr20{$suffix} tr80{$suffix} tf80{$suffix} tf20{$suffix}
  let sr_rise{$suffix}_vus = sr_rise_vus
  let sr_fall{$suffix}_vus = sr_fall_vus
  print sr_rise{$suffix}_vus sr_fall{$suffix}_vus
  let vd_max{$suffix} = slew_peak
  let overshoot{$suffix}_pct = slew_overshoot_pct
  print vd_max{$suffix} overshoot{$suffix}_pct
end
quit
.endc

.end
