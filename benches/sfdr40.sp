bedsha sfdr40: 4.375 MHz full-scale sine, 7 cycles in 64 samples at 40 MS/s

.param code=16 fin=4.375meg
.csparam held_first=122.5n held_period=25n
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

.option reltol=1e-5 abstol=1e-13 vntol=1e-7 itl1=2000 itl6=2000
.save v(voutp) v(voutn)
.tran 100p 1.7u 0 100p

.control
run
.include held_samples.inc
.endc
.end
