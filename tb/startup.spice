bias start-up from zero and after a power-down cycle

.include spice/bias.spice

* supplies
vdd vdda 0 pwl(0 0 1u {vdd})
vss vssa 0 0

* power-down pulse from 6 us to 8 us
vpd pdsource 0 pwl(0 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0)
rpd pdsource pd 1k

xbias vdda vssa pd bias_ok vbn vbp vcm1 bias

* core loads
xloadbn vdda vbn vssa vssa sky130_fd_pr__nfet_01v8 w=120 l=1 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xloadbp vssa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=1 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
xloadcm vssa vcm1 vssa vssa sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xloadcd vdda vcm1 vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* reference copy, 20 uA nominal
vsense copydrain 0 0.9
xcopy copydrain vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.tran 1n 12u 0 2n uic

.control
set num_threads=1
save i(vsense) i(vdd) v(vdda) v(bias_ok) v(vbn) v(vbp) v(vcm1)
run

meas tran isense_first find i(vsense) at=5u
meas tran isense_cycle find i(vsense) at=12u
meas tran isupply_pd avg i(vdd) from=7u to=8u
meas tran vsupply find v(vdda) at=5u
meas tran vbn_end find v(vbn) at=12u
meas tran vbp_end find v(vbp) at=12u
meas tran vcm1_end find v(vcm1) at=12u

let iref_ua = -isense_first*1e6
print iref_ua
let iref_ua = -isense_cycle*1e6
print iref_ua
let ipd_ua = -isupply_pd*1e6
print ipd_ua

* a failed meas keeps the old value, so preset it and test it
* pd falls at 8.0005 us, the middle of its source edge
let okhalf = vsupply/2
let tok = 0
meas tran tok when v(bias_ok)=$&okhalf rise=1 td=8u
if tok > 8u
  let t_biasok_ns = (tok - 8.0005u)*1e9
  print t_biasok_ns
else
  echo "bias_ok did not rise after the power-down cycle"
end

let vbn_v = vbn_end
let vbp_v = vbp_end
let vcm1_v = vcm1_end
print vbn_v vbp_v vcm1_v

quit
.endc

.end
