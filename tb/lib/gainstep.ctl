* gainstep_sig: differential output in the current tran plot
* gainstep_select, gainstep_ready: the tap select and READY, switching through 0.9 V
* gainstep_first_start, gainstep_first_end, gainstep_second_start, gainstep_second_end:
*   windows, each holding one change of the tap select and ending settled at its new gain
* gainstep_tail: the settled level of each window is the mean over its last gainstep_tail
* gainstep_accuracy: settling band as a fraction of the settled level, 1e-3 for 0.1 percent

unlet gainstep_ok gainstep_first_change gainstep_second_change gainstep_first_tail gainstep_second_tail
unlet gainstep_first_final gainstep_second_final gainstep_first_out gainstep_second_out
unlet gainstep_first_left gainstep_second_left gainstep_first_last gainstep_second_last
unlet gainstep_first_settled gainstep_second_settled gainstep_first_ready gainstep_second_ready
unlet gainstep_first_held gainstep_second_held
unlet t_gain_first_ns t_gain_second_ns ready_after_first_ns ready_after_second_ns
unlet t_gain_settle_ns ready_after_gain_ns

* every stage clears the flag first, because a let that fails keeps the old value
let gainstep_ok = 0
let gainstep_ok = (length(gainstep_first_start) + length(gainstep_first_end) + length(gainstep_second_start) + length(gainstep_second_end) + length(gainstep_tail) + length(gainstep_accuracy)) eq 6
if gainstep_ok
  let gainstep_ok = 0
  let gainstep_ok = (length(gainstep_sig) eq length(time)) & (length(gainstep_select) eq length(time)) & (length(gainstep_ready) eq length(time))
end
if gainstep_ok
  let gainstep_ok = 0
  let gainstep_ok = (gainstep_first_end - gainstep_tail gt gainstep_first_start) & (gainstep_second_start ge gainstep_first_end) & (gainstep_second_end - gainstep_tail gt gainstep_second_start) & (gainstep_accuracy gt 0)
end

* the tap change in each window, and READY high where the window opens
if gainstep_ok
  meas tran gainstep_first_change when gainstep_select=0.9 cross=1 from=$&gainstep_first_start to=$&gainstep_first_end
  meas tran gainstep_second_change when gainstep_select=0.9 cross=1 from=$&gainstep_second_start to=$&gainstep_second_end
  meas tran gainstep_first_held find gainstep_ready at=$&gainstep_first_start
  meas tran gainstep_second_held find gainstep_ready at=$&gainstep_second_start
  let gainstep_ok = 0
  let gainstep_ok = (length(gainstep_first_change) + length(gainstep_second_change) + length(gainstep_first_held) + length(gainstep_second_held)) eq 4
  if gainstep_ok
    let gainstep_ok = 0
    let gainstep_ok = (gainstep_first_held gt 0.9) & (gainstep_second_held gt 0.9)
  end
  if gainstep_ok eq 0
    echo error: a window holds no tap change or opens with READY low
  end
end

* settled level over the tail of each window, and the band around it
if gainstep_ok
  let gainstep_first_tail = gainstep_first_end - gainstep_tail
  let gainstep_second_tail = gainstep_second_end - gainstep_tail
  meas tran gainstep_first_final avg gainstep_sig from=$&gainstep_first_tail to=$&gainstep_first_end
  meas tran gainstep_second_final avg gainstep_sig from=$&gainstep_second_tail to=$&gainstep_second_end
  let gainstep_ok = 0
  let gainstep_ok = (length(gainstep_first_final) + length(gainstep_second_final)) eq 2
end
if gainstep_ok
  let gainstep_first_out = abs(gainstep_sig - gainstep_first_final) - gainstep_accuracy * abs(gainstep_first_final)
  let gainstep_second_out = abs(gainstep_sig - gainstep_second_final) - gainstep_accuracy * abs(gainstep_second_final)
  * the output must leave the band after the change and end inside it
  meas tran gainstep_first_left max gainstep_first_out from=$&gainstep_first_change to=$&gainstep_first_end
  meas tran gainstep_second_left max gainstep_second_out from=$&gainstep_second_change to=$&gainstep_second_end
  meas tran gainstep_first_last find gainstep_first_out at=$&gainstep_first_end
  meas tran gainstep_second_last find gainstep_second_out at=$&gainstep_second_end
  let gainstep_ok = 0
  let gainstep_ok = (length(gainstep_first_left) + length(gainstep_second_left) + length(gainstep_first_last) + length(gainstep_second_last)) eq 4
  if gainstep_ok
    let gainstep_ok = 0
    let gainstep_ok = (gainstep_first_left gt 0) & (gainstep_second_left gt 0) & (gainstep_first_last lt 0) & (gainstep_second_last lt 0)
  end
  if gainstep_ok eq 0
    echo error: an output never leaves the band of its new level or ends outside it
  end
end

* last entry into each band, and READY's rise after the change
if gainstep_ok
  meas tran gainstep_first_settled when gainstep_first_out=0 cross=last from=$&gainstep_first_change to=$&gainstep_first_end
  meas tran gainstep_second_settled when gainstep_second_out=0 cross=last from=$&gainstep_second_change to=$&gainstep_second_end
  meas tran gainstep_first_ready when gainstep_ready=0.9 rise=1 from=$&gainstep_first_change to=$&gainstep_first_end
  meas tran gainstep_second_ready when gainstep_ready=0.9 rise=1 from=$&gainstep_second_change to=$&gainstep_second_end
  let gainstep_ok = 0
  let gainstep_ok = (length(gainstep_first_settled) + length(gainstep_second_settled) + length(gainstep_first_ready) + length(gainstep_second_ready)) eq 4
  if gainstep_ok eq 0
    echo error: an output never settles or READY never rises again after a tap change
  end
end

* the slower change and the smaller READY margin
if gainstep_ok
  let t_gain_first_ns = (gainstep_first_settled - gainstep_first_change) * 1e9
  let t_gain_second_ns = (gainstep_second_settled - gainstep_second_change) * 1e9
  let ready_after_first_ns = (gainstep_first_ready - gainstep_first_settled) * 1e9
  let ready_after_second_ns = (gainstep_second_ready - gainstep_second_settled) * 1e9
  let t_gain_settle_ns = max(t_gain_first_ns, t_gain_second_ns)
  let ready_after_gain_ns = min(ready_after_first_ns, ready_after_second_ns)
else
  echo error: gain step inputs missing, out of order or never settled
end

* drop the inputs so that a later use cannot pick them up
unlet gainstep_sig gainstep_select gainstep_ready gainstep_tail gainstep_accuracy
unlet gainstep_first_start gainstep_first_end gainstep_second_start gainstep_second_end
