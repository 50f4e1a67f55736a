* cuediffdriver output swing and reference current with the outputs driven to clipping
.include spice/bias.spice
.include spice/stage1.spice
.include spice/stage2.spice
.include spice/cmfb2.spice
.include spice/core.spice
.include spice/fbnet.spice
.include spice/cuediffdriver.spice

* supplies and logic
vdda vdda 0 {vdd}
vreference vref_source 0 {vref}
rref vref_source vref 100
vlow logic_low 0 0
rpd logic_low pd 1k
rclamp logic_low clamp 1k
vgain gain_s 0 0
rgain gain_s gain 1k

* swept differential source at vicm, 50 ohm per side
vcommon common 0 {vicm}
vdiff diff 0 0
esourcep sourcep common diff 0 0.5
esourcen sourcen common diff 0 -0.5
rsourcep sourcep vip 50 noisy=0
rsourcen sourcen vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver

rloadp vop 0 100k
cloadp vop 0 1p
rloadn von 0 100k
cloadn von 0 1p

.control
set num_threads=1

* each half of the sweep starts from the operating point at zero
dc vdiff 0 1.5 25m
let vd_high = vecmax(v(vop) - v(von))
let iref_high = vecmax(abs(i(vreference)))
dc vdiff 0 -1.5 -25m
let vd_low = -vecmin(v(vop) - v(von))
let iref_low = vecmax(abs(i(vreference)))

let iref_max = (dc1.iref_high + iref_low + abs(dc1.iref_high - iref_low)) / 2
let vd_reached = (dc1.vd_high + vd_low - abs(dc1.vd_high - vd_low)) / 2
let iref_max_ua = iref_max * 1e6
* symmetric peak-to-peak swing: twice the smaller of the two peaks
let vd_swing_vpp = 2 * vd_reached
let vd_high_v = dc1.vd_high
let vd_low_v = vd_low
print iref_max_ua vd_swing_vpp vd_high_v vd_low_v
quit
.endc

.end
