* cuediffdriver full-scale wake-up from power-down, vin above vip

* 6 dB, 0.375 V differential at the source, reached by a ramp before power-down
.param source_half=-0.1875
.csparam source_level = {source_half}
.include spice/bias.spice
.include spice/fbnet.spice
.include spice/core.spice
.include spice/cuediffdriver.spice
.include tb/lib/sequencer.inc
.include tb/lib/wakefull.inc

.control
.include tb/lib/wakefull.ctl
quit
.endc

.end
