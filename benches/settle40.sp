bedsha settle40: -FS to +FS step at 40 MS/s, held output 10 ns into the hold phase against its final value

.param code=16 previous=-0.25
.include ../spice/bedsha.spice
.include leaves.inc
.include macro_fixture.inc
.param mode40=1
.include trim_code.inc
vsup vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* three periods of 25 ns; the third hold phase is stretched to 200 ns to give the final value
vphi1 phi1_ideal 0 pwl(0 {vdd} 11.45n {vdd} 11.55n 0 24.95n 0 25.05n {vdd} 36.45n {vdd} 36.55n 0 49.95n 0 50.05n {vdd}
+ 61.45n {vdd} 61.55n 0)
vphi2 phi2_ideal 0 pwl(0 0 12.45n 0 12.55n {vdd} 23.95n {vdd} 24.05n 0 37.45n 0 37.55n {vdd} 48.95n {vdd} 49.05n 0
+ 62.45n 0 62.55n {vdd})

* the previous level (-FS unless altered) through the second sample, +FS from the middle of the second hold
vinp_source inp_ideal 0 pwl(0 {0.6 + previous} 43n {0.6 + previous} 43.1n 0.85)
vinn_source inn_ideal 0 pwl(0 {0.6 - previous} 43n {0.6 - previous} 43.1n 0.35)
rinp inp_ideal vinp 100
rinn inn_ideal vinn 100

* at slow and -40 C the operating point needs more iterations than ngspice's default and a start near the
* right state
.option itl1=2000 itl6=2000
.nodeset v(voutp)=0.6 v(voutn)=0.6 v(xdut.x)=0.8 v(xdut.y)=0.8 v(xdut.x40)=0.8 v(xdut.y40)=0.8
.save v(voutp) v(voutn)
.tran 10p 262.5n 0 20p

.control
run
let vout = v(voutp) - v(voutn)
set wr_vecnames
set wr_singlescale
wrdata hold.txt vout
.endc
.end
