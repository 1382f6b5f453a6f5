* references through 100 ohm
vcmi_source vcmi_ideal 0 0.8
rcmi vcmi_ideal vcmi 100
vcmo_source vcmo_ideal 0 0.6
rcmo vcmo_ideal vcmo 100

* phases and trim bits through kit buffers, on their own supply so that the macro's power is read alone
xbuf_phi1 phi1 phi1_ideal vdd_bench 0 sg13g2_buf_4
xbuf_phi2 phi2 phi2_ideal vdd_bench 0 sg13g2_buf_4
xbuf_t0 t0 t0_ideal vdd_bench 0 sg13g2_buf_1
xbuf_t1 t1 t1_ideal vdd_bench 0 sg13g2_buf_1
xbuf_t2 t2 t2_ideal vdd_bench 0 sg13g2_buf_1
xbuf_t3 t3 t3_ideal vdd_bench 0 sg13g2_buf_1
xbuf_t4 t4 t4_ideal vdd_bench 0 sg13g2_buf_1
xbuf_mode mode40 mode40_ideal vdd_bench 0 sg13g2_buf_1

* 20 MS/s mode unless a deck sets mode40=1 after this file
.param mode40=0
vmode mode40_ideal 0 {vdd * mode40}

* next-stage load, 0.5 pF a side
xload_p voutp 0 cap_cmim w=18.2u l=18.2u
xload_n voutn 0 cap_cmim w=18.2u l=18.2u

xdut vdd 0 vinp vinn voutp voutn vcmi vcmo phi1 phi2 t0 t1 t2 t3 t4 mode40 bedsha
