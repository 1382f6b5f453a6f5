bedsha sfdr_high: 9.0625 MHz full-scale sine, 29 cycles in 64 samples at 20 MS/s

.param code=16 fin=9.0625meg
* 22 ns into each hold phase after the first four periods
.csparam held_first=247n held_period=50n
.include ../spice/bedsha.spice
.include leaves.inc
.include macro_fixture.inc
.include trim_code.inc
.include clocks.inc
vsup vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

vinp_source inp_ideal 0 sin(0.6 0.25 {fin})
vinn_source inn_ideal 0 sin(0.6 -0.25 {fin})
rinp inp_ideal vinp 100
rinn inn_ideal vinn 100

* tight tolerances keep the simulator's own error floor below -90 dBc
.option reltol=1e-5 abstol=1e-13 vntol=1e-7
.save v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.lp) v(xdut.ln) v(xdut.gs1p) v(xdut.gs1n) v(xdut.gs3p) v(xdut.gs3n) v(xdut.xbias.nres)
.tran 100p 3.4u 0 100p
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
.include held_samples.inc
.include switch_stress.inc
.endc
.end
