* cuediffdriver output clamp 1 us after a power-down entry from running

.include spice/bias.spice
.include spice/stage1.spice
.include spice/stage2.spice
.include spice/cmfb2.spice
.include spice/fbnet.spice
.include spice/core.spice
.include spice/cuediffdriver.spice
.include tb/lib/sequencer.inc

vdda vdda 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 100

* 50 MHz bench clock, pd falls at 0.5 us and rises again at 3.5 us
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_s clk 100
vpd pd_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 3.5u 0 3.501u {vdd})
rpd pd_s pd 1k

* gain select held low, 6 dB
vgsel gsel_s 0 0
rgsel gsel_s gsel 1k

* source holds 0.375 V differential
vsp sp 0 {vicm+0.1875}
vsn sn 0 {vicm-0.1875}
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
save vop von vref pd clamp ready xdut.xcore.xstage2_xp_cwell xdut.xcore.xstage2_xn_cwell
tran 1n 4.5u

* running and settled just before pd rises
meas tran vop_run find v(vop) at=3.49u
meas tran von_run find v(von) at=3.49u
meas tran ready_run find v(ready) at=3.49u
let vd_run_v = vop_run - von_run
print vd_run_v ready_run

* held 1 us after pd rises
meas tran vop_held find v(vop) at=4.5u
meas tran von_held find v(von) at=4.5u
meas tran vref_held find v(vref) at=4.5u
meas tran well_p_held find v(xdut.xcore.xstage2_xp_cwell) at=4.5u
meas tran well_n_held find v(xdut.xcore.xstage2_xn_cwell) at=4.5u
let err_p_mv = (vop_held - vref_held) * 1000
let err_n_mv = (von_held - vref_held) * 1000
let well_err_p_mv = (well_p_held - vref_held) * 1000
let well_err_n_mv = (well_n_held - vref_held) * 1000
print err_p_mv err_n_mv well_err_p_mv well_err_n_mv
quit
.endc

.end
