* step_sig: step response in the current tran plot, with an edge at step_first_start and one at step_second_start
* step_end: end of the second half period, after which nothing is read
* step_tail: the settled level of each half period is the mean over its last step_tail
* step_accuracy: settling band as a fraction of the step, 1e-3 for 0.1 percent

unlet step_ok step_first_tail step_second_tail step_first_final step_second_final
unlet step_first_high step_first_low step_second_high step_second_low step_band
unlet step_first_out step_second_out step_first_entry step_second_entry step_first_ns step_second_ns
unlet t_rise_ns t_fall_ns t_settle_ns

* every stage clears the flag first, because a let that fails keeps the old value
let step_ok = 0
let step_ok = (length(step_first_start) + length(step_second_start) + length(step_end) + length(step_tail) + length(step_accuracy)) eq 5
if step_ok
  let step_ok = 0
  let step_ok = (length(step_sig) eq length(time)) & (step_tail gt 0) & (step_accuracy gt 0)
end

* the last time point can fall a rounding error short of the stop time
if step_ok
  let step_ok = 0
  let step_ok = (step_second_start - step_tail gt step_first_start) & (step_end - step_tail gt step_second_start) & (step_end - time[length(time)-1] lt 1e-9 * step_end)
end

* settled levels over the tail of each half period
if step_ok
  let step_first_tail = step_second_start - step_tail
  let step_second_tail = step_end - step_tail
  meas tran step_first_final avg step_sig from=$&step_first_tail to=$&step_second_start
  meas tran step_first_high max step_sig from=$&step_first_tail to=$&step_second_start
  meas tran step_first_low min step_sig from=$&step_first_tail to=$&step_second_start
  meas tran step_second_final avg step_sig from=$&step_second_tail to=$&step_end
  meas tran step_second_high max step_sig from=$&step_second_tail to=$&step_end
  meas tran step_second_low min step_sig from=$&step_second_tail to=$&step_end
  * a failed meas leaves its vector undefined here, so the length check fails with it
  let step_ok = 0
  let step_ok = (length(step_first_final) + length(step_first_high) + length(step_first_low) + length(step_second_final) + length(step_second_high) + length(step_second_low)) eq 6
end

* A tail that moves by more than the band has not settled, and its mean would
* hide a slow drift, so no figure is given for it.
if step_ok
  let step_ok = 0
  let step_band = step_accuracy * abs(step_second_final - step_first_final)
  let step_ok = (step_band gt 0) & (step_first_high - step_first_low lt step_band) & (step_second_high - step_second_low lt step_band)
  if step_ok eq 0
    echo error: no step or a half period still moves in its tail
  end
end

* last entry into the band after each edge
if step_ok
  let step_first_out = abs(step_sig - step_first_final) - step_band
  let step_second_out = abs(step_sig - step_second_final) - step_band
  meas tran step_first_entry when step_first_out=0 cross=last from=$&step_first_start to=$&step_second_start
  meas tran step_second_entry when step_second_out=0 cross=last from=$&step_second_start to=$&step_end
  let step_ok = 0
  let step_ok = (length(step_first_entry) + length(step_second_entry)) eq 2
  if step_ok eq 0
    echo error: an edge never leaves the band of its settled level
  end
end

if step_ok
  let step_first_ns = (step_first_entry - step_first_start) * 1e9
  let step_second_ns = (step_second_entry - step_second_start) * 1e9
  if step_first_final gt step_second_final
    let t_rise_ns = step_first_ns
    let t_fall_ns = step_second_ns
  else
    let t_rise_ns = step_second_ns
    let t_fall_ns = step_first_ns
  end
  let t_settle_ns = max(t_rise_ns, t_fall_ns)
else
  echo error: step settling inputs missing or out of order
end

* drop the inputs so that a later use cannot pick them up
unlet step_sig step_first_start step_second_start step_end step_tail step_accuracy
