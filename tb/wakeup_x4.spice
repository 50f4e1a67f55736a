* cuediffdriver wake-up from power-down with the sequencer at 12 dB

* gsel high before the release, 0.1875 V differential at the source, so that the output
* reaches 0.75 V differential as at 6 dB
.param gsel_level={vdd} source_half=0.09375
.include spice/bias.spice
.include spice/fbnet.spice
.include spice/core.spice
.include spice/cuediffdriver.spice
.include tb/lib/sequencer.inc
.include tb/lib/wakeup.inc

.control
.include tb/lib/wakeup.ctl
let t_wake_x4_us = t_wake_us
let ready_margin_x4_ns = ready_margin_ns
let vd_settled_x4_v = vd_settled_v
print t_wake_x4_us ready_margin_x4_ns vd_settled_x4_v
wrdata wakeup_x4.dat v(vop) v(von) v(pd) v(clamp) v(ready) v(bias_ok) v(xdut.vbn) v(xdut.xcore.o1p) v(xdut.xcore.xstage2_xp_gp)
quit
.endc

.end
