* slew_sig: step response in the current tran plot, rising after slew_rise_start and falling after slew_fall_start
* slew_low, slew_high: plateau levels before the rising and before the falling step

unlet slew_ok slew_v20 slew_v80 slew_rise20 slew_rise80 slew_fall80 slew_fall20 slew_peak
unlet sr_rise_vus sr_fall_vus slew_overshoot_pct

* every stage clears the flag first, because a let that fails keeps the old value
let slew_ok = 0
let slew_ok = (length(slew_low) + length(slew_high) + length(slew_rise_start) + length(slew_fall_start)) eq 4
if slew_ok
  let slew_ok = 0
  let slew_ok = (length(slew_sig) eq length(time)) & (slew_high gt slew_low) & (slew_fall_start gt slew_rise_start)
end

* a failed meas leaves its vector undefined here, so each figure checks its own
if slew_ok
  let slew_v20 = slew_low + 0.2 * (slew_high - slew_low)
  let slew_v80 = slew_low + 0.8 * (slew_high - slew_low)
  meas tran slew_rise20 when slew_sig=slew_v20 rise=1 from=$&slew_rise_start
  meas tran slew_rise80 when slew_sig=slew_v80 rise=1 from=$&slew_rise_start
  meas tran slew_fall80 when slew_sig=slew_v80 fall=1 from=$&slew_fall_start
  meas tran slew_fall20 when slew_sig=slew_v20 fall=1 from=$&slew_fall_start
  meas tran slew_peak max slew_sig from=$&slew_rise_start to=$&slew_fall_start

  let slew_ok = 0
  let slew_ok = (length(slew_rise20) + length(slew_rise80)) eq 2
  if slew_ok
    let sr_rise_vus = (slew_v80 - slew_v20) / (slew_rise80 - slew_rise20) / 1e6
  else
    echo error: rising step never crosses 20 and 80 percent
  end
  let slew_ok = 0
  let slew_ok = (length(slew_fall80) + length(slew_fall20)) eq 2
  if slew_ok
    let sr_fall_vus = (slew_v80 - slew_v20) / (slew_fall20 - slew_fall80) / 1e6
  else
    echo error: falling step never crosses 80 and 20 percent
  end
  let slew_ok = 0
  let slew_ok = length(slew_peak) eq 1
  if slew_ok
    let slew_overshoot_pct = (slew_peak - slew_high) / (slew_high - slew_low) * 100
  else
    echo error: no peak found between the steps
  end
else
  echo error: slew inputs missing or out of order
end

* drop the inputs so that a later use cannot pick them up
unlet slew_sig slew_low slew_high slew_rise_start slew_fall_start
