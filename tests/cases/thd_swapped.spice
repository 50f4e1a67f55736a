THD of a sine with a second harmonic at -50 dBc and a third at -60 dBc
.param offset=0.1 fund=1 second=3.1622777e-3 third=1e-3 freq=1meg

bsig sig 0 v = offset + fund*sin(2*pi*freq*time) + second*cos(4*pi*freq*time) + third*sin(6*pi*freq*time + 1)
rsig sig 0 1k

.control
set num_threads=1
tran 1n 6u 2u 1n
linearize v(sig)
let thd_sig = v(sig)
let thd_time = time
let thd_f0 = 1e6
.include tb/lib/thd.ctl
print thd_dbc
print thd_fund
quit
.endc
.end
