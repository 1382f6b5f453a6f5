bedsha power40: supply power at 40 MS/s with a full-scale 4.375 MHz sine

.param code=16 fin=4.375meg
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

.save i(vsup)
.tran 100p 0.7u

* the first 200 ns let the bias and common mode settle; 0.5 us is 20 whole periods
.meas tran supply_current avg i(vsup) from=200n to=700n
.meas tran power_mw param='-1e3 * vdd * supply_current'
.end
