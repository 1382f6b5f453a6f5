bedsha startup: 1 us supply ramp, reference current and output common mode 2 us after the ramp

.param code=16
.include ../spice/bedsha.spice
.include leaves.inc
.include macro_fixture.inc
.include trim_code.inc
.include clocks.inc

* the clock and trim buffers ramp with the macro
* the run starts from every node at 0 V (uic), as at power-up
vsup vdd 0 pwl(0 0 1u {vdd})
vsup_bench vdd_bench 0 pwl(0 0 1u {vdd})

vin_source in_ideal 0 0.6
rinp in_ideal vinp 100
rinn in_ideal vinn 100

* the core current is the voltage across the beta multiplier's degeneration resistor (nres to vss) over its
* resistance, which a copy of the same rppd reads at this corner
vprobe probe 0 0.1
xprobe probe 0 0 rppd w=1u l=22.5u m=1 b=0

.save v(voutp) v(voutn) v(xdut.xbias.nres) i(vprobe)
.tran 100p 3u uic

* 2 us after the ramp ends, 22 ns into the hold phase that ends at 2999 ns
.meas tran nres_v find v(xdut.xbias.nres) at=2997n
.meas tran probe_current find i(vprobe) at=2997n
.meas tran iref_ua param='-1e6 * nres_v * probe_current / 0.1'
.meas tran ocm_v find par('(v(voutp) + v(voutn)) / 2') at=2997n
.meas tran ocm_error_mv param='1e3 * abs(ocm_v - 0.6)'
.end
