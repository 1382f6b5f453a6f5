* the held differential output 22 ns into each of the 64 hold phases after the first four periods
let vdiff = v(voutp) - v(voutn)
let index = vector(64)
let vout = vector(64)
let k = 0
while k < 64
  let held = 247n + 50n * k
  meas tran vout_held find vdiff at=$&held
  let vout[k] = vout_held
  let k = k + 1
end

* wrdata keeps nine digits, where echo keeps six (1 uV, about the third harmonic at typical)
set wr_vecnames
set wr_singlescale
setscale vout index
wrdata samples.txt vout
