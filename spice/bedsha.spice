* bedsha top level: flip-around sample-and-hold around the leaf cells

.subckt bedsha vdd vss vinp vinn voutp voutn vcmi vcmo phi1 phi2 t0 t1 t2 t3 t4

* phases
xclk vdd vss phi1 phi2 p1eb p1qb p1d p1db p1rb p2 p2b bedsha_clkgen

* sampling switches S1, gates follow the inputs
xs1p vdd vss p1d p1db vinp lp gs1p bedsha_bootstrap
xs1n vdd vss p1d p1db vinn ln gs1n bedsha_bootstrap

* flip-around switches S3, gates follow the outputs
xs3p vdd vss p2 p2b voutp lp gs3p bedsha_bootstrap
xs3n vdd vss p2 p2b voutn ln gs3n bedsha_bootstrap

* hold capacitors, 1 pF; top plate on the op-amp input, bottom plate on the driven side
xchp x lp cap_cmim w=25.78u l=25.78u
xchn y ln cap_cmim w=25.78u l=25.78u

* S2, S2' and Seq
xbottom vdd vss x y vcmi p1eb p1qb bedsha_bottomplate

* x is the inverting input for voutp, so the hold loop is negative
xopamp vdd vss y x voutp voutn vcmo iop p1rb fold_p fold_n cmfb1 cmfb1 cmfb2 cmfb2 bedsha_opamp
xtrim vdd vss fold_p fold_n vcmi vcmo idac t0 t1 t2 t3 t4 bedsha_trimdac
xbias vdd vss iop idac bedsha_bias

* estimated wire loads
xwire_x x vss cparasitic c=25f
xwire_y y vss cparasitic c=25f
xwire_lp lp vss cparasitic c=20f
xwire_ln ln vss cparasitic c=20f
xwire_outp voutp vss cparasitic c=40f
xwire_outn voutn vss cparasitic c=40f
xwire_inp vinp vss cparasitic c=20f
xwire_inn vinn vss cparasitic c=20f
xwire_p1d p1d vss cparasitic c=10f
xwire_p1db p1db vss cparasitic c=10f
xwire_p2 p2 vss cparasitic c=10f
xwire_p2b p2b vss cparasitic c=10f
xwire_p1eb p1eb vss cparasitic c=8f
xwire_p1qb p1qb vss cparasitic c=5f
xwire_p1rb p1rb vss cparasitic c=8f
xwire_iop iop vss cparasitic c=10f
xwire_idac idac vss cparasitic c=10f

.ends bedsha
