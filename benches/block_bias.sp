bedsha block_bias: beta-multiplier bias alone, core current and output currents into their diode loads

vsup vdd 0 {vdd}

xdut vdd 0 0 iop idac bedsha_bias

* input diodes of the op-amp (ibias) and the trim DAC, each behind a current probe
viop iop iop_load 0
vidac idac idac_load 0
xdiode_iop iop_load iop_load 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
xdiode_idac idac_load idac_load 0 0 sg13_lv_nmos w=10u l=2u ng=20 m=1
xwire_iop iop 0 cparasitic c=10f
xwire_idac idac 0 cparasitic c=10f

* the core current is the voltage across the degeneration resistor (nres to vss) over its resistance,
* which a copy of the same rppd reads at this corner
vprobe probe 0 0.1
xprobe probe 0 0 rppd w=1u l=22.5u m=1 b=0

* read late in a transient, so that an operating point that fell back to a transient still settles first
.save v(xdut.nres) i(vprobe) i(viop) i(vidac)
.tran 1n 2u

.meas tran nres_v avg v(xdut.nres) from=1.8u to=2u
.meas tran probe_current avg i(vprobe) from=1.8u to=2u
.meas tran iop_current avg i(viop) from=1.8u to=2u
.meas tran idac_current avg i(vidac) from=1.8u to=2u
.meas tran iref_ua param='-1e6 * nres_v * probe_current / 0.1'
.meas tran iop_ua param='1e6 * iop_current'
.meas tran idac_ua param='1e6 * idac_current'
.end
