* the held differential output at held_first and every held_period after it, 64 hold phases; the deck sets
* both with .csparam
let vdiff = v(voutp) - v(voutn)
let index = vector(64)
let vout = vector(64)
let k = 0
while k < 64
  let held = held_first + held_period * k
  * a failed measure keeps its old value, so each read starts from a level that post rejects
  let vout_held = 1000
  meas tran vout_held find vdiff at=$&held
  let vout[k] = vout_held
  let k = k + 1
end

* wrdata keeps nine digits, where echo keeps six (1 uV, about the third harmonic at typical)
set wr_vecnames
set wr_singlescale
setscale vout index
wrdata samples.txt vout
