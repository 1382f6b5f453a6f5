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

.save v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.xbias.nres)
.tran 100p 500n
.csparam start_at=47n

.control
* operating point from a transient: sources ramped over 1 us with the phases held, then held to 3 us, the
* same way at every corner, since ngspice's own search failed at slow and -40 C for some op-amp sizes and then
* fell back silently; 1 ns steps, since 10 ns stopped with 'timestep too small' at typical
optran 1 0 0 1n 3u 1u
run
* a wrong start fails the run: at start_at, before the first measured sample, at least 50 mV across the
* reference's degeneration resistor (0 V in its dead state) and the output common mode within 10 mV of 0.6 V;
* both reads start from a failing value, since a failed measure keeps its old one
let start_level = (v(voutp) + v(voutn)) / 2
let start_reference = v(xdut.xbias.nres)
let start_ocm_v = 0
let start_nres_v = 0
meas tran start_ocm_v find start_level at=$&start_at
meas tran start_nres_v find start_reference at=$&start_at
if abs(start_ocm_v - 0.6) > 0.01 or start_nres_v < 0.05
  echo Error: wrong start at $&start_at s: output common mode $&start_ocm_v V, reference $&start_nres_v V
  quit 1
end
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
