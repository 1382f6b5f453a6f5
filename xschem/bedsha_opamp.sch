v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 0 1320 0 {}
N 20 420 1320 420 {}
N 120 350 128 350 {}
N 128 350 128 380 {}
N 128 380 120 380 {}
N 120 180 120 140 {}
N 120 240 120 320 {}
N 120 380 120 420 {}
N 320 70 328 70 {}
N 328 70 328 40 {}
N 328 40 320 40 {}
N 320 350 328 350 {}
N 328 350 328 380 {}
N 328 380 320 380 {}
N 320 40 320 0 {}
N 280 70 260 70 {}
N 260 70 260 120 {}
N 260 120 320 120 {}
N 320 100 320 180 {}
N 320 240 320 320 {}
N 320 380 320 420 {}
N 520 70 528 70 {}
N 528 70 528 40 {}
N 528 40 520 40 {}
N 720 70 728 70 {}
N 728 70 728 40 {}
N 728 40 720 40 {}
N 520 350 528 350 {}
N 528 350 528 380 {}
N 528 380 520 380 {}
N 520 40 520 0 {}
N 720 40 720 0 {}
N 520 100 520 180 {}
N 720 100 720 130 {}
N 720 130 520 130 {}
N 480 210 460 210 {}
N 460 210 460 160 {}
N 460 160 520 160 {}
N 520 240 520 320 {}
N 520 380 520 420 {}
N 920 70 928 70 {}
N 928 70 928 40 {}
N 928 40 920 40 {}
N 920 350 928 350 {}
N 928 350 928 380 {}
N 928 380 920 380 {}
N 920 40 920 0 {}
N 920 100 920 180 {}
N 880 210 860 210 {}
N 860 210 860 160 {}
N 860 160 920 160 {}
N 920 240 920 320 {}
N 920 380 920 420 {}
N 1120 70 1128 70 {}
N 1128 70 1128 40 {}
N 1128 40 1120 40 {}
N 1120 350 1128 350 {}
N 1128 350 1128 380 {}
N 1128 380 1120 380 {}
N 1120 40 1120 0 {}
N 1120 100 1120 180 {}
N 1080 210 1060 210 {}
N 1060 210 1060 260 {}
N 1060 260 1120 260 {}
N 1120 240 1120 320 {}
N 1120 380 1120 420 {}
N 1320 70 1328 70 {}
N 1328 70 1328 40 {}
N 1328 40 1320 40 {}
N 1320 210 1328 210 {}
N 1328 210 1328 240 {}
N 1328 240 1320 240 {}
N 1320 40 1320 0 {}
N 1320 100 1320 180 {}
N 1280 210 1260 210 {}
N 1260 210 1260 160 {}
N 1260 160 1320 160 {}
N 1320 240 1320 420 {}
N 1560 0 2330 0 {}
N 1560 560 2330 560 {}
N 1690 70 1698 70 {}
N 1698 70 1698 40 {}
N 1698 40 1690 40 {}
N 2330 70 2322 70 {}
N 2322 70 2322 40 {}
N 2322 40 2330 40 {}
N 1690 490 1698 490 {}
N 1698 490 1698 520 {}
N 1698 520 1690 520 {}
N 2330 490 2322 490 {}
N 2322 490 2322 520 {}
N 2322 520 2330 520 {}
N 1690 40 1690 0 {}
N 1690 100 1690 180 {}
N 1690 240 1690 320 {}
N 1690 380 1690 460 {}
N 1690 520 1690 560 {}
N 2330 40 2330 0 {}
N 2330 100 2330 180 {}
N 2330 240 2330 320 {}
N 2330 380 2330 460 {}
N 2330 520 2330 560 {}
N 1910 180 1910 140 {}
N 1910 140 1690 140 {}
N 2110 180 2110 140 {}
N 2110 140 2330 140 {}
N 1910 240 1910 280 {}
N 1910 280 2110 280 {}
N 2110 280 2110 240 {}
N 2010 490 2018 490 {}
N 2018 490 2018 520 {}
N 2018 520 2010 520 {}
N 2010 320 2010 280 {}
N 2010 380 2010 460 {}
N 2010 520 2010 560 {}
N 2680 0 3210 0 {}
N 2680 560 3210 560 {}
N 2810 70 2818 70 {}
N 2818 70 2818 40 {}
N 2818 40 2810 40 {}
N 2810 490 2818 490 {}
N 2818 490 2818 520 {}
N 2818 520 2810 520 {}
N 2810 40 2810 0 {}
N 2810 100 2810 460 {}
N 2810 520 2810 560 {}
N 2810 280 3010 280 {}
N 3010 280 3010 300 {}
N 3010 360 3010 400 {}
N 3210 70 3218 70 {}
N 3218 70 3218 40 {}
N 3218 40 3210 40 {}
N 3210 490 3218 490 {}
N 3218 490 3218 520 {}
N 3218 520 3210 520 {}
N 3210 40 3210 0 {}
N 3210 100 3210 460 {}
N 3210 520 3210 560 {}
N 3210 280 3410 280 {}
N 3410 280 3410 300 {}
N 3410 360 3410 400 {}
N 280 800 740 800 {}
N 660 1290 740 1290 {}
N 280 840 280 800 {}
N 440 840 440 800 {}
N 320 870 340 870 {}
N 340 870 340 800 {}
N 400 870 380 870 {}
N 380 870 380 800 {}
N 280 900 280 980 {}
N 440 900 440 980 {}
N 320 1010 400 1010 {}
N 360 1010 360 1050 {}
N 280 1040 280 1080 {}
N 280 1080 440 1080 {}
N 440 1080 440 1040 {}
N 920 1010 912 1010 {}
N 912 1010 912 980 {}
N 912 980 920 980 {}
N 1060 1010 1068 1010 {}
N 1068 1010 1068 980 {}
N 1068 980 1060 980 {}
N 920 980 920 940 {}
N 920 940 1060 940 {}
N 1060 940 1060 980 {}
N 960 1010 1020 1010 {}
N 990 1010 990 1060 {}
N 920 1040 920 1120 {}
N 1060 1040 1060 1220 {}
N 1060 1220 920 1220 {}
N 920 1220 920 1180 {}
N 740 1080 748 1080 {}
N 748 1080 748 1050 {}
N 748 1050 740 1050 {}
N 740 1220 748 1220 {}
N 748 1220 748 1250 {}
N 748 1250 740 1250 {}
N 740 1050 740 800 {}
N 740 1250 740 1290 {}
N 740 1110 740 1190 {}
N 740 1150 880 1150 {}
N 700 1080 680 1080 {}
N 680 1080 680 1220 {}
N 680 1220 700 1220 {}
N 680 1150 640 1150 {}
N 1400 800 1960 800 {}
N 1400 1500 1960 1500 {}
N 1400 1010 1392 1010 {}
N 1392 1010 1392 980 {}
N 1392 980 1400 980 {}
N 1720 1010 1728 1010 {}
N 1728 1010 1728 980 {}
N 1728 980 1720 980 {}
N 1400 980 1400 800 {}
N 1720 980 1720 800 {}
N 1440 1010 1680 1010 {}
N 1460 1010 1460 1060 {}
N 1460 1060 1400 1060 {}
N 1400 1290 1408 1290 {}
N 1408 1290 1408 1320 {}
N 1408 1320 1400 1320 {}
N 1400 1040 1400 1120 {}
N 1400 1180 1400 1260 {}
N 1400 1320 1400 1500 {}
N 1720 1040 1720 1120 {}
N 1760 1150 1920 1150 {}
N 1780 1150 1780 1100 {}
N 1780 1100 1720 1100 {}
N 1720 1180 1720 1260 {}
N 1760 1290 1920 1290 {}
N 1780 1290 1780 1240 {}
N 1780 1240 1720 1240 {}
N 1720 1430 1728 1430 {}
N 1728 1430 1728 1460 {}
N 1728 1460 1720 1460 {}
N 1520 1430 1528 1430 {}
N 1528 1430 1528 1460 {}
N 1528 1460 1520 1460 {}
N 1720 1320 1720 1400 {}
N 1720 1360 1520 1360 {}
N 1520 1360 1520 1400 {}
N 1720 1460 1720 1500 {}
N 1520 1460 1520 1500 {}
N 1960 870 1968 870 {}
N 1968 870 1968 840 {}
N 1968 840 1960 840 {}
N 1960 1430 1968 1430 {}
N 1968 1430 1968 1460 {}
N 1968 1460 1960 1460 {}
N 1960 840 1960 800 {}
N 1960 900 1960 980 {}
N 1960 1040 1960 1120 {}
N 1960 1180 1960 1260 {}
N 1960 1320 1960 1400 {}
N 1960 1460 1960 1500 {}
N 2370 800 2510 800 {}
N 2370 1250 3010 1250 {}
N 2510 870 2518 870 {}
N 2518 870 2518 840 {}
N 2518 840 2510 840 {}
N 2510 840 2510 800 {}
N 2410 980 2410 940 {}
N 2410 940 2610 940 {}
N 2610 940 2610 980 {}
N 2510 900 2510 940 {}
N 2410 1150 2402 1150 {}
N 2402 1150 2402 1180 {}
N 2402 1180 2410 1180 {}
N 2610 1150 2618 1150 {}
N 2618 1150 2618 1180 {}
N 2618 1180 2610 1180 {}
N 2410 1040 2410 1120 {}
N 2450 1150 2570 1150 {}
N 2470 1150 2470 1100 {}
N 2470 1100 2410 1100 {}
N 2610 1040 2610 1120 {}
N 2410 1180 2410 1250 {}
N 2610 1180 2610 1250 {}
N 2610 1080 2950 1080 {}
N 2950 1080 2950 1150 {}
N 2950 1150 2970 1150 {}
N 2790 1080 2790 1100 {}
N 2790 1160 2790 1250 {}
N 3010 1150 3018 1150 {}
N 3018 1150 3018 1180 {}
N 3018 1180 3010 1180 {}
N 3010 1120 3010 1010 {}
N 3010 1180 3010 1250 {}
N 660 1750 1370 1750 {}
N 660 2370 1590 2370 {}
N 700 1870 700 1840 {}
N 700 1930 700 1990 {}
N 700 2050 700 2370 {}
N 1070 1820 1078 1820 {}
N 1078 1820 1078 1790 {}
N 1078 1790 1070 1790 {}
N 700 1960 930 1960 {}
N 1070 1790 1070 1750 {}
N 970 1930 970 1890 {}
N 970 1890 1170 1890 {}
N 1170 1890 1170 1930 {}
N 1070 1850 1070 1890 {}
N 970 2100 978 2100 {}
N 978 2100 978 2130 {}
N 978 2130 970 2130 {}
N 1170 2100 1162 2100 {}
N 1162 2100 1162 2130 {}
N 1162 2130 1170 2130 {}
N 970 1990 970 2070 {}
N 930 2100 910 2100 {}
N 910 2100 910 2050 {}
N 910 2050 970 2050 {}
N 1170 1990 1170 2070 {}
N 1230 2100 1230 2050 {}
N 1230 2050 1170 2050 {}
N 1370 2100 1378 2100 {}
N 1378 2100 1378 2130 {}
N 1378 2130 1370 2130 {}
N 1370 1820 1378 1820 {}
N 1378 1820 1378 1790 {}
N 1378 1790 1370 1790 {}
N 1210 2100 1330 2100 {}
N 1370 1790 1370 1750 {}
N 1330 1820 1310 1820 {}
N 1310 1820 1310 1870 {}
N 1310 1870 1370 1870 {}
N 1370 1850 1370 2070 {}
N 970 2130 970 2370 {}
N 1170 2130 1170 2370 {}
N 1370 2130 1370 2370 {}
N 1920 1830 1920 1870 {}
N 1920 1930 1920 1990 {}
N 1920 2050 1920 2090 {}
N 1920 1770 1920 1740 {}
N 1920 1740 1690 1740 {}
N 1690 1740 1690 1800 {}
N 1920 2150 1920 2180 {}
N 1920 2180 1690 2180 {}
N 1690 2180 1690 2120 {}
N 1690 1860 1690 1960 {}
N 1690 1960 1690 2060 {}
N 1590 1960 1920 1960 {}
N 1590 1960 1590 2230 {}
N 1590 2290 1590 2370 {}
C {iopin.sym} -330 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -330 480 0 0 {name=p2 lab=vss}
C {ipin.sym} -250 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -250 100 0 0 {name=p4 lab=inn}
C {opin.sym} 3640 260 0 0 {name=p5 lab=outp}
C {opin.sym} 3640 300 0 0 {name=p6 lab=outn}
C {ipin.sym} -250 140 0 0 {name=p7 lab=vcmo}
C {ipin.sym} -250 180 0 0 {name=p8 lab=ibias}
C {ipin.sym} -250 220 0 0 {name=p9 lab=p1rb}
C {iopin.sym} -330 280 0 0 {name=p10 lab=fold_p}
C {iopin.sym} -330 320 0 0 {name=p11 lab=fold_n}
C {opin.sym} 3640 1090 0 0 {name=p12 lab=cmfb1_out}
C {ipin.sym} -250 380 0 0 {name=p13 lab=cmfb1_in}
C {opin.sym} 3640 1850 0 0 {name=p14 lab=cmfb2_out}
C {ipin.sym} -250 420 0 0 {name=p15 lab=cmfb2_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 210 0 0 {name=Mb0c l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=Mb0 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 210 0 0 {name=Mb1c l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=Mb1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 70 0 0 {name=Mb2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 70 0 0 {name=Mb5 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 210 0 0 {name=Mb6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=Mb7 l=1u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 350 0 0 {name=Mb8 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 210 0 0 {name=Mb9 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 70 0 0 {name=Mb10 l=1u w=11u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 70 0 0 {name=Mb14 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 70 0 0 {name=Ms1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 210 0 0 {name=Mb15 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=Mb16 l=1u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 70 0 0 {name=Mb17 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 210 0 0 {name=Mb18 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 490 0 0 {name=M0 l=1u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 350 0 0 {name=M0c l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1890 210 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2130 210 0 1 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1010 0 1 {name=Md1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1010 0 0 {name=Md2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 70 0 0 {name=M5 l=1u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 70 0 1 {name=M6 l=1u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 210 0 0 {name=M3 l=0.5u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 210 0 1 {name=M4 l=0.5u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 350 0 0 {name=M7 l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 350 0 1 {name=M8 l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 490 0 0 {name=M9 l=2u w=196u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 490 0 1 {name=M10 l=2u w=196u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 870 0 1 {name=Mc1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 870 0 0 {name=Mc2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1010 0 1 {name=Mr1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1010 0 0 {name=Mr2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1080 0 0 {name=Mri1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1220 0 0 {name=Mri2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1150 0 0 {name=Mr3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1150 0 0 {name=Mb19c l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1290 0 0 {name=Mb19 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1010 0 1 {name=Mb20 l=4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1010 0 0 {name=Mb13 l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1150 0 1 {name=M22 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1290 0 1 {name=M18 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1430 0 0 {name=M15 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1430 0 0 {name=M16 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1290 0 0 {name=M17 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1430 0 0 {name=M19 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1150 0 0 {name=M21 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1010 0 0 {name=M20c l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 870 0 0 {name=M20 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2790 490 0 0 {name=M11 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3190 490 0 0 {name=M12 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2790 70 0 0 {name=M13 l=0.5u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3190 70 0 0 {name=M14 l=0.5u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3010 330 0 0 {name=C1 model=cap_cmim w=30e-6 l=32.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3410 330 0 0 {name=C2 model=cap_cmim w=30e-6 l=32.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1920 1800 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1920 1900 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1920 2120 2 1 {name=R3 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1920 2020 2 1 {name=R4 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1590 2260 0 0 {name=R5 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 1900 0 1 {name=R6 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 2020 0 1 {name=R7 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1690 1830 0 0 {name=C3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1690 2090 2 1 {name=C4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1820 0 0 {name=Mc0 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 1960 0 1 {name=M23 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1960 0 0 {name=M24 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 2100 0 1 {name=M25 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 2100 0 0 {name=M26 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 2100 0 0 {name=M27 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1820 0 0 {name=M28 l=0.5u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2490 870 0 0 {name=Mt0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2630 1010 0 1 {name=Mt23 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2390 1010 0 0 {name=Mt24 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2430 1150 0 1 {name=Mt25 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2590 1150 0 0 {name=Mt26 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2990 1150 0 0 {name=Mt27 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2790 1130 0 0 {name=C6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 420 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 120 210 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 140 0 1 {name=l4 lab=ibias}
C {lab_pin.sym} 80 210 0 0 {name=l5 lab=vtc}
C {lab_pin.sym} 80 350 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 120 280 0 1 {name=l7 lab=b0s}
T {low-voltage cascode, tail ratio exact} 130 248 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 210 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 280 210 0 0 {name=l10 lab=vtc}
C {lab_pin.sym} 320 280 0 1 {name=l11 lab=b1s}
C {lab_pin.sym} 280 350 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 520 210 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 480 70 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 680 70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 600 130 0 1 {name=l16 lab=vtc}
C {lab_pin.sym} 520 280 0 1 {name=l17 lab=ytc}
C {lab_pin.sym} 480 350 0 0 {name=l18 lab=ibias}
T {start-up leak, opens the vtc loop} 730 108 0 0 0.15 0.15 {}
T {sets tail-sink vds near vdsat} 530 248 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 210 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 880 70 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 920 140 0 1 {name=l21 lab=vbcn}
C {lab_pin.sym} 920 280 0 1 {name=l22 lab=ync}
C {lab_pin.sym} 880 350 0 0 {name=l23 lab=vrep}
T {gate on vrep, keeps sink vds flat} 930 388 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 210 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1080 70 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 1120 140 0 1 {name=l26 lab=ypc}
C {lab_pin.sym} 1120 290 0 1 {name=l27 lab=vbcp}
C {lab_pin.sym} 1080 350 0 0 {name=l28 lab=ibias}
T {narrow, sets folding-source vds} 1130 268 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 70 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 1320 150 0 1 {name=l30 lab=vrep}
T {replica of m11 at 1/8, sets the second-stage current} 1330 248 0 0 0.15 0.15 {}
P 4 5 -60 -60 1450 -60 1450 460 -60 460 -60 -60 {dash=5}
T {bias} -50 -50 0 0 0.4 0.4 {}
C {lab_pin.sym} 1560 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1560 560 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1690 210 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2330 210 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1690 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2330 350 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1650 70 0 0 {name=l37 lab=cmfb1_in}
C {lab_pin.sym} 1650 210 0 0 {name=l38 lab=vbcp}
C {lab_pin.sym} 1650 350 0 0 {name=l39 lab=vbcn}
C {lab_pin.sym} 1650 490 0 0 {name=l40 lab=vbs}
C {lab_pin.sym} 2370 70 0 1 {name=l41 lab=cmfb1_in}
C {lab_pin.sym} 2370 210 0 1 {name=l42 lab=vbcp}
C {lab_pin.sym} 2370 350 0 1 {name=l43 lab=vbcn}
C {lab_pin.sym} 2370 490 0 1 {name=l44 lab=vbs}
C {lab_pin.sym} 1690 280 0 1 {name=l45 lab=o1p}
C {lab_pin.sym} 2330 280 0 0 {name=l46 lab=o1n}
C {lab_pin.sym} 1690 420 0 1 {name=l47 lab=sp}
C {lab_pin.sym} 2330 420 0 0 {name=l48 lab=sn}
C {lab_pin.sym} 1910 210 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2110 210 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1910 140 0 1 {name=l51 lab=fold_p}
C {lab_pin.sym} 2110 140 0 0 {name=l52 lab=fold_n}
C {lab_pin.sym} 1870 210 0 0 {name=l53 lab=inp}
C {lab_pin.sym} 2150 210 0 1 {name=l54 lab=inn}
C {lab_pin.sym} 1910 280 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 2010 350 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2010 420 0 1 {name=l57 lab=tailc}
C {lab_pin.sym} 1970 350 0 0 {name=l58 lab=vtc}
C {lab_pin.sym} 1970 490 0 0 {name=l59 lab=ibias}
T {cmfb1 share, a third of the fold current} 1700 108 0 0 0.15 0.15 {}
T {wide for gm, gain margin} 1700 388 0 0 0.15 0.15 {}
T {l 2u, vov near 0.2 V at slow and 125 C} 1700 528 0 0 0.15 0.15 {}
T {20 um2, contract with the trim dac} 1920 248 0 0 0.15 0.15 {}
T {tail cascode, isolates x from fold cm} 2020 388 0 0 0.15 0.15 {}
T {10x ibias} 2020 528 0 0 0.15 0.15 {}
P 4 5 1500 -60 2470 -60 2470 590 1500 590 1500 -60 {dash=5}
T {folding sources, cascodes and sinks} 1510 -50 0 0 0.4 0.4 {}
P 4 5 1820 160 2200 160 2200 545 1820 545 1820 160 {dash=5}
T {input pair and tail} 1830 520 0 0 0.3 0.3 {}
C {lab_pin.sym} 2680 0 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2680 560 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2770 70 0 0 {name=l62 lab=cmfb2_in}
C {lab_pin.sym} 2770 490 0 0 {name=l63 lab=o1p}
C {lab_pin.sym} 3010 280 0 1 {name=l64 lab=outp}
C {lab_pin.sym} 3010 400 0 1 {name=l65 lab=sp}
C {lab_pin.sym} 3170 70 0 0 {name=l66 lab=cmfb2_in}
C {lab_pin.sym} 3170 490 0 0 {name=l67 lab=o1n}
C {lab_pin.sym} 3410 280 0 1 {name=l68 lab=outn}
C {lab_pin.sym} 3410 400 0 1 {name=l69 lab=sn}
T {wide for 0.85 V at 1.08 V, 1.4x current for phase margin} 2820 108 0 0 0.15 0.15 {}
T {l 1u, o1 near 0.45-0.5 V} 2820 528 0 0 0.15 0.15 {}
T {1.45 pF cascode compensation} 3025 368 0 0 0.15 0.15 {}
P 4 5 2620 -60 3520 -60 3520 590 2620 590 2620 -60 {dash=5}
T {second stage} 2630 -50 0 0 0.4 0.4 {}
C {lab_pin.sym} 280 800 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 660 1290 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 280 870 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 440 870 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 280 1010 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 440 1010 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 280 940 0 0 {name=l76 lab=fold_p}
C {lab_pin.sym} 440 940 0 1 {name=l77 lab=fold_n}
C {lab_pin.sym} 360 1050 0 0 {name=l78 lab=vcmo}
C {lab_pin.sym} 280 1080 0 0 {name=l79 lab=tail}
T {slew clamp, off in normal operation} 270 906 0 1 0.15 0.15 {}
T {dummy, takes the tail if x falls below vcmo} 270 1046 0 1 0.15 0.15 {}
C {lab_pin.sym} 980 940 0 1 {name=l80 lab=rmid}
C {lab_pin.sym} 990 1060 0 1 {name=l81 lab=p1rb}
C {lab_pin.sym} 920 1150 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 920 1080 0 0 {name=l83 lab=o1p}
C {lab_pin.sym} 1060 1080 0 1 {name=l84 lab=o1n}
C {lab_pin.sym} 780 1150 0 1 {name=l85 lab=p1r}
C {lab_pin.sym} 640 1150 0 0 {name=l86 lab=p1rb}
T {body at midpoint} 910 1046 0 1 0.15 0.15 {}
T {nmos branch, conducts at o1 near 0.45 V} 930 1232 0 0 0.15 0.15 {}
P 4 5 60 740 1190 740 1190 1330 60 1330 60 740 {dash=5}
T {first-stage reset and slew clamps} 70 750 0 0 0.4 0.4 {}
C {lab_pin.sym} 1400 800 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1400 1500 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1520 1010 0 1 {name=l89 lab=vbr}
C {lab_pin.sym} 1400 1150 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1360 1150 0 0 {name=l91 lab=vtc}
C {lab_pin.sym} 1400 1220 0 1 {name=l92 lab=b19s}
C {lab_pin.sym} 1360 1290 0 0 {name=l93 lab=ibias}
C {lab_pin.sym} 1720 1150 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1720 1290 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1960 1150 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1960 1290 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1720 1070 0 0 {name=l98 lab=vx}
C {lab_pin.sym} 1720 1210 0 0 {name=l99 lab=vb1}
C {lab_pin.sym} 1620 1360 0 1 {name=l100 lab=ns}
C {lab_pin.sym} 1680 1430 0 0 {name=l101 lab=o1p}
C {lab_pin.sym} 1480 1430 0 0 {name=l102 lab=o1n}
C {lab_pin.sym} 1960 1010 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1920 870 0 0 {name=l104 lab=cmfb1_out}
C {lab_pin.sym} 1960 940 0 1 {name=l105 lab=c20}
C {lab_pin.sym} 1920 1010 0 0 {name=l106 lab=vbcp}
C {lab_pin.sym} 1960 1080 0 1 {name=l107 lab=cmfb1_out}
C {lab_pin.sym} 1960 1220 0 1 {name=l108 lab=d17}
C {lab_pin.sym} 1960 1360 0 1 {name=l109 lab=nr}
C {lab_pin.sym} 1920 1430 0 0 {name=l110 lab=vrep}
T {l 4u, cmfb1 reference current} 1730 1048 0 0 0.15 0.15 {}
T {deep triode cm sense} 1730 1468 0 0 0.15 0.15 {}
T {triode, w15 + w16} 1970 1468 0 0 0.15 0.15 {}
T {holds vds17 equal to vds18} 1970 1188 0 0 0.15 0.15 {}
T {low-voltage cascode, source ratio 6} 1970 1048 0 0 0.15 0.15 {}
P 4 5 1270 740 2120 740 2120 1530 1270 1530 1270 740 {dash=5}
T {first-stage cmfb, deep triode} 1280 750 0 0 0.4 0.4 {}
C {lab_pin.sym} 2370 800 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2370 1250 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 2470 870 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 2410 1010 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 2610 1010 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2370 1010 0 0 {name=l116 lab=cmref}
C {lab_pin.sym} 2650 1010 0 1 {name=l117 lab=cmsen}
C {lab_pin.sym} 2410 940 0 0 {name=l118 lab=ttail}
C {lab_pin.sym} 2410 1080 0 0 {name=l119 lab=tb}
C {lab_pin.sym} 2710 1080 0 1 {name=l120 lab=ti}
C {lab_pin.sym} 3010 1010 0 1 {name=l121 lab=cmfb2_out}
T {0.25 uA, slow trim of the output cm} 2520 908 0 0 0.15 0.15 {}
T {l 16u, tb above 4 ut at 125 C} 2400 1188 0 1 0.15 0.15 {}
T {trim integrator} 2805 1168 0 0 0.15 0.15 {}
P 4 5 2260 740 3140 740 3140 1280 2260 1280 2260 740 {dash=5}
T {trim integrator} 2270 750 0 0 0.4 0.4 {}
C {lab_pin.sym} 660 1750 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 660 2370 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 700 1840 0 1 {name=l124 lab=vcmo}
C {lab_pin.sym} 970 1960 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1170 1960 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 760 1960 0 1 {name=l127 lab=cmref}
C {lab_pin.sym} 1030 1820 0 0 {name=l128 lab=vbp}
C {lab_pin.sym} 970 1890 0 0 {name=l129 lab=ctail}
C {lab_pin.sym} 1210 1960 0 1 {name=l130 lab=cmsen}
C {lab_pin.sym} 970 2030 0 1 {name=l131 lab=nb}
C {lab_pin.sym} 1170 2030 0 0 {name=l132 lab=na}
C {lab_pin.sym} 1370 1960 0 1 {name=l133 lab=cmfb2_out}
T {proportional path} 1380 2138 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 1850 0 0 {name=l134 lab=rsp}
C {lab_pin.sym} 1920 2070 0 0 {name=l135 lab=rsn}
C {lab_pin.sym} 1690 1740 0 0 {name=l136 lab=outp}
C {lab_pin.sym} 1690 2180 0 0 {name=l137 lab=outn}
C {lab_pin.sym} 1590 1960 0 0 {name=l138 lab=cmsen}
T {50k units, cm divider 0.5} 1935 1728 0 0 0.15 0.15 {}
T {feedforward across the cm divider} 1675 1790 0 1 0.15 0.15 {}
P 4 5 0 1690 2620 1690 2620 2400 0 2400 0 1690 {dash=5}
T {second-stage cmfb} 10 1700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 70 0 0 {name=M5a l=2u w=220u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1610 40 1610 0 {}
N 1610 100 1610 140 {}
N 1610 140 1690 140 {}
N 1610 70 1618 70 {}
N 1618 70 1618 40 {}
N 1618 40 1610 40 {}
C {lab_pin.sym} 1570 70 0 0 {name=l139 lab=vbf}
C {sg13g2_pr/sg13_lv_pmos.sym} 2430 70 0 1 {name=M6a l=2u w=220u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2330 0 2410 0 {}
N 2410 40 2410 0 {}
N 2410 100 2410 140 {}
N 2330 140 2410 140 {}
N 2410 70 2402 70 {}
N 2402 70 2402 40 {}
N 2402 40 2410 40 {}
C {lab_pin.sym} 2450 70 0 1 {name=l140 lab=vbf}
T {l 2u fixed share, 2/3 of the fold current} 1450 -30 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2560 0 0 {name=Mb24 l=1u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 2560 0 0 {name=l141 lab=vbp}
C {lab_pin.sym} 120 2530 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 120 2560 0 1 {name=l143 lab=vdd}
N 120 2590 120 2670 {}
C {lab_pin.sym} 120 2630 0 1 {name=l144 lab=vbs}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2700 0 0 {name=Mb23c l=0.5u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2700 0 0 {name=l145 lab=vbcn}
C {lab_pin.sym} 120 2700 0 1 {name=l146 lab=vss}
N 120 2730 120 2810 {}
C {lab_pin.sym} 120 2770 0 1 {name=l147 lab=b23s}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2840 0 0 {name=Mb23 l=2u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2840 0 0 {name=l148 lab=vbs}
C {lab_pin.sym} 120 2840 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 120 2870 0 1 {name=l150 lab=vss}
T {1.5x ibias} 160 2520 0 0 0.15 0.15 {}
T {replica of m7, vds of mb23 as m9's} 160 2660 0 0 0.15 0.15 {}
T {m9 and m10 at 7x, same finger} 160 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2560 0 0 {name=Mb22 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2560 0 0 {name=l151 lab=vbf}
C {lab_pin.sym} 720 2530 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 720 2560 0 1 {name=l153 lab=vdd}
N 720 2590 720 2670 {}
C {lab_pin.sym} 720 2630 0 1 {name=l154 lab=vbf}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2700 0 0 {name=Mb21c l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2700 0 0 {name=l155 lab=vtc}
C {lab_pin.sym} 720 2700 0 1 {name=l156 lab=vss}
N 720 2730 720 2810 {}
C {lab_pin.sym} 720 2770 0 1 {name=l157 lab=b21s}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2840 0 0 {name=Mb21 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2840 0 0 {name=l158 lab=ibias}
C {lab_pin.sym} 720 2840 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 720 2870 0 1 {name=l160 lab=vss}
T {m5a and m6a at 11x, same finger} 760 2520 0 0 0.15 0.15 {}
T {1x ibias} 760 2800 0 0 0.15 0.15 {}
P 4 5 -60 2440 1200 2440 1200 2900 -60 2900 -60 2440 {dash=5}
T {fold source and sink bias} -50 2450 0 0 0.4 0.4 {}
