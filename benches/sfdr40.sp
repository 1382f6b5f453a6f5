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
* decks' 1e-5 in 53% of the time, and the floor lies far under the 60 dB limit; the operating point at slow
* and -40 C needs more iterations and a start near the right state
.option itl1=2000 itl6=2000
.nodeset v(voutp)=0.6 v(voutn)=0.6 v(xdut.x)=0.8 v(xdut.y)=0.8 v(xdut.x40)=0.8 v(xdut.y40)=0.8
.save v(voutp) v(voutn) i(vsup)
.tran 100p 1.7u 0 100p

.control
run
.include held_samples.inc

* the power row reads this run, since a separate power deck at 40 MS/s would cost as much again; the first
* 200 ns let the bias and common mode settle
meas tran supply_current avg i(vsup) from=200n to=1.7u
let power_mw = -1e3 * supply * supply_current
print power_mw
.endc
.end
