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

* tight tolerances keep the simulator's own error floor below -90 dBc; at slow and -40 C the
* operating point then needs more iterations than the default
.option reltol=1e-5 abstol=1e-13 vntol=1e-7 itl1=2000 itl6=2000
* the 40 MS/s switches and the output reset leave the operating point at slow and -40 C without a start
.nodeset v(voutp)=0.6 v(voutn)=0.6 v(xdut.x)=0.8 v(xdut.y)=0.8 v(xdut.x40)=0.8 v(xdut.y40)=0.8
.save v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.lp) v(xdut.ln) v(xdut.gs1p) v(xdut.gs1n) v(xdut.gs3p) v(xdut.gs3n)
.tran 100p 3.4u 0 100p

.control
run
.include held_samples.inc
.include switch_stress.inc
.endc
.end
