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

* the 40 MS/s switches and the output reset leave the operating point at slow and -40 C without a start
.option itl1=2000 itl6=2000
.nodeset v(voutp)=0.6 v(voutn)=0.6 v(xdut.x)=0.8 v(xdut.y)=0.8 v(xdut.x40)=0.8 v(xdut.y40)=0.8
.save v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.lp) v(xdut.ln) v(xdut.gs1p) v(xdut.gs1n) v(xdut.gs3p) v(xdut.gs3n)
.tran 10p 324n 0 20p

.control
run
let vout = v(voutp) - v(voutn)
set wr_vecnames
set wr_singlescale
wrdata hold.txt vout

.include switch_stress.inc
.endc
.end
