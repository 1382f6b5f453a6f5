* sample configuration beside the hold one: S1, S2, S2' and Seq closed, S3 open, first stage reset;
* its own bias, DAC and op-amp, so that x and y carry the op-amp's input capacitance
xbias_s vdd 0 s_iop s_idac bedsha_bias
xtrim_s vdd 0 s_fold_p s_fold_n vcmi vcmo s_idac t0 t1 t2 t3 t4 bedsha_trimdac
xopamp_s vdd 0 s_y s_x s_outp s_outn vcmo s_iop off s_fold_p s_fold_n s_cmfb1 s_cmfb1 s_cmfb2 s_cmfb2 bedsha_opamp
xs1p_s vdd 0 on onb s_inp s_lp s_gs1p bedsha_bootstrap
xs1n_s vdd 0 on onb s_inn s_ln s_gs1n bedsha_bootstrap
xs3p_s vdd 0 off offb s_outp s_lp s_gs3p bedsha_bootstrap
xs3n_s vdd 0 off offb s_outn s_ln s_gs3n bedsha_bootstrap
xchp_s s_x s_lp cap_cmim w=25.78u l=25.78u
xchn_s s_y s_ln cap_cmim w=25.78u l=25.78u
xbottom_s vdd 0 s_x s_y vcmi off off bedsha_bottomplate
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
