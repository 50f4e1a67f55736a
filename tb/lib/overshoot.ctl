* overshoot_sig: step response in the current tran plot, stepping at overshoot_start
* overshoot_before: level before the step
* overshoot_tail_start, overshoot_end: settled level averaged over this tail, peak searched from the step to the end
* overshoot_applied (optional): the step applied at the input of a follower, which the response must follow.
* It is a variable (set overshoot_applied = 20m), not a vector, because length() of an undefined
* vector is an ngspice error, while $?overshoot_applied tests a variable without one.

unlet overshoot_ok overshoot_level overshoot_high overshoot_low overshoot_step overshoot_peak overshoot_follow
unlet overshoot_pct

* every stage clears the flag first, because a let that fails keeps the old value
let overshoot_ok = 0
let overshoot_ok = (length(overshoot_before) + length(overshoot_start) + length(overshoot_tail_start) + length(overshoot_end)) eq 4
if overshoot_ok
  let overshoot_ok = 0
  let overshoot_ok = (length(overshoot_sig) eq length(time)) & (overshoot_tail_start gt overshoot_start) & (overshoot_end gt overshoot_tail_start)
end

if overshoot_ok
  meas tran overshoot_level avg overshoot_sig from=$&overshoot_tail_start to=$&overshoot_end
  meas tran overshoot_high max overshoot_sig from=$&overshoot_start to=$&overshoot_end
  meas tran overshoot_low min overshoot_sig from=$&overshoot_start to=$&overshoot_end
  * a failed meas leaves its vector undefined here, so the length check fails with it
  let overshoot_ok = 0
  let overshoot_ok = (length(overshoot_level) + length(overshoot_high) + length(overshoot_low)) eq 3
end
if overshoot_ok
  let overshoot_ok = 0
  let overshoot_step = overshoot_level - overshoot_before
  let overshoot_ok = overshoot_step ne 0
end

* a loop that has latched or lost its gain still gives a small step with no peak
if overshoot_ok
  if $?overshoot_applied
    let overshoot_follow = $overshoot_applied
    let overshoot_ok = 0
    let overshoot_ok = (overshoot_step / overshoot_follow gt 0.5) & (overshoot_step / overshoot_follow lt 1.5)
    if overshoot_ok eq 0
      echo error: the response does not follow the applied step
    end
  end
end

* the tail lies inside the peak window, so a response without overshoot reads 0 or more
if overshoot_ok
  if overshoot_step gt 0
    let overshoot_peak = overshoot_high
  else
    let overshoot_peak = overshoot_low
  end
  let overshoot_pct = (overshoot_peak - overshoot_level) / overshoot_step * 100
else
  echo error: overshoot inputs missing or no step in the window
end

* drop the inputs so that a later use cannot pick them up
unlet overshoot_sig overshoot_before overshoot_start overshoot_tail_start overshoot_end
unset overshoot_applied
