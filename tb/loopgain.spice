cuediffdriver loop gain of the differential, cm1 and cm2 loops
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
.csparam vdd_now = {vdd}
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

* common-mode probes
vprobe_cm1 cm1o cm1i dc 0 ac 0
iprobe_cm1 0 cm1o dc 0 ac 0
vprobe_cm2 cm2o cm2i dc 0 ac 0
iprobe_cm2 0 cm2o dc 0 ac 0

.control
set num_threads=1
save v(core_vop) v(core_von) v(cm1o) v(cm2o) i(vprobe_dmp) i(vprobe_dmn) i(vprobe_cm1) i(vprobe_cm2)
* 6 dB, then 12 dB with the gain input at the supply
foreach setting 0 1
  set suffix = ""
  if $setting = 1
    set suffix = _x4
    alter vgain dc=vdd_now
  end

  * differential loop, half a volt and half an ampere per side
  alter vprobe_dmp acmag=0.5
  alter vprobe_dmn acmag=0.5
  ac dec 40 10 10g
  set voltage_run = $curplot
  alter vprobe_dmp acmag=0
  alter vprobe_dmn acmag=0
  alter iprobe_dmp acmag=0.5
  alter iprobe_dmn acmag=0.5
  ac dec 40 10 10g
  alter iprobe_dmp acmag=0
  alter iprobe_dmn acmag=0

  let tian_vv = {$voltage_run}.v(core_vop) - {$voltage_run}.v(core_von)
  let tian_iv = {$voltage_run}.i(vprobe_dmp) - {$voltage_run}.i(vprobe_dmn)
  let tian_vi = v(core_vop) - v(core_von)
  let tian_ii = i(vprobe_dmp) - i(vprobe_dmn)
.include tb/lib/tian.ctl
  wrdata loopgain_dm{$suffix}.dat tian_db tian_deg
  let dm_dc{$suffix}_db = tian_dc_db
  let dm_pm{$suffix}_deg = tian_pm_deg
  let dm_ugf{$suffix}_mhz = tian_ugf/1e6
  print dm_dc{$suffix}_db
  print dm_pm{$suffix}_deg
  print dm_ugf{$suffix}_mhz

  * first-stage common-mode loop
  alter vprobe_cm1 acmag=1
  ac dec 40 10 10g
  set voltage_run = $curplot
  alter vprobe_cm1 acmag=0
  alter iprobe_cm1 acmag=1
  ac dec 40 10 10g
  alter iprobe_cm1 acmag=0

  let tian_vv = {$voltage_run}.v(cm1o)
  let tian_iv = {$voltage_run}.i(vprobe_cm1)
  let tian_vi = v(cm1o)
  let tian_ii = i(vprobe_cm1)
.include tb/lib/tian.ctl
  wrdata loopgain_cm1{$suffix}.dat tian_db tian_deg
  let cm1_dc{$suffix}_db = tian_dc_db
  let cm1_pm{$suffix}_deg = tian_pm_deg
  let cm1_ugf{$suffix}_mhz = tian_ugf/1e6
  print cm1_dc{$suffix}_db
  print cm1_pm{$suffix}_deg
  print cm1_ugf{$suffix}_mhz

  * output common-mode loop
  alter vprobe_cm2 acmag=1
  ac dec 40 10 10g
  set voltage_run = $curplot
  alter vprobe_cm2 acmag=0
  alter iprobe_cm2 acmag=1
  ac dec 40 10 10g
  alter iprobe_cm2 acmag=0

  let tian_vv = {$voltage_run}.v(cm2o)
  let tian_iv = {$voltage_run}.i(vprobe_cm2)
  let tian_vi = v(cm2o)
  let tian_ii = i(vprobe_cm2)
.include tb/lib/tian.ctl
  wrdata loopgain_cm2{$suffix}.dat tian_db tian_deg
  let cm2_dc{$suffix}_db = tian_dc_db
  let cm2_pm{$suffix}_deg = tian_pm_deg
  let cm2_ugf{$suffix}_mhz = tian_ugf/1e6
  print cm2_dc{$suffix}_db
  print cm2_pm{$suffix}_deg
  print cm2_ugf{$suffix}_mhz
end

quit
.endc
.end
