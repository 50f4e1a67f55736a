Correction range used five times in one plot, the last four with an input missing or garbled

vsig sig 0 1
rsig sig 0 1k

.control
set num_threads=1
op

* both ends given
compose range_first values (60) (-20)
compose range_second values (-20) (60)
.include tb/lib/range.ctl
let first_pct_min = range_pct_min
print first_pct_min

* the second end not given, the one of the previous use is gone
compose range_first values (60) (-20)
.include tb/lib/range.ctl
let second_pct_min = range_pct_min
print second_pct_min

* ends of unequal length
compose range_first values (60) (-20)
compose range_second values (-20)
.include tb/lib/range.ctl
let third_pct_min = range_pct_min
print third_pct_min

* an end that does not move the current
compose range_first values (60) (0)
compose range_second values (-20) (0)
.include tb/lib/range.ctl
let fourth_pct_min = range_pct_min
print fourth_pct_min

* a current that did not converge
compose range_first values (60) (-20)
compose range_second values (-20) (1e40)
.include tb/lib/range.ctl
print range_pct_min
quit
.endc
.end
