* cuediffdriver output CM loop range at rest and at 0.75 V DC differential output, at both gains

.include spice/bias.spice
.include spice/core.spice
.include spice/fbnet.spice

vdda vdda 0 {vdd}
vreference vref_source 0 {vref}
rref vref_source vref 100
vlow logic_low 0 0
rpd logic_low pd 1k
rclamp logic_low clamp 1k
.csparam vdd_now = {vdd}
.csparam mismatch_run = {MC_MM_SWITCH}
vgain gain_s 0 0
rgain gain_s gain 1k

* source at the input common mode, with a differential step in series on each side
vsp sp 0 {vicm}
vsn sn 0 {vicm}
vdiffp sp spd dc 0
vdiffn sn snd dc 0
rsp spd vip 50 noisy=0
rsn snd vin 50 noisy=0

xbias vdda 0 pd bias_ok vbn vbp vcm1 bias
xcore vdda 0 pd clamp gain inp inn vop von vbn vbp vcm1 vref cm1 cm1 cm2o cm2i core
xfbnet vdda 0 gain vip vin inp inn vop von fbnet

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

* The loop is closed through rbreak until the drive is forced. The holds keep each
* output where the closed loop left it, so their currents are the change of the
* correction current per side, and stage 1 sees the same feedback throughout.
rbreak cm2o cm2i 1m
vdrive drive 0 dc 0
rdrive drive cm2i 1e12
vholdp holdp 0 dc 0
rholdp holdp vop 1e12
vholdn holdn 0 dc 0
rholdn holdn von 1e12

.control
save vop von cm2o cm2i i(vholdp) i(vholdn)

* vectors made before the first analysis live in the constants plot, which every
* later plot sees, so results are kept there by element
let levels = vector(3)
let first = vector(6)
let second = vector(6)
let keep = vector(7)

* 6 dB, then 12 dB with the gain input at the supply and half the source levels. A mismatch
* sample is judged at rest, where the two settings leave the correction within 0.02 uA of each
* other (tt), so it runs 6 dB only.
set settings = ( 0 1 )
if mismatch_run > 0
  set settings = ( 0 )
end
foreach setting $settings
  set suffix = ""
  let levels[1] = 0.1875
  let levels[2] = -0.1875
  if $setting = 1
    set suffix = _x4
    alter vgain dc=vdd_now
    let levels[1] = 0.09375
    let levels[2] = -0.09375
  end

  foreach level 0 1 2
    let half = levels[$level]
    alter vdiffp dc = $&half
    let half = -1 * levels[$level]
    alter vdiffn dc = $&half
    alter rbreak = 1m
    alter rdrive = 1e12
    alter rholdp = 1e12
    alter rholdn = 1e12
    op
    let keep[0] = v(vop)
    let keep[1] = v(von)
    let keep[2] = v(cm2i)
    let vd_op = v(vop) - v(von)
    let cm2i_op = v(cm2i)
    print vd_op cm2i_op

    * outputs held, drive forced to the closed-loop level
    let held = keep[0]
    alter vholdp dc = $&held
    let held = keep[1]
    alter vholdn dc = $&held
    alter rholdp = 1m
    alter rholdn = 1m
    let held = keep[2]
    alter vdrive dc = $&held
    alter rbreak = 1e12
    alter rdrive = 1m
    op
    let keep[3] = i(vholdp)
    let keep[4] = i(vholdn)

    * ends of the error amplifier's swing, with the output CM moved 0.2 V each way
    let held = keep[0] + 0.2
    alter vholdp dc = $&held
    let held = keep[1] + 0.2
    alter vholdn dc = $&held
    op
    let keep[5] = v(cm2o)
    let held = keep[0] - 0.2
    alter vholdp dc = $&held
    let held = keep[1] - 0.2
    alter vholdn dc = $&held
    op
    let keep[6] = v(cm2o)
    let held = keep[0]
    alter vholdp dc = $&held
    let held = keep[1]
    alter vholdn dc = $&held
    let swing_up = keep[5]
    let swing_down = keep[6]
    print swing_up swing_down

    * correction change per side with the drive at each end; a current into the hold
    * source is correction that CM2 adds to the output
    let held = keep[5]
    alter vdrive dc = $&held
    op
    let first[2*$level] = i(vholdp) - keep[3]
    let first[2*$level+1] = i(vholdn) - keep[4]
    let held = keep[6]
    alter vdrive dc = $&held
    op
    let second[2*$level] = i(vholdp) - keep[3]
    let second[2*$level+1] = i(vholdn) - keep[4]
  end

  let range_first = first * 1e6
  let range_second = second * 1e6
.include tb/lib/range.ctl

  * correction from the middle of the range, margins and span, per side and level
  let corr = (range_low - range_high) / 2
  let corr_rest_p{$suffix}_ua = corr[0]
  let corr_rest_n{$suffix}_ua = corr[1]
  let corr_pos_p{$suffix}_ua = corr[2]
  let corr_pos_n{$suffix}_ua = corr[3]
  let corr_neg_p{$suffix}_ua = corr[4]
  let corr_neg_n{$suffix}_ua = corr[5]
  let low_rest_p{$suffix}_ua = range_low[0]
  let low_rest_n{$suffix}_ua = range_low[1]
  let low_pos_p{$suffix}_ua = range_low[2]
  let low_pos_n{$suffix}_ua = range_low[3]
  let low_neg_p{$suffix}_ua = range_low[4]
  let low_neg_n{$suffix}_ua = range_low[5]
  let high_rest_p{$suffix}_ua = range_high[0]
  let high_rest_n{$suffix}_ua = range_high[1]
  let high_pos_p{$suffix}_ua = range_high[2]
  let high_pos_n{$suffix}_ua = range_high[3]
  let high_neg_p{$suffix}_ua = range_high[4]
  let high_neg_n{$suffix}_ua = range_high[5]
  print corr_rest_p{$suffix}_ua corr_rest_n{$suffix}_ua corr_pos_p{$suffix}_ua corr_pos_n{$suffix}_ua corr_neg_p{$suffix}_ua corr_neg_n{$suffix}_ua
  print low_rest_p{$suffix}_ua low_rest_n{$suffix}_ua low_pos_p{$suffix}_ua low_pos_n{$suffix}_ua low_neg_p{$suffix}_ua low_neg_n{$suffix}_ua
  print high_rest_p{$suffix}_ua high_rest_n{$suffix}_ua high_pos_p{$suffix}_ua high_pos_n{$suffix}_ua high_neg_p{$suffix}_ua high_neg_n{$suffix}_ua
  let margin_rest{$suffix}_pct = vecmin(range_pct[0,1])
  let margin{$suffix}_pct = range_pct_min
  print margin_rest{$suffix}_pct margin{$suffix}_pct
end
quit
.endc

.end
