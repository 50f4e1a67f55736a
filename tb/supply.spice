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

* woken at 0.5 us, active until 4 us, then power-down for 20 us, with the clock running throughout
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_s clk 100
vpd pd_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 4u 0 4.001u {vdd})
rpd pd_s pd 1k

* no signal
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp bias_ok cuediffdriver
xseq vdda_logic 0 clk pd bias_ok clamp ready wake_sequencer_sc
cready ready 0 20f

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

.control
set xtrtol=7
save vop von vdda i(vdda) i(vlogic) i(vref) ready
tran 2n 24u
let p_supply = -v(vdda) * i(vdda)
meas tran p_active avg p_supply from=3u to=4u
meas tran t_ready when v(ready)=0.9 rise=1
let p_mw = p_active * 1000
let t_ready_us = t_ready * 1e6
print p_mw t_ready_us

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
meas tran vop_pd20 find v(vop) at=24u
meas tran von_pd20 find v(von) at=24u
print iref_pd_ua vop_pd2 von_pd2 vop_pd20 von_pd20
quit
.endc

.end
