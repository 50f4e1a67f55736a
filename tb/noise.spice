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

* the 50 ohm source resistance is excluded from the figure, so it is noiseless
vsp sp 0 dc {vicm} ac 1
vsn sn 0 dc {vicm}
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp bias_ok cuediffdriver

rlp vop 0 100k noisy=0
rln von 0 100k noisy=0
clp vop 0 1p
cln von 0 1p

.control
noise v(vop,von) vsp lin 1 1e6 1e6 1
setplot noise1
let en_nv = inoise_spectrum * 1e9
print en_nv

* shares of the output noise power at 1 MHz
let resistor_sq = 0
foreach unit xrip_a xrip_b xrip_s1 xrip_s2 xrip_s3 xrip_s4 xrip_s5 xrip_s6 xrip_s7 xrip_s8 xrip_s9 xrfp_1 xrfp_2 xrfp_3 xrfp_4 xrin_a xrin_b xrin_s1 xrin_s2 xrin_s3 xrin_s4 xrin_s5 xrin_s6 xrin_s7 xrin_s8 xrin_s9 xrfn_1 xrfn_2 xrfn_3 xrfn_4
let resistor_sq = resistor_sq + onoise_r.xdut.xfbnet.{$unit}.rbody^2 + onoise_r.xdut.xfbnet.{$unit}.rhead^2
end
let resistor_share_pct = resistor_sq / onoise_spectrum^2 * 100
let amplifier_share_pct = 100 - resistor_share_pct
print resistor_share_pct amplifier_share_pct

* input-referred density over frequency, for the datasheet's plot
* the point run above makes no integrated plot, so this spectrum is noise2
noise v(vop,von) vsp dec 10 1k 100meg
setplot noise2
wrdata noise.dat inoise_spectrum
quit
.endc

.end
