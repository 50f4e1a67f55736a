Correction range, one case whose operating point lies beyond its lower end
.param first0=5 first1=50 second0=50 second1=-50

vsig sig 0 1
rsig sig 0 1k

.control
set num_threads=1
op
compose range_first values (5) (50)
compose range_second values (50) (-50)
.include tb/lib/range.ctl
let low_0 = range_low[0]
let high_0 = range_high[0]
let pct_0 = range_pct[0]
print low_0 high_0 pct_0
let low_1 = range_low[1]
let high_1 = range_high[1]
let pct_1 = range_pct[1]
print low_1 high_1 pct_1
print range_pct_min
quit
.endc
.end
