cuediffdriver differential loop at rest, one mismatch sample
.include spice/bias.spice
.include spice/core.spice
.include spice/fbnet.spice

* supplies and logic
vdda vdda 0 {vdd}
vssa vssa 0 0
vreference vref_source 0 {vref}
rref vref_source vref 100
vlow logic_low 0 0
rpd logic_low pd 1k
rclamp logic_low clamp 1k
vgain gain_s 0 0
rgain gain_s gain 1k

* source held at the input common mode
vicm source 0 {vicm}
rsourcep source vip 50 noisy=0
rsourcen source vin 50 noisy=0

xbias vdda vssa pd bias_ok vbn vbp vcm1 bias
xcore vdda vssa pd clamp gain inp inn core_vop core_von vbn vbp vcm1 vref cm1o cm1i cm2o cm2i core
xfbnet vdda vssa gain vip vin inp inn fb_vop fb_von fbnet

* loads on the core side of the probe
rloadp core_vop 0 100k
cloadp core_vop 0 1p
rloadn core_von 0 100k
cloadn core_von 0 1p

* differential probe, the negative half driven in antiphase
vprobe_dmp core_vop fb_vop dc 0 ac 0
vprobe_dmn core_von fb_von dc 0 ac 0 180
iprobe_dmp 0 core_vop dc 0 ac 0
iprobe_dmn 0 core_von dc 0 ac 0 180

* both CM loops closed
vtie_cm1 cm1o cm1i 0
vtie_cm2 cm2o cm2i 0

.control
set num_threads=1
* the stage-1 output CM against vcm1 and the supply current, which set the stage-2 quiescent current
op
let rest_o1cm_mv = ((v(xcore.o1p) + v(xcore.o1n))/2 - v(vcm1)) * 1000
let rest_idd_ua = -i(vdda) * 1e6
print rest_o1cm_mv rest_idd_ua
save v(core_vop) v(core_von) i(vprobe_dmp) i(vprobe_dmn)
* 6 dB, no signal; the margin is read where the stage-2 quiescent current is what
* mismatch leaves it, which a DC input at full scale would hide
alter vprobe_dmp acmag=0.5
alter vprobe_dmn acmag=0.5
ac dec 20 100 10g
set voltage_run = $curplot
alter vprobe_dmp acmag=0
alter vprobe_dmn acmag=0
alter iprobe_dmp acmag=0.5
alter iprobe_dmn acmag=0.5
ac dec 20 100 10g

let tian_vv = {$voltage_run}.v(core_vop) - {$voltage_run}.v(core_von)
let tian_iv = {$voltage_run}.i(vprobe_dmp) - {$voltage_run}.i(vprobe_dmn)
let tian_vi = v(core_vop) - v(core_von)
let tian_ii = i(vprobe_dmp) - i(vprobe_dmn)
.include tb/lib/tian.ctl
let rest_dc_db = tian_dc_db
let rest_pm_deg = tian_pm_deg
let rest_ugf_mhz = tian_ugf/1e6
print rest_dc_db rest_pm_deg rest_ugf_mhz
quit
.endc
.end
