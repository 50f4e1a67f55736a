Full-scale wake-up, vip above vin, differential output entering its band last, READY after
.param level=0.1875 ramp=0.75 dm_peak=0.77 dm_final=0.75 dm_top=1.6u dm_end=2.4u
.param cm_peak=0.95 cm_top=1.4u cm_end=1.9u ready=2.8u start=1.2005u
.csparam source_level = {level}

* The ramp reaches its level at 0.3 us and holds. In power-down both outputs sit at 0.9 V,
* and after the release each output rings once through its band before it enters it for good.
vdm dm 0 pwl(0 0 0.3u {ramp} 1u {ramp} 1.001u 0 1.2u 0 {dm_top} {dm_peak} {dm_end} {dm_final})
vcm cm 0 pwl(0 0.9 1.2u 0.9 {cm_top} {cm_peak} {cm_end} 0.9)
bop vop 0 v=v(cm)+v(dm)/2
bon von 0 v=v(cm)-v(dm)/2
vready ready 0 pwl(0 0 {ready-1e-9} 0 {ready+1e-9} 1.8)
rdm dm 0 1k
rcm cm 0 1k
rready ready 0 1k

.control
set num_threads=1
.include tb/lib/wakefull.ctl
quit
.endc
.end
