* cuediffdriver active power and power-down current with the sequencer

.include spice/bias.spice
.include spice/fbnet.spice
.include spice/core.spice
.include spice/cuediffdriver.spice
.include build/seq/wake_sequencer_sc.spice

vdda vdda 0 {vdd}
vlogic vdda vdda_logic 0
vref vref_s 0 {vref}
rref vref_s vref 100

* woken at 0.5 us, active until 4 us, then power-down for 4 us, with the clock running throughout;
* the routed logic at transistor level costs about 45 s a microsecond of power-down, so the
* tail is no longer than the current window and one reading after it
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_s clk 100
vpd pd_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 4u 0 4.001u {vdd})
rpd pd_s pd 1k

* no signal
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver
xseq vdda_logic 0 clk pd bias_ok 0 clamp ready gain wake_sequencer_sc
cready ready 0 20f

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

.control
* gear, because trapezoidal ringing on the clock nets let the routed flops pass data
* while the clock was high
* reltol 1e-4, because at the default the time step spanned a whole clock edge, about
* 330 ps, and a flop's master latch could settle in the wrong state (a lost count)
option method=gear
option reltol=1e-4
save vop von vdda i(vdda) i(vlogic) i(vref) ready clamp bias_ok
tran 2n 8u
let p_supply = -v(vdda) * i(vdda)
meas tran p_active avg p_supply from=3u to=4u
meas tran t_ready when v(ready)=0.9 rise=1
let p_mw = p_active * 1000
let t_ready_us = t_ready * 1e6
print p_mw t_ready_us

* clock periods from bias_ok to the clamp release and to READY, which show that the
* routed logic counts as its RTL does
meas tran t_bias when v(bias_ok)=0.9 rise=1
meas tran t_release when v(clamp)=0.9 fall=1
let clamp_cycles = (t_release - t_bias) / 20n
let ready_cycles = (t_ready - t_bias) / 20n
print clamp_cycles ready_cycles

* both edges are clocked by the same counter, so the asynchronous bias_ok drops out
* and one lost count moves the figure by a whole period
let hold_to_ready_cycles = (t_ready - t_release) / 20n
print hold_to_ready_cycles

* 2 us after pd rises
meas tran i_pd avg i(vdda) from=6u to=7u
let ipd_ua = -i_pd * 1e6
meas tran i_logic_pd avg i(vlogic) from=6u to=7u
let ipd_logic_ua = i_logic_pd * 1e6
print ipd_ua ipd_logic_ua
meas tran i_vref_pd avg i(vref) from=6u to=7u
let iref_pd_ua = -i_vref_pd * 1e6
meas tran vop_pd2 find v(vop) at=6u
meas tran von_pd2 find v(von) at=6u
meas tran vop_pd4 find v(vop) at=7.99u
meas tran von_pd4 find v(von) at=7.99u
print iref_pd_ua vop_pd2 von_pd2 vop_pd4 von_pd4
quit
.endc

.end
