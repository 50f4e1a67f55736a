Tian probe used twice in one plot, the second loop staying below unity gain
.param gain_dc=1000 pole1=1k pole2=707k
.param rsrc=1k rload=2k rint=1meg gm1=1m twopi=6.283185307179586

gamp n1 0 fb 0 {gm1}
rint n1 0 {rint}
cint n1 0 {1/(twopi*rint*pole1)}
ebuf n2 0 n1 0 {gain_dc*(rsrc + rload)/(rload*gm1*rint)}
rsrc n2 out {rsrc}

vprb out fb dc 0 ac 0
iprb 0 out dc 0 ac 0

rload fb 0 {rload}
cload fb 0 {(rsrc + rload)/(twopi*pole2*rsrc*rload)}

.control
set num_threads=1

* loop gain of 1000
alter vprb acmag=1
ac dec 40 10 10g
set voltage_run = $curplot
alter vprb acmag=0
alter iprb acmag=1
ac dec 40 10 10g
alter iprb acmag=0
set first_plot = $curplot

let tian_vv = {$voltage_run}.v(out)
let tian_iv = {$voltage_run}.i(vprb)
let tian_vi = v(out)
let tian_ii = i(vprb)
.include tb/lib/tian.ctl

let high_dc_db = tian_dc_db
let high_pm_deg = tian_pm_deg
print high_dc_db
print high_pm_deg

* loop gain of one half
alter ebuf gain=0.00075
alter vprb acmag=1
ac dec 40 10 10g
set voltage_run = $curplot
alter vprb acmag=0
alter iprb acmag=1
ac dec 40 10 10g
set current_run = $curplot

* back in the first plot, where the previous outputs still stand
setplot $first_plot
let tian_vv = {$voltage_run}.v(out)
let tian_iv = {$voltage_run}.i(vprb)
let tian_vi = {$current_run}.v(out)
let tian_ii = {$current_run}.i(vprb)
.include tb/lib/tian.ctl

let low_dc_db = tian_dc_db
let low_pm_deg = tian_pm_deg
print low_dc_db
print low_pm_deg
quit
.endc
.end
