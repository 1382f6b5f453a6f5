bedsha function: 8-step staircase including both full-scale levels

.param code=16
.include ../spice/bedsha.spice
.include leaves.inc
.include macro_fixture.inc
.include trim_code.inc
.include clocks.inc
vsup vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* level j (-0.5 to +0.5 V differential in sevenths) is sampled in period 2+j; it changes in the
* middle of the hold phase before, so it is steady through its own sample phase
vinp_source inp_ideal 0 pwl(0n 0.35000 137n 0.35000 137.1n 0.42143 187n 0.42143 187.1n 0.49286 237n 0.49286
+ 237.1n 0.56429 287n 0.56429 287.1n 0.63571 337n 0.63571 337.1n 0.70714 387n 0.70714 387.1n 0.77857 437n 0.77857
+ 437.1n 0.85000)
vinn_source inn_ideal 0 pwl(0n 0.85000 137n 0.85000 137.1n 0.77857 187n 0.77857 187.1n 0.70714 237n 0.70714
+ 237.1n 0.63571 287n 0.63571 287.1n 0.56429 337n 0.56429 337.1n 0.49286 387n 0.49286 387.1n 0.42143 437n 0.42143
+ 437.1n 0.35000)
rinp inp_ideal vinp 100
rinn inn_ideal vinn 100

.save v(vinp) v(vinn) v(voutp) v(voutn)
.tran 100p 500n

.control
run
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
echo "index vin vout" > samples.txt
let k = 0
while k < 8
  let sampled = 120n + 50n * k
  let held = 147n + 50n * k
  meas tran vin_sample find vin at=$&sampled
  meas tran vout_held find vout at=$&held
  echo "$&k $&vin_sample $&vout_held" >> samples.txt
  let k = k + 1
end
.endc
.end
