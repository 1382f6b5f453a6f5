bedsha settle: -FS to +FS step, held output 22 ns into the hold phase against its final value

.param code=16 previous=-0.25
.include ../spice/bedsha.spice
.include leaves.inc
.include macro_fixture.inc
.include trim_code.inc
vsup vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* three periods; the third hold phase is stretched to 200 ns to give the final value
vphi1 phi1_ideal 0 pwl(0 {vdd} 23.95n {vdd} 24.05n 0 49.95n 0 50.05n {vdd} 73.95n {vdd} 74.05n 0 99.95n 0 100.05n {vdd}
+ 123.95n {vdd} 124.05n 0)
vphi2 phi2_ideal 0 pwl(0 0 24.95n 0 25.05n {vdd} 48.95n {vdd} 49.05n 0 74.95n 0 75.05n {vdd} 98.95n {vdd} 99.05n 0
+ 124.95n 0 125.05n {vdd})

* the previous level (-FS unless altered) through the second sample, +FS from the middle of the second hold
vinp_source inp_ideal 0 pwl(0 {0.6 + previous} 87n {0.6 + previous} 87.1n 0.85)
vinn_source inn_ideal 0 pwl(0 {0.6 - previous} 87n {0.6 - previous} 87.1n 0.35)
rinp inp_ideal vinp 100
rinn inn_ideal vinn 100

.save v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.lp) v(xdut.ln) v(xdut.gs1p) v(xdut.gs1n) v(xdut.gs3p) v(xdut.gs3n) v(xdut.xbias.nres)
.tran 10p 324n 0 20p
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
let vout = v(voutp) - v(voutn)
set wr_vecnames
set wr_singlescale
wrdata hold.txt vout

.include switch_stress.inc
.endc
.end
