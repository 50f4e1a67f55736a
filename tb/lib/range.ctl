* range_first, range_second: change of a correction current, one entry per case, when
* its drive is forced to one end of its swing and then to the other, in either order
* range_low, range_high: margins to the lower and the upper end of the range
* range_pct: the smaller margin of each case as a percentage of its span, range_pct_min the least

unlet range_ok range_count range_span range_low range_high range_pct range_pct_min

let range_ok = 0
let range_ok = (length(range_first) + length(range_second)) ge 2
if range_ok
  let range_ok = 0
  let range_ok = length(range_first) eq length(range_second)
end

* an end that moves the current the same way as the other is not an end, so
* a span of zero is refused; a nan or inf fails every comparison
if range_ok
  let range_count = length(range_first)
  let range_span = abs(range_first - range_second)
  let range_ok = 0
  let range_ok = (vecmin(range_span) gt 0) & (vecmax(range_span) lt 1e30)
  if range_ok eq 0
    echo error: correction range has no span
  end
end

* the margin to an end is the current that the loop could still add toward it;
* a negative margin means that the operating point lies beyond that end
if range_ok
  let range_low = -1 * (range_first * (range_first lt range_second) + range_second * (range_second le range_first))
  let range_high = range_first * (range_first gt range_second) + range_second * (range_second ge range_first)
  let range_pct = 100 * (range_low * (range_low lt range_high) + range_high * (range_high le range_low)) / range_span
  let range_pct_min = vecmin(range_pct)
else
  echo error: correction range inputs missing or of unequal length
end

unlet range_first range_second
