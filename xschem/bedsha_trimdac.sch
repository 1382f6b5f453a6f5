v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 550 -240 480 {}
N -280 580 -300 580 {}
N -300 580 -300 480 {}
N -300 480 -240 480 {}
N -240 480 -240 420 {}
N -240 580 -232 580 {}
N -232 580 -232 610 {}
N -232 610 -240 610 {}
N -240 610 -240 660 {}
N -360 660 -240 660 {}
N 40 100 40 170 {}
N 40 230 40 260 {}
N 40 260 40 290 {}
N 40 260 160 260 {}
N 40 350 40 380 {}
N 40 380 40 410 {}
N 40 380 160 380 {}
N 40 470 40 540 {}
N 960 170 960 20 {}
N 960 20 1800 20 {}
N 1460 170 1460 20 {}
N 1180 170 1180 60 {}
N 1180 60 1800 60 {}
N 1680 170 1680 60 {}
N 1220 200 1380 200 {}
N 1380 200 1420 200 {}
N 1360 290 1380 290 {}
N 1380 290 1380 200 {}
N 920 200 900 200 {}
N 900 200 900 340 {}
N 1720 200 1740 200 {}
N 1740 200 1740 340 {}
N 860 340 1740 340 {}
N 1280 290 1280 340 {}
N 960 230 960 260 {}
N 960 260 1180 260 {}
N 1180 260 1180 230 {}
N 1460 230 1460 260 {}
N 1460 260 1680 260 {}
N 1680 260 1680 230 {}
N 1070 260 1070 300 {}
N 1070 300 1070 390 {}
N 1570 260 1570 300 {}
N 1570 300 1570 390 {}
N 1070 450 1070 480 {}
N 1070 480 1570 480 {}
N 1570 480 1570 450 {}
N 1320 480 1320 515 {}
N 1320 515 1320 550 {}
N 1320 580 1328 580 {}
N 1328 580 1328 610 {}
N 1328 610 1320 610 {}
N 1320 610 1320 660 {}
N 860 660 1320 660 {}
N 2020 170 2020 20 {}
N 2020 20 2860 20 {}
N 2520 170 2520 20 {}
N 2240 170 2240 60 {}
N 2240 60 2860 60 {}
N 2740 170 2740 60 {}
N 2280 200 2440 200 {}
N 2440 200 2480 200 {}
N 2420 290 2440 290 {}
N 2440 290 2440 200 {}
N 1980 200 1960 200 {}
N 1960 200 1960 340 {}
N 2780 200 2800 200 {}
N 2800 200 2800 340 {}
N 1920 340 2800 340 {}
N 2340 290 2340 340 {}
N 2020 230 2020 260 {}
N 2020 260 2240 260 {}
N 2240 260 2240 230 {}
N 2520 230 2520 260 {}
N 2520 260 2740 260 {}
N 2740 260 2740 230 {}
N 2130 260 2130 300 {}
N 2130 300 2130 390 {}
N 2630 260 2630 300 {}
N 2630 300 2630 390 {}
N 2130 450 2130 480 {}
N 2130 480 2630 480 {}
N 2630 480 2630 450 {}
N 2380 480 2380 515 {}
N 2380 515 2380 550 {}
N 2380 580 2388 580 {}
N 2388 580 2388 610 {}
N 2388 610 2380 610 {}
N 2380 610 2380 660 {}
N 1920 660 2380 660 {}
N 3080 170 3080 20 {}
N 3080 20 3920 20 {}
N 3580 170 3580 20 {}
N 3300 170 3300 60 {}
N 3300 60 3920 60 {}
N 3800 170 3800 60 {}
N 3340 200 3500 200 {}
N 3500 200 3540 200 {}
N 3480 290 3500 290 {}
N 3500 290 3500 200 {}
N 3040 200 3020 200 {}
N 3020 200 3020 340 {}
N 3840 200 3860 200 {}
N 3860 200 3860 340 {}
N 2980 340 3860 340 {}
N 3400 290 3400 340 {}
N 3080 230 3080 260 {}
N 3080 260 3300 260 {}
N 3300 260 3300 230 {}
N 3580 230 3580 260 {}
N 3580 260 3800 260 {}
N 3800 260 3800 230 {}
N 3190 260 3190 300 {}
N 3190 300 3190 390 {}
N 3690 260 3690 300 {}
N 3690 300 3690 390 {}
N 3190 450 3190 480 {}
N 3190 480 3690 480 {}
N 3690 480 3690 450 {}
N 3440 480 3440 515 {}
N 3440 515 3440 550 {}
N 3440 580 3448 580 {}
N 3448 580 3448 610 {}
N 3448 610 3440 610 {}
N 3440 610 3440 660 {}
N 2980 660 3440 660 {}
N 4140 170 4140 20 {}
N 4140 20 4980 20 {}
N 4640 170 4640 20 {}
N 4360 170 4360 60 {}
N 4360 60 4980 60 {}
N 4860 170 4860 60 {}
N 4400 200 4560 200 {}
N 4560 200 4600 200 {}
N 4540 290 4560 290 {}
N 4560 290 4560 200 {}
N 4100 200 4080 200 {}
N 4080 200 4080 340 {}
N 4900 200 4920 200 {}
N 4920 200 4920 340 {}
N 4040 340 4920 340 {}
N 4460 290 4460 340 {}
N 4140 230 4140 260 {}
N 4140 260 4360 260 {}
N 4360 260 4360 230 {}
N 4640 230 4640 260 {}
N 4640 260 4860 260 {}
N 4860 260 4860 230 {}
N 4250 260 4250 300 {}
N 4250 300 4250 390 {}
N 4750 260 4750 300 {}
N 4750 300 4750 390 {}
N 4250 450 4250 480 {}
N 4250 480 4750 480 {}
N 4750 480 4750 450 {}
N 4500 480 4500 515 {}
N 4500 515 4500 550 {}
N 4500 580 4508 580 {}
N 4508 580 4508 610 {}
N 4508 610 4500 610 {}
N 4500 610 4500 660 {}
N 4040 660 4500 660 {}
N 5200 170 5200 20 {}
N 5200 20 6040 20 {}
N 5700 170 5700 20 {}
N 5420 170 5420 60 {}
N 5420 60 6040 60 {}
N 5920 170 5920 60 {}
N 5460 200 5620 200 {}
N 5620 200 5660 200 {}
N 5600 290 5620 290 {}
N 5620 290 5620 200 {}
N 5160 200 5140 200 {}
N 5140 200 5140 340 {}
N 5960 200 5980 200 {}
N 5980 200 5980 340 {}
N 5100 340 5980 340 {}
N 5520 290 5520 340 {}
N 5200 230 5200 260 {}
N 5200 260 5420 260 {}
N 5420 260 5420 230 {}
N 5700 230 5700 260 {}
N 5700 260 5920 260 {}
N 5920 260 5920 230 {}
N 5310 260 5310 300 {}
N 5310 300 5310 390 {}
N 5810 260 5810 300 {}
N 5810 300 5810 390 {}
N 5310 450 5310 480 {}
N 5310 480 5810 480 {}
N 5810 480 5810 450 {}
N 5560 480 5560 515 {}
N 5560 515 5560 550 {}
N 5560 580 5568 580 {}
N 5568 580 5568 610 {}
N 5568 610 5560 610 {}
N 5560 610 5560 660 {}
N 5100 660 5560 660 {}
C {iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 80 0 0 {name=p3 lab=fold_p}
C {iopin.sym} -700 120 0 0 {name=p4 lab=fold_n}
C {ipin.sym} -620 160 0 0 {name=p5 lab=vcmi}
C {ipin.sym} -620 200 0 0 {name=p6 lab=vcmo}
C {ipin.sym} -620 240 0 0 {name=p7 lab=ibias}
C {ipin.sym} -620 280 0 0 {name=p8 lab=t0}
C {ipin.sym} -620 320 0 0 {name=p9 lab=t1}
C {ipin.sym} -620 360 0 0 {name=p10 lab=t2}
C {ipin.sym} -620 400 0 0 {name=p11 lab=t3}
C {ipin.sym} -620 440 0 0 {name=p12 lab=t4}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 580 0 0 {name=M1 l=2u w=10u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 40 200 0 0 {name=R1 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 40 320 0 0 {name=R2 w=1e-6 l=26.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 40 440 0 0 {name=R3 w=1e-6 l=74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1320 290 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 580 0 0 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 420 0 0 {name=M11 l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 420 0 1 {name=M12 l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 200 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 1 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 1 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2380 290 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 580 0 0 {name=M20 l=2u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2110 420 0 0 {name=M21 l=2u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 420 0 1 {name=M22 l=2u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M23 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 200 0 1 {name=M24 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 200 0 1 {name=M25 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=M26 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3440 290 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 580 0 0 {name=M30 l=2u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3170 420 0 0 {name=M31 l=2u w=3.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3710 420 0 1 {name=M32 l=2u w=3.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 200 0 0 {name=M33 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 200 0 1 {name=M34 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 200 0 1 {name=M35 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 200 0 0 {name=M36 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4500 290 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 580 0 0 {name=M40 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4230 420 0 0 {name=M41 l=2u w=6.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4770 420 0 1 {name=M42 l=2u w=6.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 200 0 0 {name=M43 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 200 0 1 {name=M44 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 200 0 1 {name=M45 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 200 0 0 {name=M46 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5560 290 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 5540 580 0 0 {name=M50 l=2u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5290 420 0 0 {name=M51 l=2u w=12.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5830 420 0 1 {name=M52 l=2u w=12.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 200 0 0 {name=M53 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5940 200 0 1 {name=M54 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 200 0 1 {name=M55 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5680 200 0 0 {name=M56 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 420 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -360 660 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 40 100 0 1 {name=l3 lab=vcmi}
C {lab_pin.sym} 160 260 0 1 {name=l4 lab=tap_hi}
C {lab_pin.sym} 160 380 0 1 {name=l5 lab=tap_lo}
C {lab_pin.sym} 40 540 0 1 {name=l6 lab=vcmo}
C {lab_pin.sym} 1800 20 0 1 {name=l7 lab=fold_p}
C {lab_pin.sym} 1800 60 0 1 {name=l8 lab=fold_n}
C {lab_pin.sym} 1380 200 0 0 {name=l9 lab=tb0}
C {lab_pin.sym} 860 340 0 0 {name=l10 lab=t0}
C {lab_pin.sym} 1070 300 0 1 {name=l11 lab=dh0}
C {lab_pin.sym} 1570 300 0 0 {name=l12 lab=dl0}
C {lab_pin.sym} 1030 420 0 0 {name=l13 lab=tap_hi}
C {lab_pin.sym} 1610 420 0 1 {name=l14 lab=tap_lo}
C {lab_pin.sym} 1320 515 0 1 {name=l15 lab=tail0}
C {lab_pin.sym} 1280 580 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 860 660 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1070 420 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1570 420 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 960 200 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1680 200 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1460 200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2860 20 0 1 {name=l24 lab=fold_p}
C {lab_pin.sym} 2860 60 0 1 {name=l25 lab=fold_n}
C {lab_pin.sym} 2440 200 0 0 {name=l26 lab=tb1}
C {lab_pin.sym} 1920 340 0 0 {name=l27 lab=t1}
C {lab_pin.sym} 2130 300 0 1 {name=l28 lab=dh1}
C {lab_pin.sym} 2630 300 0 0 {name=l29 lab=dl1}
C {lab_pin.sym} 2090 420 0 0 {name=l30 lab=tap_hi}
C {lab_pin.sym} 2670 420 0 1 {name=l31 lab=tap_lo}
C {lab_pin.sym} 2380 515 0 1 {name=l32 lab=tail1}
C {lab_pin.sym} 2340 580 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 1920 660 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2130 420 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2630 420 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2740 200 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2240 200 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2520 200 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 3920 20 0 1 {name=l41 lab=fold_p}
C {lab_pin.sym} 3920 60 0 1 {name=l42 lab=fold_n}
C {lab_pin.sym} 3500 200 0 0 {name=l43 lab=tb2}
C {lab_pin.sym} 2980 340 0 0 {name=l44 lab=t2}
C {lab_pin.sym} 3190 300 0 1 {name=l45 lab=dh2}
C {lab_pin.sym} 3690 300 0 0 {name=l46 lab=dl2}
C {lab_pin.sym} 3150 420 0 0 {name=l47 lab=tap_hi}
C {lab_pin.sym} 3730 420 0 1 {name=l48 lab=tap_lo}
C {lab_pin.sym} 3440 515 0 1 {name=l49 lab=tail2}
C {lab_pin.sym} 3400 580 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 2980 660 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 3190 420 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 3690 420 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 3080 200 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 3800 200 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 3300 200 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 3580 200 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 4980 20 0 1 {name=l58 lab=fold_p}
C {lab_pin.sym} 4980 60 0 1 {name=l59 lab=fold_n}
C {lab_pin.sym} 4560 200 0 0 {name=l60 lab=tb3}
C {lab_pin.sym} 4040 340 0 0 {name=l61 lab=t3}
C {lab_pin.sym} 4250 300 0 1 {name=l62 lab=dh3}
C {lab_pin.sym} 4750 300 0 0 {name=l63 lab=dl3}
C {lab_pin.sym} 4210 420 0 0 {name=l64 lab=tap_hi}
C {lab_pin.sym} 4790 420 0 1 {name=l65 lab=tap_lo}
C {lab_pin.sym} 4500 515 0 1 {name=l66 lab=tail3}
C {lab_pin.sym} 4460 580 0 0 {name=l67 lab=ibias}
C {lab_pin.sym} 4040 660 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 4250 420 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 4750 420 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 4140 200 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 4860 200 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 4360 200 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 4640 200 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 6040 20 0 1 {name=l75 lab=fold_p}
C {lab_pin.sym} 6040 60 0 1 {name=l76 lab=fold_n}
C {lab_pin.sym} 5620 200 0 0 {name=l77 lab=tb4}
C {lab_pin.sym} 5100 340 0 0 {name=l78 lab=t4}
C {lab_pin.sym} 5310 300 0 1 {name=l79 lab=dh4}
C {lab_pin.sym} 5810 300 0 0 {name=l80 lab=dl4}
C {lab_pin.sym} 5270 420 0 0 {name=l81 lab=tap_hi}
C {lab_pin.sym} 5850 420 0 1 {name=l82 lab=tap_lo}
C {lab_pin.sym} 5560 515 0 1 {name=l83 lab=tail4}
C {lab_pin.sym} 5520 580 0 0 {name=l84 lab=ibias}
C {lab_pin.sym} 5100 660 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 5310 420 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 5810 420 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 5200 200 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 5920 200 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 5420 200 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 5700 200 0 1 {name=l91 lab=vss}
T {20 uA, 0.38 V} -230 440 0 0 0.2 0.2 {}
T {0.5u fingers as in the tails} -230 630 0 0 0.15 0.15 {}
T {0.8 V} 90 92 0 0 0.15 0.15 {}
T {0.790 V} 220 252 0 0 0.15 0.15 {}
T {0.740 V} 220 372 0 0 0.15 0.15 {}
T {0.6 V} 90 532 0 0 0.15 0.15 {}
T {7.3 uA} -30 300 0 0 0.2 0.2 {}
T {taps 50 mV apart near vcmi} -40 590 0 0 0.15 0.15 {}
T {1 uA} 1430 575 0 0 0.3 0.3 {}
T {0.42 V} 1380 508 0 0 0.15 0.15 {}
T {0.65 V} 1130 292 0 0 0.15 0.15 {}
T {0.68 V} 1475 292 0 0 0.15 0.15 {}
T {tail 1 uA per unit, the input pair current per w/l} 1350 635 0 0 0.15 0.15 {}
T {0.8u/2u unit: 2u length for monotonic codes under mismatch} 880 495 0 0 0.15 0.15 {}
T {switches scale with the cell
to keep equal drain levels} 1260 110 0 0 0.15 0.15 {}
T {vdd, vss by attribute} 1290 320 0 0 0.15 0.15 {}
T {2 uA} 2490 575 0 0 0.3 0.3 {}
T {0.42 V} 2440 508 0 0 0.15 0.15 {}
T {0.65 V} 2190 292 0 0 0.15 0.15 {}
T {0.68 V} 2535 292 0 0 0.15 0.15 {}
T {4 uA} 3550 575 0 0 0.3 0.3 {}
T {0.42 V} 3500 508 0 0 0.15 0.15 {}
T {0.65 V} 3250 292 0 0 0.15 0.15 {}
T {0.68 V} 3595 292 0 0 0.15 0.15 {}
T {8 uA} 4610 575 0 0 0.3 0.3 {}
T {0.42 V} 4560 508 0 0 0.15 0.15 {}
T {0.65 V} 4310 292 0 0 0.15 0.15 {}
T {0.68 V} 4655 292 0 0 0.15 0.15 {}
T {16 uA} 5670 575 0 0 0.3 0.3 {}
T {0.42 V} 5620 508 0 0 0.15 0.15 {}
T {0.65 V} 5370 292 0 0 0.15 0.15 {}
T {0.68 V} 5715 292 0 0 0.15 0.15 {}
T {voltages at typical and 27 C} -720 520 0 0 0.2 0.2 {}
P 4 5 -400 -60 -100 -60 -100 720 -400 720 -400 -60 {dash=5}
T {bias mirror} -390 -50 0 0 0.4 0.4 {}
P 4 5 -60 -60 770 -60 770 720 -60 720 -60 -60 {dash=5}
T {reference ladder} -50 -50 0 0 0.4 0.4 {}
P 4 5 810 -60 1850 -60 1850 720 810 720 810 -60 {dash=5}
T {bit 0} 820 -50 0 0 0.4 0.4 {}
P 4 5 1870 -60 2910 -60 2910 720 1870 720 1870 -60 {dash=5}
T {bit 1} 1880 -50 0 0 0.4 0.4 {}
P 4 5 2930 -60 3970 -60 3970 720 2930 720 2930 -60 {dash=5}
T {bit 2} 2940 -50 0 0 0.4 0.4 {}
P 4 5 3990 -60 5030 -60 5030 720 3990 720 3990 -60 {dash=5}
T {bit 3} 4000 -50 0 0 0.4 0.4 {}
P 4 5 5050 -60 6090 -60 6090 720 5050 720 5050 -60 {dash=5}
T {bit 4} 5060 -50 0 0 0.4 0.4 {}
