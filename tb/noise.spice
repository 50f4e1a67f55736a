* cuediffdriver input-referred noise at 1 MHz

.include spice/bias.spice
.include spice/fbnet.spice
.include spice/core.spice
.include spice/cuediffdriver.spice

vdda vdda 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 100 noisy=0
vpd pd_s 0 0
rpd pd_s pd 1k noisy=0
vclamp clamp_s 0 0
rclamp clamp_s clamp 1k noisy=0
.csparam vdd_now = {vdd}
vgain gain_s 0 0
rgain gain_s gain 1k noisy=0

* the 50 ohm source resistance is excluded from the figure, so it is noiseless
vsp sp 0 dc {vicm} ac 1
vsn sn 0 dc {vicm}
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver

rlp vop 0 100k noisy=0
rln von 0 100k noisy=0
clp vop 0 1p
cln von 0 1p

.control
* 6 dB, then 12 dB with the gain input at the supply
foreach setting 0 1
  set suffix = ""
  if $setting = 1
    set suffix = _x4
    alter vgain dc=vdd_now
  end
  noise v(vop,von) vsp lin 1 1e6 1e6 1
  let en{$suffix}_nv = inoise_spectrum * 1e9
  print en{$suffix}_nv

  * shares of the output noise power at 1 MHz: string units, the selection switches and their gate resistors, the rest
  let resistor_sq = 0
  foreach unit xrp_1 xrp_2 xrp_3 xrp_4 xrp_5 xrp_6a xrp_6b xrp_7 xrp_8 xrp_9 xrp_10 xrp_11 xrp_12 xrp_13 xrp_14 xrp_15 xrp_16 xrp_17 xrp_18 xrp_19 xrp_20 xrp_21 xrp_22 xrp_23 xrp_24 xrp_25 xrp_26 xrp_27 xrp_28 xrp_29 xrp_30 xrn_1 xrn_2 xrn_3 xrn_4 xrn_5 xrn_6a xrn_6b xrn_7 xrn_8 xrn_9 xrn_10 xrn_11 xrn_12 xrn_13 xrn_14 xrn_15 xrn_16 xrn_17 xrn_18 xrn_19 xrn_20 xrn_21 xrn_22 xrn_23 xrn_24 xrn_25 xrn_26 xrn_27 xrn_28 xrn_29 xrn_30
    let resistor_sq = resistor_sq + onoise_r.xdut.xfbnet.{$unit}.rbody^2 + onoise_r.xdut.xfbnet.{$unit}.rhead^2
  end
  let selection_sq = 0
  foreach switch xsw2p xsw2n xsw4p xsw4n
    let switch_noise = "onoise.m.xdut.xfbnet.{$switch}.msky130_fd_pr__nfet_01v8"
    let selection_sq = selection_sq + switch_noise^2
  end
  foreach resistor xrg2p xrg2n xrg4p xrg4n
    let selection_sq = selection_sq + onoise_r.xdut.xfbnet.{$resistor}.rbody^2 + onoise_r.xdut.xfbnet.{$resistor}.rhead^2
  end
  let resistor_share{$suffix}_pct = resistor_sq / onoise_spectrum^2 * 100
  let selection_share{$suffix}_pct = selection_sq / onoise_spectrum^2 * 100
  let amplifier_share{$suffix}_pct = 100 - resistor_share{$suffix}_pct - selection_share{$suffix}_pct
  print resistor_share{$suffix}_pct selection_share{$suffix}_pct amplifier_share{$suffix}_pct
end

* input-referred density over frequency at 12 dB, then 6 dB, for the datasheet's plot
* each sweep ends on its integrated plot, so the spectrum is the one before
noise v(vop,von) vsp dec 10 1k 100meg
setplot previous
wrdata noise_x4.dat inoise_spectrum
alter vgain dc=0
noise v(vop,von) vsp dec 10 1k 100meg
setplot previous
wrdata noise.dat inoise_spectrum
quit
.endc

.end
