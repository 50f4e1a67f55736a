* wake-up measurement of the wakeup decks, after the circuit of tb/lib/wakeup.inc
* prints the settled output, the settling and READY times, the release kick and the wake-up figures

set xtrtol=7
save vop von vref pd clamp ready bias_ok xdut.vbn xdut.xcore.o1p xdut.xcore.xstage2_xp_gp
tran 1n 4u
let vd = v(vop) - v(von)
let vcm = (v(vop) + v(von)) / 2 - v(vref)

* settled values over the last 300 ns
meas tran vd_final avg vd from=3.7u to=4u
meas tran vcm_final avg vcm from=3.7u to=4u
let vd_settled_v = vd_final
let vocm_err_settled_mv = vcm_final * 1000
print vd_settled_v vocm_err_settled_mv

meas tran t_bias_ok when v(bias_ok)=0.9 rise=1 from=1u
meas tran t_clamp_off when v(clamp)=0.9 fall=1 from=1u
meas tran t_ready when v(ready)=0.9 rise=1 from=1u

* 0.1 percent bands, the CM one against 0.9 V
let settle_dm = vd
let settle_dm_final = vd_final
let settle_dm_band = 0.001 * abs(vd_final)
let settle_cm = vcm
let settle_cm_final = vcm_final
let settle_cm_band = 0.001 * 0.9
let settle_ready_time = t_ready
let settle_start = 1.0005u
.include tb/lib/settle.ctl
let t_dm = settle_dm_time
let t_cm = settle_cm_time
print t_dm t_cm

* release kick, each output outside the span from its held to its final value
meas tran vop_final avg v(vop) from=3.7u to=4u
meas tran von_final avg v(von) from=3.7u to=4u
meas tran vop_held find v(vop) at=$&t_clamp_off
meas tran von_held find v(von) at=$&t_clamp_off
let t_kick_end = t_clamp_off + 50n
meas tran vop_low min v(vop) from=$&t_clamp_off to=$&t_kick_end
meas tran vop_high max v(vop) from=$&t_clamp_off to=$&t_kick_end
meas tran von_low min v(von) from=$&t_clamp_off to=$&t_kick_end
meas tran von_high max v(von) from=$&t_clamp_off to=$&t_kick_end
let below_p = (vop_held + vop_final - abs(vop_held - vop_final)) / 2 - vop_low
let above_p = vop_high - (vop_held + vop_final + abs(vop_held - vop_final)) / 2
let below_n = (von_held + von_final - abs(von_held - von_final)) / 2 - von_low
let above_n = von_high - (von_held + von_final + abs(von_held - von_final)) / 2
let kick_p = (below_p + above_p + abs(below_p - above_p)) / 2
let kick_n = (below_n + above_n + abs(below_n - above_n)) / 2
let kick_worst = (kick_p + kick_n + abs(kick_p - kick_n)) / 2
let kick_mv = (kick_worst + abs(kick_worst)) / 2 * 1000
let kick_p_mv = kick_p * 1000
let kick_n_mv = kick_n * 1000
print kick_mv kick_p_mv kick_n_mv

let t_clamp_off_us = (t_clamp_off - 1.0005u) * 1e6
let t_bias_ok_us = (t_bias_ok - 1.0005u) * 1e6
print t_wake_us ready_margin_ns t_settle_us t_clamp_off_us t_bias_ok_us
