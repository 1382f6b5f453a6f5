* sample configuration beside the hold one: S1, S2, S2' and Seq closed, S3 open, first stage reset;
* its own bias, DAC and op-amp, so that x and y carry the op-amp's input capacitance
xbias_s vdd 0 0 s_iop s_idac bedsha_bias
xtrim_s vdd 0 s_fold_p s_fold_n vcmi vcmo s_idac t0 t1 t2 t3 t4 bedsha_trimdac
xopamp_s vdd 0 s_y s_x s_outp s_outn vcmo s_iop off s_fold_p s_fold_n s_cmfb1 s_cmfb1 s_cmfb2 s_cmfb2 bedsha_opamp
xs1p_s vdd 0 on onb s_inp s_lp s_gs1p bedsha_bootstrap
xs1n_s vdd 0 on onb s_inn s_ln s_gs1n bedsha_bootstrap
xs3p_s vdd 0 off offb s_outp s_lp s_gs3p bedsha_bootstrap
xs3n_s vdd 0 off offb s_outn s_ln s_gs3n bedsha_bootstrap
xchp_s s_x s_lp cap_cmim w=25.78u l=25.78u
xchn_s s_y s_ln cap_cmim w=25.78u l=25.78u
xbottom_s vdd 0 s_x s_y vcmi off off bedsha_bottomplate

* the 40 MS/s capacitors as the 20 MS/s mode leaves them: their switches open, their op-amp plates at vcmi
xs1p40_s vdd 0 off offb s_inp s_lp40 s_gs1p40 bedsha_bootstrap
xs1n40_s vdd 0 off offb s_inn s_ln40 s_gs1n40 bedsha_bootstrap
xs3p40_s vdd 0 off offb s_outp s_lp40 s_gs3p40 bedsha_bootstrap
xs3n40_s vdd 0 off offb s_outn s_ln40 s_gs3n40 bedsha_bootstrap
xchp40_s s_x40 s_lp40 cap_cmim w=18.23u l=18.23u
xchn40_s s_y40 s_ln40 cap_cmim w=18.23u l=18.23u
xbottom40_s vdd 0 s_x40 s_y40 vcmi off off bedsha_bottomplate
xmode_x_s s_x40 on s_x vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xmode_y_s s_y40 on s_y vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xload_p_s s_outp 0 cap_cmim w=18.2u l=18.2u
xload_n_s s_outn 0 cap_cmim w=18.2u l=18.2u
xwire_x_s s_x 0 cparasitic c=25f
xwire_y_s s_y 0 cparasitic c=25f
xwire_lp_s s_lp 0 cparasitic c=20f
xwire_ln_s s_ln 0 cparasitic c=20f

* inputs at mid-scale from the 100 ohm driver
vin_s in_s_ideal 0 0.6
rinp_s in_s_ideal s_inp 100
rinn_s in_s_ideal s_inn 100

* S1 gates at their boosted level, as for S3 in the hold configuration
rboost_p_s s_gs1p boost_level 10meg noisy=0
rboost_n_s s_gs1n boost_level 10meg noisy=0
