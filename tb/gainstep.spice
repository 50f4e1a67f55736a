* cuediffdriver gain change while running, sequencer and READY

.include spice/bias.spice
.include spice/fbnet.spice
.include spice/core.spice
.include spice/cuediffdriver.spice
.include tb/lib/sequencer.inc

vdda vdda 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 100

* 50 MHz bench clock and pd, falling at 1 us
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_s clk 100
vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd_s pd 1k

* gsel up at 3 us and down at 4 us, off the clock edges
vgsel gsel_s 0 pwl(0 0 3.003u 0 3.004u {vdd} 4.003u {vdd} 4.004u 0)
rgsel gsel_s gsel 1k

* source holds 0.1875 V differential
vsp sp 0 {vicm+0.09375}
vsn sn 0 {vicm-0.09375}
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver
xseq clk pd bias_ok gsel clamp ready gain wake_cosim
cready ready 0 20f

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

.control
set xtrtol=7
save vop von gain ready
tran 1n 5u
let vd = v(vop) - v(von)

let gainstep_sig = vd
let gainstep_select = v(gain)
let gainstep_ready = v(ready)
let gainstep_first_start = 3u
let gainstep_first_end = 4u
let gainstep_second_start = 4u
let gainstep_second_end = 5u
let gainstep_tail = 200n
let gainstep_accuracy = 1e-3
.include tb/lib/gainstep.ctl
print t_gain_first_ns t_gain_second_ns ready_after_first_ns ready_after_second_ns
print t_gain_settle_ns ready_after_gain_ns
wrdata gainstep.dat vd v(gain) v(ready)
quit
.endc

.end
