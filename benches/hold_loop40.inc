* 40 MS/s hold configuration: S3 of the 0.5 pF capacitors closed, the mode switches closed, the 1 pF
* capacitors' plates floating behind open S1 and S3, S1, S2 and Seq open, bias and trim DAC in place
.include leaves.inc

vsup vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}
vcmi_source vcmi_ideal 0 0.8
rcmi vcmi_ideal vcmi 100
vcmo_source vcmo_ideal 0 0.6
rcmo vcmo_ideal vcmo 100
vin_source in_ideal 0 0.6
rinp in_ideal vinp 100
rinn in_ideal vinn 100

* static phases through kit buffers: hold, first-stage reset off
vhigh high_ideal 0 {vdd}
vlow low_ideal 0 0
xbuf_on on high_ideal vdd_bench 0 sg13g2_buf_4
xbuf_onb onb low_ideal vdd_bench 0 sg13g2_buf_4
xbuf_off off low_ideal vdd_bench 0 sg13g2_buf_4
xbuf_offb offb high_ideal vdd_bench 0 sg13g2_buf_4
xbuf_t0 t0 t0_ideal vdd_bench 0 sg13g2_buf_1
xbuf_t1 t1 t1_ideal vdd_bench 0 sg13g2_buf_1
xbuf_t2 t2 t2_ideal vdd_bench 0 sg13g2_buf_1
xbuf_t3 t3 t3_ideal vdd_bench 0 sg13g2_buf_1
xbuf_t4 t4 t4_ideal vdd_bench 0 sg13g2_buf_1

xbias vdd 0 on iop idac bedsha_bias
xtrim vdd 0 fold_p fold_n vcmi vcmo idac t0 t1 t2 t3 t4 bedsha_trimdac
xopamp vdd 0 yi xi voutp voutn vcmo iop offb fold_p fold_n cmfb1_out cmfb1_in cmfb2_out cmfb2_in bedsha_opamp
xs1p vdd 0 off offb vinp lp gs1p bedsha_bootstrap
xs1n vdd 0 off offb vinn ln gs1n bedsha_bootstrap
xs3p vdd 0 off offb voutp lp gs3p bedsha_bootstrap
xs3n vdd 0 off offb voutn ln gs3n bedsha_bootstrap
xchp x lp cap_cmim w=25.78u l=25.78u
xchn y ln cap_cmim w=25.78u l=25.78u
xbottom vdd 0 x y vcmi offb offb bedsha_bottomplate
xs1p40 vdd 0 off offb vinp lp40 gs1p40 bedsha_bootstrap
xs1n40 vdd 0 off offb vinn ln40 gs1n40 bedsha_bootstrap
xs3p40 vdd 0 on onb voutp lp40 gs3p40 bedsha_bootstrap
xs3n40 vdd 0 on onb voutn ln40 gs3n40 bedsha_bootstrap
xchp40 x40 lp40 cap_cmim w=18.23u l=18.23u
xchn40 y40 ln40 cap_cmim w=18.23u l=18.23u
xbottom40 vdd 0 x40 y40 vcmi offb offb bedsha_bottomplate
xmode_x x40 onb x vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xmode_y y40 onb y vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xreset_n voutp off voutn 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1
xreset_p voutp offb voutn vdd sg13_lv_pmos w=24u l=0.13u ng=4 m=1
xload_p voutp 0 cap_cmim w=18.2u l=18.2u
xload_n voutn 0 cap_cmim w=18.2u l=18.2u

* wire loads as estimated in the top level
xwire_x x 0 cparasitic c=25f
xwire_y y 0 cparasitic c=25f
xwire_lp lp 0 cparasitic c=20f
xwire_ln ln 0 cparasitic c=20f
xwire_x40 x40 0 cparasitic c=10f
xwire_y40 y40 0 cparasitic c=10f
xwire_lp40 lp40 0 cparasitic c=15f
xwire_ln40 ln40 0 cparasitic c=15f
xwire_outp voutp 0 cparasitic c=40f
xwire_outn voutn 0 cparasitic c=40f

* S3 gates at their boosted on-state level, since the boost capacitor is open at DC; 10 Mohm, because
* gmin and the junction leakage of the boost devices at 125 C would pull a 1 Tohm feed far down, while
* above 100 kHz the boost capacitor still carries the gate with the output
vboost boost_level 0 {0.6 + 0.9 * vdd}
rboost_p gs3p40 boost_level 10meg
rboost_n gs3n40 boost_level 10meg

* the loop closed at DC: x and y sit 0.2 V above the outputs that they feed back from; 20 Mohm, because
* the junction leakage of the mode switches and the second S2 and Seq into their wells at 125 C lifted x by
* 0.15 V through 200 Mohm; the pole with 0.5 pF lies near 16 kHz, below the crossover by four decades
vdc_x x_level voutp 0.2
vdc_y y_level voutn 0.2
rdc_x x x_level 20meg
rdc_y y y_level 20meg

* break points, shorts at DC: differential hold loop at the op-amp inputs, each CMFB at its pin pair
vinj_p xi x dc 0 ac 0
vinj_n yi y dc 0 ac 0
iinj_p 0 x dc 0 ac 0
iinj_n 0 y dc 0 ac 0
vinj_1 cmfb1_in cmfb1_out dc 0 ac 0
iinj_1 0 cmfb1_out dc 0 ac 0
vinj_2 cmfb2_in cmfb2_out dc 0 ac 0
iinj_2 0 cmfb2_out dc 0 ac 0

* the hold loop also has a state with the input pair off and the outputs low, which the real
* circuit never reaches because S2 sets x and y in every sample phase; start the solver near the right one
.nodeset v(x)=0.8 v(y)=0.8 v(xi)=0.8 v(yi)=0.8 v(voutp)=0.6 v(voutn)=0.6
