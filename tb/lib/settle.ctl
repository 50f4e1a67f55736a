* settle_dm, settle_cm: differential and common-mode outputs in the current tran plot
* settle_dm_final, settle_cm_final, settle_dm_band, settle_cm_band: settled values and band half widths
* settle_ready_time, settle_start: READY rise and the pd edge, absolute times

unlet settle_dm_out settle_cm_out settle_dm_time settle_cm_time settle_ok settle_time
unlet t_settle_us t_wake_us ready_margin_ns

* every stage clears the flag first, because a let that fails keeps the old value
let settle_ok = 0
let settle_ok = (length(settle_dm_final) + length(settle_dm_band) + length(settle_cm_final) + length(settle_cm_band) + length(settle_ready_time) + length(settle_start)) eq 6
if settle_ok
  let settle_ok = 0
  let settle_ok = (length(settle_dm) eq length(time)) & (length(settle_cm) eq length(time))
end

* last entry into each band
if settle_ok
  let settle_ok = 0
  let settle_dm_out = abs(settle_dm - settle_dm_final) - settle_dm_band
  let settle_cm_out = abs(settle_cm - settle_cm_final) - settle_cm_band
  * the last crossing is an exit unless the signal ends inside its band
  let settle_ok = (settle_dm_out[length(time)-1] lt 0) & (settle_cm_out[length(time)-1] lt 0)
end
if settle_ok
  meas tran settle_dm_time when settle_dm_out=0 cross=last
  meas tran settle_cm_time when settle_cm_out=0 cross=last
  * a failed meas leaves its vector undefined here, so the length check fails with it
  let settle_ok = 0
  let settle_ok = (length(settle_dm_time) + length(settle_cm_time)) eq 2
end

if settle_ok
  let settle_time = max(settle_dm_time, settle_cm_time)
  let t_settle_us = (settle_time - settle_start) * 1e6
  let t_wake_us = (max(settle_time, settle_ready_time) - settle_start) * 1e6
  let ready_margin_ns = (settle_ready_time - settle_time) * 1e9
else
  echo error: settling inputs missing or outputs never settle into their bands
end

* drop the inputs so that a later use cannot pick them up
unlet settle_dm settle_cm settle_dm_final settle_cm_final settle_dm_band settle_cm_band
unlet settle_ready_time settle_start
