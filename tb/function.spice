* cuediffdriver whole circuit woken by the sequencer amplifies a 1 MHz sine

.include spice/bias.spice
.include spice/fbnet.spice
.include spice/core.spice
.include spice/cuediffdriver.spice
.include tb/lib/sequencer.inc

vdda vdda 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 100

* 50 MHz bench clock, pd falls at 0.5 us
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_s clk 100
vpd pd_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pd_s pd 1k

* gain select held low, 6 dB
vgsel gsel_s 0 0
rgsel gsel_s gsel 1k

* 1 MHz, 0.75 Vpp differential at the source for 1.5 Vpp at the output
vsp sp 0 sin({vicm} 0.1875 1meg)
vsn sn 0 sin({vicm} -0.1875 1meg)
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
save vop von sp sn pd ready clamp bias_ok xdut.xcore.o1p
tran 1n 5u
linearize v(vop) v(von) v(sp) v(sn) v(pd) v(ready) v(clamp) v(bias_ok) v(xdut.xcore.o1p)
wrdata function.dat v(vop) v(von) v(pd) v(clamp) v(ready) v(bias_ok) v(xdut.xcore.o1p)

* two whole periods from 3 us, after READY, which rises near 1.9 us
let window = length(time) - 1
let thd_time = time[window-2000,window]
let ready_v = vecmin(v(ready)[window-2000,window])
print ready_v
let thd_f0 = 1e6
let thd_sig = v(sp)[window-2000,window] - v(sn)[window-2000,window]
.include tb/lib/thd.ctl
let source_v = thd_fund
let thd_sig = v(vop)[window-2000,window] - v(von)[window-2000,window]
.include tb/lib/thd.ctl
let output_v = thd_fund
let output_vpp = 2 * output_v
let function_thd_dbc = thd_dbc
print output_vpp function_thd_dbc
* no gain figure unless READY was high over the whole window
if ready_v > 0.9
  let gain_db = 20 * log10(output_v / source_v)
  print gain_db
else
  echo error: READY was low in the measured window
end
quit
.endc

.end
