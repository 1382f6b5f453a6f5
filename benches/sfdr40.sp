bedsha sfdr40: 4.375 MHz full-scale sine, 7 cycles in 64 samples at 40 MS/s, and the supply power over the run

.param code=16 fin=4.375meg
.csparam held_first=122.5n held_period=25n supply={vdd}
.include ../spice/bedsha.spice
.include leaves.inc
.include macro_fixture.inc
.param mode40=1
.include trim_code.inc
.include clocks40.inc
vsup vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

vinp_source inp_ideal 0 sin(0.6 0.25 {fin})
vinn_source inn_ideal 0 sin(0.6 -0.25 {fin})
rinp inp_ideal vinp 100
rinn inn_ideal vinn 100

* the configuration's reltol of 1e-4 is kept: at typical it gave 83.94 dB against 83.55 dB with the 20 MS/s
* decks' 1e-5 in 53% of the time, and the floor lies far under the 60 dB limit
.save v(voutp) v(voutn) i(vsup) v(xdut.xbias.nres)
.tran 100p 1.7u 0 100p
.csparam start_at=22.5n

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

* the power row reads this run, since a separate power deck at 40 MS/s would cost as much again; the first
* 200 ns let the bias and common mode settle
meas tran supply_current avg i(vsup) from=200n to=1.7u
let power_mw = -1e3 * supply * supply_current
print power_mw
.endc
.end
