v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=mode40}
C {opin.sym} -700 -180 0 0 {name=p4 lab=iop}
C {opin.sym} -700 -140 0 0 {name=p5 lab=idac}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M8 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -320 -100 0 0 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -280 130 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 0 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -130 30 0 1 {name=l7 lab=vss}
T {weak pull-up, 0.3 uA once started} -420 -40 0 0 0.2 0.2 {}
T {sense: pulls x low once ng rises} -420 150 0 0 0.2 0.2 {}
T {pulls pg low until ng rises} -130 40 0 0 0.2 0.2 {}
B 4 -460 -180 -90 230 {dash=5}
T {start-up} -450 -172 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M3 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M4 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -100 0 1 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M5 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -100 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M6 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -130 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -130 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 100 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 20 260 0 0 {name=R1 w=1e-6 l=22.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=l20 lab=iop}
C {lab_pin.sym} 620 -70 0 1 {name=l21 lab=idac}
T {l 4u for supply rejection; 20 uA a branch at typical} 40 -160 0 0 0.2 0.2 {}
T {4x m1 in matched fingers} 40 140 0 0 0.2 0.2 {}
T {sets 20 uA core} 40 300 0 0 0.2 0.2 {}
B 4 -60 -190 700 330 {dash=5}
T {beta multiplier, 20 uA core} -50 -182 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=M23 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -250 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M13 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 920 -280 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 880 -250 0 0 {name=l25 lab=modeb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=M24 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -250 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=M14 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -100 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1120 -280 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1080 -250 0 0 {name=l29 lab=modeb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=M25 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -250 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M15 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -100 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1320 -280 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1280 -250 0 0 {name=l33 lab=modeb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=M26 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -250 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M16 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -100 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1520 -280 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1480 -250 0 0 {name=l37 lab=modeb}
C {lab_pin.sym} 1320 -70 0 1 {name=l38 lab=iop}
C {lab_pin.sym} 1520 -70 0 1 {name=l39 lab=idac}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M12 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l41 lab=vss}
C {sg13g2_pr/rppd.sym} 920 410 0 0 {name=R11 w=1e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 440 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l43 lab=mode40}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M11 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=M21 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 250 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1120 280 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1080 250 0 0 {name=l47 lab=mode40}
T {switches 8u/0.13u, same drop on every copy keeps the mirror 1:1} 940 -300 0 0 0.2 0.2 {}
T {half of m3 to m6: core x1.5 at equal voltages} 940 -50 0 0 0.2 0.2 {}
T {half of m2} 940 300 0 0 0.2 0.2 {}
T {twice r1} 940 450 0 0 0.2 0.2 {}
T {half of m1} 1140 140 0 0 0.2 0.2 {}
B 4 840 -330 1600 480 {dash=5}
T {half core, switched in by mode40} 850 -322 0 0 0.3 0.3 {}
C {lab_pin.sym} 20 230 0 1 {name=l48 lab=nres}
C {lab_pin.sym} -20 -70 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 180 70 0 0 {name=l50 lab=ng}
C {lab_pin.sym} -280 0 0 1 {name=l51 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -100 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 100 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1820 -130 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1820 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l56 lab=modeb}
C {lab_pin.sym} 1780 0 0 0 {name=l57 lab=mode40}
B 4 1700 -180 1900 180 {dash=5}
T {mode40 inverse} 1710 -172 0 0 0.3 0.3 {}
N -280 -70 -280 70 {lab=x}
N -280 0 -170 0 {lab=x}
N 20 130 20 230 {lab=nres}
N 20 -70 -20 -70 {lab=pg}
N -20 -70 -20 -100 {lab=pg}
N 20 -70 20 70 {lab=pg}
N -130 -30 -130 -70 {lab=pg}
N -130 -70 -20 -70 {lab=pg}
N 220 -70 220 70 {lab=ng}
N 220 70 180 70 {lab=ng}
N 180 70 180 100 {lab=ng}
N 920 -220 920 -130 {lab=s13}
N 1120 -220 1120 -130 {lab=s14}
N 1320 -220 1320 -130 {lab=s15}
N 1520 -220 1520 -130 {lab=s16}
N 920 130 920 220 {lab=d12}
N 920 280 920 380 {lab=nres2}
N 1120 130 1120 220 {lab=s11}
N 920 -70 880 -70 {lab=pg}
N 880 -70 880 -100 {lab=pg}
N 920 -70 920 70 {lab=pg}
N 1120 -70 1120 70 {lab=ng}
N 1120 70 1080 70 {lab=ng}
N 1080 70 1080 100 {lab=ng}
N -20 -100 -20 -175 {lab=pg}
N 180 -100 180 -175 {lab=pg}
N 380 -100 380 -175 {lab=pg}
N 580 -100 580 -175 {lab=pg}
N 880 -100 880 -175 {lab=pg}
N 1080 -100 1080 -175 {lab=pg}
N 1280 -100 1280 -175 {lab=pg}
N 1480 -100 1480 -175 {lab=pg}
N -20 -175 180 -175 {lab=pg}
N 180 -175 380 -175 {lab=pg}
N 380 -175 580 -175 {lab=pg}
N 580 -175 880 -175 {lab=pg}
N 880 -175 1080 -175 {lab=pg}
N 1080 -175 1280 -175 {lab=pg}
N 1280 -175 1480 -175 {lab=pg}
N -20 100 -20 180 {lab=ng}
N 180 100 180 180 {lab=ng}
N -320 100 -320 180 {lab=ng}
N 1080 100 1080 180 {lab=ng}
N 880 250 880 180 {lab=ng}
N -320 180 -20 180 {lab=ng}
N -20 180 180 180 {lab=ng}
N 180 180 880 180 {lab=ng}
N 880 180 1080 180 {lab=ng}
N 1820 -70 1820 70 {lab=modeb}
N 1780 -100 1780 100 {lab=mode40}
