cuediffdriver harmonic distortion at 1 MHz, 1.5 and 2.4 Vpp differential output
.include spice/bias.spice
.include spice/core.spice
.include spice/fbnet.spice
.include spice/cuediffdriver.spice

* supplies and logic
vdda vdda 0 {vdd}
vssa vssa 0 0
vreference vref_source 0 {vref}
rref vref_source vref 100
vlow logic_low 0 0
rpd logic_low pd 1k
rclamp logic_low clamp 1k
vgain gain_s 0 0
rgain gain_s gain 1k

* 0.75 Vpp differential source (0.1875 V amplitude per side), 50 ohm per side
.param amplitude = 0.1875
vsourcep sourcep 0 sin({vicm} {amplitude} 1meg 0 0 0)
vsourcen sourcen 0 sin({vicm} {amplitude} 1meg 0 0 180)
rsourcep sourcep vip 50 noisy=0
rsourcen sourcen vin 50 noisy=0

xdut vdda vssa vip vin vop von vref pd clamp gain bias_ok cuediffdriver

rloadp vop 0 100k
cloadp vop 0 1p
rloadn von 0 100k
cloadn von 0 1p

.control
set num_threads=1
save v(vop) v(von)

* 2 us to settle, then four periods on a 1 ns grid
tran 1n 6u 2u 1n
linearize v(vop) v(von)
let thd_sig = v(vop) - v(von)
let thd_time = time
let thd_f0 = 1e6
.include tb/lib/thd.ctl
let thd_fund_v = thd_fund
print thd_dbc
print thd_fund_v

* 2.4 Vpp at the output, above full scale
alterparam amplitude = 0.3
reset
tran 1n 6u 2u 1n
linearize v(vop) v(von)
let thd_sig = v(vop) - v(von)
let thd_time = time
let thd_f0 = 1e6
.include tb/lib/thd.ctl
let thd_2v4_dbc = thd_dbc
let thd_2v4_fund_v = thd_fund
print thd_2v4_dbc
print thd_2v4_fund_v

quit
.endc
.end
