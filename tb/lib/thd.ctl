* thd_sig against thd_time, on a uniform grid over whole periods of thd_f0

unlet thd_turn thd_len thd_h thd_arg thd_cos thd_sin thd_a thd_b thd_amp thd_power
unlet thd_fund thd_dbc

* one full turn in the units that sin and cos use
let thd_turn = 4*ph(j(1))
let thd_len = 0
let thd_len = length(thd_sig)
let thd_power = 0
let thd_h = 1

* fundamental and harmonics 2 to 9
while thd_h <= 9 & thd_len > 2
  let thd_arg = thd_turn*thd_h*thd_f0*thd_time
  let thd_cos = thd_sig*cos(thd_arg)
  let thd_sin = thd_sig*sin(thd_arg)
  * trapezoidal mean over the closed window, equal to the plain mean over whole periods
  let thd_a = 2*(mean(thd_cos)*thd_len - (thd_cos[0] + thd_cos[thd_len-1])/2)/(thd_len - 1)
  let thd_b = 2*(mean(thd_sin)*thd_len - (thd_sin[0] + thd_sin[thd_len-1])/2)/(thd_len - 1)
  let thd_amp = sqrt(thd_a^2 + thd_b^2)
  if thd_h eq 1
    let thd_fund = thd_amp
  else
    let thd_power = thd_power + thd_amp^2
  end
  let thd_h = thd_h + 1
end

let thd_dbc = 20*log10(sqrt(thd_power)/thd_fund)
