Tian probe on a two-pole loop, current injected on the loaded side
.param gain_dc=1000 pole1=1k pole2=3.6meg
.param rsrc=1k rload=2k rint=1meg gm1=1m twopi=6.283185307179586

gamp n1 0 fb 0 {gm1}
rint n1 0 {rint}
cint n1 0 {1/(twopi*rint*pole1)}
ebuf n2 0 n1 0 {gain_dc*(rsrc + rload)/(rload*gm1*rint)}
rsrc n2 out {rsrc}

vprb fb out dc 0 ac 0
iprb 0 fb dc 0 ac 0

rload fb 0 {rload}
cload fb 0 {(rsrc + rload)/(twopi*pole2*rsrc*rload)}

.control
set num_threads=1

alter vprb acmag=1
ac dec 40 10 10g
set voltage_run = $curplot
alter vprb acmag=0
alter iprb acmag=1
ac dec 40 10 10g

let tian_vv = {$voltage_run}.v(fb)
let tian_iv = {$voltage_run}.i(vprb)
let tian_vi = v(fb)
let tian_ii = i(vprb)
.include tb/lib/tian.ctl

let loop_dc_db = tian_dc_db
let loop_ugf_hz = tian_ugf
let loop_pm_deg = tian_pm_deg
print loop_dc_db
print loop_ugf_hz
print loop_pm_deg
quit
.endc
.end
