* bedsha top level: flip-around sample-and-hold around the leaf cells

.subckt bedsha vdd vss vinp vinn voutp voutn vcmi vcmo phi1 phi2 t0 t1 t2 t3 t4 mode40

* phases
xclk vdd vss phi1 phi2 p1eb p1qb p1d p1db p1rb p2 p2b bedsha_clkgen

* sampling switches S1, gates follow the inputs
xs1p vdd vss p1d p1db vinp lp gs1p bedsha_bootstrap
xs1n vdd vss p1d p1db vinn ln gs1n bedsha_bootstrap

* flip-around switches S3, gates follow the outputs; enabled in the 20 MS/s mode only, so that the 1 pF
* capacitors float in the 40 MS/s mode and S1 alone keeps their plates from drifting
xs3p vdd vss p2_20 p2b_20 voutp lp gs3p bedsha_bootstrap
xs3n vdd vss p2_20 p2b_20 voutn ln gs3n bedsha_bootstrap

* hold capacitors, 1 pF; top plate on the op-amp input, bottom plate on the driven side
xchp x lp cap_cmim w=25.78u l=25.78u
xchn y ln cap_cmim w=25.78u l=25.78u

* S2, S2' and Seq
xbottom vdd vss x y vcmi p1eb p1qb bedsha_bottomplate

* x is the inverting input for voutp, so the hold loop is negative
xopamp vdd vss y x voutp voutn vcmo iop p1rb fold_p fold_n cmfb1 cmfb1 cmfb2 cmfb2 bedsha_opamp
xtrim vdd vss fold_p fold_n vcmi vcmo idac t0 t1 t2 t3 t4 bedsha_trimdac
xbias vdd vss mode40 iop idac bedsha_bias

* mode gating
xmode_inv modeb mode40 vdd vss sg13g2_inv_1
xgate_p2_20 p2_20 p2b mode40 vdd vss sg13g2_nor2_2
xgate_p2b_20 p2b_20 p2_20 vdd vss sg13g2_inv_2
xgate_p1d_40 p1d_40 p1db modeb vdd vss sg13g2_nor2_2
xgate_p1db_40 p1db_40 p1d_40 vdd vss sg13g2_inv_2
xgate_p2_40 p2_40 p2b modeb vdd vss sg13g2_nor2_2
xgate_p2b_40 p2b_40 p2_40 vdd vss sg13g2_inv_2

* S2, S2' and Seq of the 40 MS/s capacitors are held on in the 20 MS/s mode, so x40 and y40 sit at vcmi
xgate_p1eb_40 p1eb_40 p1eb mode40 vdd vss sg13g2_and2_2
xgate_p1qb_40 p1qb_40 p1qb mode40 vdd vss sg13g2_and2_1

* 40 MS/s hold capacitors, 0.5 pF, with their own S1, S3, S2, S2' and Seq
xs1p40 vdd vss p1d_40 p1db_40 vinp lp40 gs1p40 bedsha_bootstrap
xs1n40 vdd vss p1d_40 p1db_40 vinn ln40 gs1n40 bedsha_bootstrap
xs3p40 vdd vss p2_40 p2b_40 voutp lp40 gs3p40 bedsha_bootstrap
xs3n40 vdd vss p2_40 p2b_40 voutn ln40 gs3n40 bedsha_bootstrap
xchp40 x40 lp40 cap_cmim w=18.23u l=18.23u
xchn40 y40 ln40 cap_cmim w=18.23u l=18.23u
xbottom40 vdd vss x40 y40 vcmi p1eb_40 p1qb_40 bedsha_bottomplate

* output reset in the 40 MS/s sample phase, so that each hold starts near zero and not from the level before;
* wide, because neither device of the gate conducts well at 0.6 V at slow and -40 C
xreset_n voutp p1d_40 voutn vss sg13_lv_nmos w=12u l=0.13u ng=2 m=1
xreset_p voutp p1db_40 voutn vdd sg13_lv_pmos w=24u l=0.13u ng=4 m=1

* mode switches, PMOS because x sits at 0.8 V; off in the 20 MS/s mode, where they add about 10 fF at x and y
xmode_x x40 modeb x vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xmode_y y40 modeb y vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1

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
xwire_x40 x40 vss cparasitic c=10f
xwire_y40 y40 vss cparasitic c=10f
xwire_lp40 lp40 vss cparasitic c=15f
xwire_ln40 ln40 vss cparasitic c=15f
xwire_p2_20 p2_20 vss cparasitic c=10f
xwire_p2b_20 p2b_20 vss cparasitic c=10f
xwire_p1d_40 p1d_40 vss cparasitic c=10f
xwire_p1db_40 p1db_40 vss cparasitic c=10f
xwire_p2_40 p2_40 vss cparasitic c=10f
xwire_p2b_40 p2b_40 vss cparasitic c=10f
xwire_p1eb_40 p1eb_40 vss cparasitic c=8f
xwire_p1qb_40 p1qb_40 vss cparasitic c=5f

.ends bedsha
