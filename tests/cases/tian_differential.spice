Tian probe on a differential two-pole loop, both halves driven in antiphase
.param gain_dc=1000 pole1=1k pole2=1.7meg
.param rsrc=1k rload=4k rdiff=4k rint=1meg gm1=1m twopi=6.283185307179586
.param rhalf={rload*rdiff/(2*rload + rdiff)}

gampp n1p 0 fbp fbn {gm1/2}
gampn n1n 0 fbn fbp {gm1/2}
rintp n1p 0 {rint}
rintn n1n 0 {rint}
cintp n1p 0 {1/(twopi*rint*pole1)}
cintn n1n 0 {1/(twopi*rint*pole1)}
ebufp n2p 0 n1p 0 {gain_dc*(rsrc + rhalf)/(rhalf*gm1*rint)}
ebufn n2n 0 n1n 0 {gain_dc*(rsrc + rhalf)/(rhalf*gm1*rint)}
rsrcp n2p outp {rsrc}
rsrcn n2n outn {rsrc}

vprbp outp fbp dc 0 ac 0
vprbn outn fbn dc 0 ac 0 180
iprbp 0 outp dc 0 ac 0
iprbn 0 outn dc 0 ac 0 180

rloadp fbp 0 {rload}
rloadn fbn 0 {rload}
rdiff fbp fbn {rdiff}
cloadp fbp 0 {(rsrc + rhalf)/(twopi*pole2*rsrc*rhalf)}
cloadn fbn 0 {(rsrc + rhalf)/(twopi*pole2*rsrc*rhalf)}

.control
set num_threads=1

* half a volt and half an ampere per side, so the differential excitation is one
alter vprbp acmag=0.5
alter vprbn acmag=0.5
ac dec 40 10 10g
set voltage_run = $curplot
alter vprbp acmag=0
alter vprbn acmag=0
alter iprbp acmag=0.5
alter iprbn acmag=0.5
ac dec 40 10 10g

let tian_vv = {$voltage_run}.v(outp) - {$voltage_run}.v(outn)
let tian_iv = {$voltage_run}.i(vprbp) - {$voltage_run}.i(vprbn)
let tian_vi = v(outp) - v(outn)
let tian_ii = i(vprbp) - i(vprbn)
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
