* full-scale wake-up measurement of the wakefull decks, after the circuit of tb/lib/wakefull.inc
* source_level: source offset per side, whose double is the differential input
* prints the gain that the ramp reached, the gain at the end of the wake-up, and the wake-up
* figures against the level that the ramp reached

set xtrtol=7
save vop von ready
tran 5n 3.4u
let vd = v(vop) - v(von)
let vcm = (v(vop) + v(von)) / 2

* level reached by the ramp over the last 100 ns before pd rises, 0.6 us after the ramp,
* because a sample whose CM2 correction nears an end of its range settles its output CM
* with a time constant near 100 ns; and the level at the end
meas tran vd_ramp avg vd from=0.9u to=1u
meas tran vcm_ramp avg vcm from=0.9u to=1u
meas tran vd_wake avg vd from=3.3u to=3.4u
let source_diff = 2 * abs(source_level)
let gain_ramp_db = 20 * log10(abs(vd_ramp) / source_diff)
let gain_wake_db = 20 * log10(abs(vd_wake) / source_diff)
print gain_ramp_db gain_wake_db

* 0.1 percent bands around the levels that the ramp reached, the CM one of 0.9 V
meas tran t_ready when v(ready)=0.9 rise=1 from=1.2u
let settle_dm = vd
let settle_dm_final = vd_ramp
let settle_dm_band = 0.001 * abs(vd_ramp)
let settle_cm = vcm
let settle_cm_final = vcm_ramp
let settle_cm_band = 0.001 * 0.9
let settle_ready_time = t_ready
let settle_start = 1.2005u
.include tb/lib/settle.ctl
print t_wake_us ready_margin_ns t_settle_us
