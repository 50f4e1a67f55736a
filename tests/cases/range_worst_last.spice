Correction range, three cases, the one nearest an end last
.param first0=120 first1=-40 first2=10 second0=-30 second1=200 second2=-90

vsig sig 0 1
rsig sig 0 1k

.control
set num_threads=1
op
compose range_first values (120) (-40) (10)
compose range_second values (-30) (200) (-90)
.include tb/lib/range.ctl
let low_0 = range_low[0]
let high_0 = range_high[0]
let pct_0 = range_pct[0]
print low_0 high_0 pct_0
let low_1 = range_low[1]
let high_1 = range_high[1]
let pct_1 = range_pct[1]
print low_1 high_1 pct_1
let low_2 = range_low[2]
let high_2 = range_high[2]
let pct_2 = range_pct[2]
print low_2 high_2 pct_2
print range_pct_min
quit
.endc
.end
