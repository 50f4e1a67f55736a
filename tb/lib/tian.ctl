* inputs in the current ac plot, for a probe vprobe a b with iprobe 0 a
* tian_vv, tian_iv: v(a) and i(vprobe) with vprobe at unit ac and iprobe at zero
* tian_vi, tian_ii: v(a) and i(vprobe) with iprobe at unit ac and vprobe at zero
* a differential probe drives each half at 0.5 in antiphase and passes the differences of the halves

unlet tian_n tian_t tian_db tian_deg tian_freq tian_len tian_k tian_frac
unlet tian_dc_db tian_ugf tian_pm_deg

* return ratio after Tian, Kulkarni, Chen and Kenney, Striving for small-signal stability (IEEE Circuits and Devices Magazine, 2001)
let tian_n = 2*(tian_iv*tian_vi - tian_vv*tian_ii) + tian_vv + tian_ii
let tian_t = tian_n/(1 - tian_n)
let tian_db = db(tian_t)
* cph follows the units variable, so scale by a right angle in the same units
let tian_deg = cph(tian_t)*90/ph(j(1))
let tian_freq = real(frequency)
let tian_dc_db = tian_db[0]

* first fall through 0 dB
let tian_len = 0
let tian_len = length(tian_db)
let tian_k = 1
while tian_k < tian_len
  if tian_db[tian_k-1] >= 0 & tian_db[tian_k] < 0
    let tian_frac = tian_db[tian_k-1]/(tian_db[tian_k-1] - tian_db[tian_k])
    let tian_ugf = tian_freq[tian_k-1]*(tian_freq[tian_k]/tian_freq[tian_k-1])^tian_frac
    let tian_pm_deg = 180 + tian_deg[tian_k-1] + tian_frac*(tian_deg[tian_k] - tian_deg[tian_k-1])
    break
  end
  let tian_k = tian_k + 1
end

* leave tian_ugf and tian_pm_deg undefined so that no stale figure can be printed
if tian_k >= tian_len
  echo error: loop gain has no unity crossing
end
