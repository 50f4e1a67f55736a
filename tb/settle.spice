* cuediffdriver settling of a 1.5 V differential output step to 0.1 percent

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

* source steps from -0.375 V to +0.375 V differential at 100 ns and back at 1100 ns, 1 ns edges, half that at 12 dB
vspc spc 0 {vicm}
vsnc snc 0 {vicm}
vsp sp spc pulse(-0.1875 0.1875 100n 1n 1n 999n 2000n)
vsn sn snc pulse(0.1875 -0.1875 100n 1n 1n 999n 2000n)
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
    alter @vsp[pulse] = [ -0.09375 0.09375 100n 1n 1n 999n 2000n ]
    alter @vsn[pulse] = [ 0.09375 -0.09375 100n 1n 1n 999n 2000n ]
  end
  tran 0.1n 2100n
  let vd = v(vop) - v(von)

  let step_sig = vd
  let step_first_start = 100n
  let step_second_start = 1100n
  let step_end = 2100n
  let step_tail = 100n
  let step_accuracy = 1e-3
.include tb/lib/step.ctl
  let t_rise{$suffix}_ns = t_rise_ns
  let t_fall{$suffix}_ns = t_fall_ns
  let t_settle{$suffix}_ns = t_settle_ns
  print t_rise{$suffix}_ns t_fall{$suffix}_ns t_settle{$suffix}_ns
end
quit
.endc

.end
