* cuediffdriver wake-up from power-down with the sequencer

* 6 dB, 0.375 V differential at the source
.param gsel_level=0 source_half=0.1875
.include spice/bias.spice
.include spice/fbnet.spice
.include spice/core.spice
.include spice/cuediffdriver.spice
.include tb/lib/sequencer.inc
.include tb/lib/wakeup.inc

.control
.include tb/lib/wakeup.ctl
wrdata wakeup.dat v(vop) v(von) v(pd) v(clamp) v(ready) v(bias_ok) v(xdut.vbn) v(xdut.xcore.o1p) v(xdut.xcore.xstage2_xp_gp)
quit
.endc

.end
