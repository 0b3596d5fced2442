v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase buffers and DAC decode} 0 -420 0 0 0.6 0.6 {}
T {Gp1: gate ahead of the buffers, bias_en next to the output} -100 400 0 0 0.2 0.2 {}
T {Dp11: first stage, light load on the gate} 720 232 0 0 0.2 0.2 {}
T {Dp12: taper} 960 196 0 0 0.2 0.2 {}
T {Dp13: drives about 0.5 pF of switch gates} 1200 196 0 0 0.2 0.2 {}
T {Dp14: taper, one stage short to line up} 960 572 0 0 0.2 0.2 {}
T {Dp15: drives about 0.5 pF of switch gates} 1200 572 0 0 0.2 0.2 {}
T {Gp1e: as Gp1} -100 1200 0 0 0.2 0.2 {}
T {Dp1e: sized as Dp1} 960 1372 0 0 0.2 0.2 {}
T {Gp2: as Gp1} -100 2000 0 0 0.2 0.2 {}
T {Dp2: sized as Dp1} 960 2172 0 0 0.2 0.2 {}
T {Gp2e: as Gp1} -100 2800 0 0 0.2 0.2 {}
T {Dp2e: sized as Dp1} 960 2972 0 0 0.2 0.2 {}
T {Idhi1, Iqhi: light load on the comparator} 2250 232 0 0 0.2 0.2 {}
T {Idhi2: drives the macro pin} 2600 196 0 0 0.2 0.2 {}
T {as the qhi path} 2250 932 0 0 0.2 0.2 {}
T {Gselp: p2 and qhi} 1900 1900 0 0 0.2 0.2 {}
T {Dselp: sized as Dp1} 3220 2072 0 0 0.2 0.2 {}
T {Gsel0: p2 and qlo and not qhi} 1900 2800 0 0 0.2 0.2 {}
T {Dsel0: sized as Dp1} 3220 2872 0 0 0.2 0.2 {}
T {Gseln: p2 and not qlo and not qhi} 1900 3600 0 0 0.2 0.2 {}
T {Dseln: sized as Dp1} 3220 3672 0 0 0.2 0.2 {}
T {qhi takes priority, so one select at most is high} 2000 1330 0 0 0.2 0.2 {}
T {Cw_ capacitors are estimated wire loads.} 0 -360 0 0 0.2 0.2 {}
N 20 -80 20 -30 {}
N 20 0 80 0 {}
N 280 -80 280 -30 {}
N 280 30 280 70 {}
N 280 0 340 0 {}
N 20 70 280 70 {}
N 20 70 20 110 {}
N 20 140 80 140 {}
N 20 170 20 210 {}
N 20 240 80 240 {}
N 20 270 20 370 {}
N 280 -80 780 -80 {}
N 620 70 740 70 {}
N 780 -80 780 -30 {}
N 780 170 780 220 {}
N 780 70 780 110 {}
N 740 70 740 140 {}
N 780 0 840 0 {}
N 780 140 840 140 {}
N 1020 -80 1020 -30 {}
N 1020 170 1020 220 {}
N 1020 70 1020 110 {}
N 980 70 980 140 {}
N 1020 0 1080 0 {}
N 1020 140 1080 140 {}
N 1260 -80 1260 -30 {}
N 1260 170 1260 220 {}
N 1260 70 1260 110 {}
N 1220 70 1220 140 {}
N 1260 0 1320 0 {}
N 1260 140 1320 140 {}
N 1020 260 1020 310 {}
N 1020 510 1020 560 {}
N 1020 410 1020 450 {}
N 980 410 980 480 {}
N 1020 340 1080 340 {}
N 1020 480 1080 480 {}
N 1260 260 1260 310 {}
N 1260 510 1260 560 {}
N 1260 410 1260 450 {}
N 1220 410 1220 480 {}
N 1260 340 1320 340 {}
N 1260 480 1320 480 {}
N 620 70 620 410 {}
N 620 410 980 410 {}
N 780 70 980 70 {}
N 1020 70 1220 70 {}
N 1020 410 1220 410 {}
N 1260 -80 1320 -80 {}
N 1260 220 1320 220 {}
N 1260 260 1320 260 {}
N 1260 560 1320 560 {}
N 1440 70 1560 70 {}
N 1440 70 1440 100 {}
N 1440 410 1560 410 {}
N 1440 410 1440 440 {}
N 20 720 20 770 {}
N 20 800 80 800 {}
N 280 720 280 770 {}
N 280 830 280 870 {}
N 280 800 340 800 {}
N 20 870 280 870 {}
N 20 870 20 910 {}
N 20 940 80 940 {}
N 20 970 20 1010 {}
N 20 1040 80 1040 {}
N 20 1070 20 1170 {}
N 280 720 780 720 {}
N 620 870 740 870 {}
N 780 720 780 770 {}
N 780 970 780 1020 {}
N 780 870 780 910 {}
N 740 870 740 940 {}
N 780 800 840 800 {}
N 780 940 840 940 {}
N 1020 720 1020 770 {}
N 1020 970 1020 1020 {}
N 1020 870 1020 910 {}
N 980 870 980 940 {}
N 1020 800 1080 800 {}
N 1020 940 1080 940 {}
N 1260 720 1260 770 {}
N 1260 970 1260 1020 {}
N 1260 870 1260 910 {}
N 1220 870 1220 940 {}
N 1260 800 1320 800 {}
N 1260 940 1320 940 {}
N 1020 1060 1020 1110 {}
N 1020 1310 1020 1360 {}
N 1020 1210 1020 1250 {}
N 980 1210 980 1280 {}
N 1020 1140 1080 1140 {}
N 1020 1280 1080 1280 {}
N 1260 1060 1260 1110 {}
N 1260 1310 1260 1360 {}
N 1260 1210 1260 1250 {}
N 1220 1210 1220 1280 {}
N 1260 1140 1320 1140 {}
N 1260 1280 1320 1280 {}
N 620 870 620 1210 {}
N 620 1210 980 1210 {}
N 780 870 980 870 {}
N 1020 870 1220 870 {}
N 1020 1210 1220 1210 {}
N 1260 720 1320 720 {}
N 1260 1020 1320 1020 {}
N 1260 1060 1320 1060 {}
N 1260 1360 1320 1360 {}
N 1440 870 1560 870 {}
N 1440 870 1440 900 {}
N 1440 1210 1560 1210 {}
N 1440 1210 1440 1240 {}
N 20 1520 20 1570 {}
N 20 1600 80 1600 {}
N 280 1520 280 1570 {}
N 280 1630 280 1670 {}
N 280 1600 340 1600 {}
N 20 1670 280 1670 {}
N 20 1670 20 1710 {}
N 20 1740 80 1740 {}
N 20 1770 20 1810 {}
N 20 1840 80 1840 {}
N 20 1870 20 1970 {}
N 280 1520 780 1520 {}
N 620 1670 740 1670 {}
N 780 1520 780 1570 {}
N 780 1770 780 1820 {}
N 780 1670 780 1710 {}
N 740 1670 740 1740 {}
N 780 1600 840 1600 {}
N 780 1740 840 1740 {}
N 1020 1520 1020 1570 {}
N 1020 1770 1020 1820 {}
N 1020 1670 1020 1710 {}
N 980 1670 980 1740 {}
N 1020 1600 1080 1600 {}
N 1020 1740 1080 1740 {}
N 1260 1520 1260 1570 {}
N 1260 1770 1260 1820 {}
N 1260 1670 1260 1710 {}
N 1220 1670 1220 1740 {}
N 1260 1600 1320 1600 {}
N 1260 1740 1320 1740 {}
N 1020 1860 1020 1910 {}
N 1020 2110 1020 2160 {}
N 1020 2010 1020 2050 {}
N 980 2010 980 2080 {}
N 1020 1940 1080 1940 {}
N 1020 2080 1080 2080 {}
N 1260 1860 1260 1910 {}
N 1260 2110 1260 2160 {}
N 1260 2010 1260 2050 {}
N 1220 2010 1220 2080 {}
N 1260 1940 1320 1940 {}
N 1260 2080 1320 2080 {}
N 620 1670 620 2010 {}
N 620 2010 980 2010 {}
N 780 1670 980 1670 {}
N 1020 1670 1220 1670 {}
N 1020 2010 1220 2010 {}
N 1260 1520 1320 1520 {}
N 1260 1820 1320 1820 {}
N 1260 1860 1320 1860 {}
N 1260 2160 1320 2160 {}
N 1440 1670 1560 1670 {}
N 1440 1670 1440 1700 {}
N 1440 2010 1560 2010 {}
N 1440 2010 1440 2040 {}
N 20 2320 20 2370 {}
N 20 2400 80 2400 {}
N 280 2320 280 2370 {}
N 280 2430 280 2470 {}
N 280 2400 340 2400 {}
N 20 2470 280 2470 {}
N 20 2470 20 2510 {}
N 20 2540 80 2540 {}
N 20 2570 20 2610 {}
N 20 2640 80 2640 {}
N 20 2670 20 2770 {}
N 280 2320 780 2320 {}
N 620 2470 740 2470 {}
N 780 2320 780 2370 {}
N 780 2570 780 2620 {}
N 780 2470 780 2510 {}
N 740 2470 740 2540 {}
N 780 2400 840 2400 {}
N 780 2540 840 2540 {}
N 1020 2320 1020 2370 {}
N 1020 2570 1020 2620 {}
N 1020 2470 1020 2510 {}
N 980 2470 980 2540 {}
N 1020 2400 1080 2400 {}
N 1020 2540 1080 2540 {}
N 1260 2320 1260 2370 {}
N 1260 2570 1260 2620 {}
N 1260 2470 1260 2510 {}
N 1220 2470 1220 2540 {}
N 1260 2400 1320 2400 {}
N 1260 2540 1320 2540 {}
N 1020 2660 1020 2710 {}
N 1020 2910 1020 2960 {}
N 1020 2810 1020 2850 {}
N 980 2810 980 2880 {}
N 1020 2740 1080 2740 {}
N 1020 2880 1080 2880 {}
N 1260 2660 1260 2710 {}
N 1260 2910 1260 2960 {}
N 1260 2810 1260 2850 {}
N 1220 2810 1220 2880 {}
N 1260 2740 1320 2740 {}
N 1260 2880 1320 2880 {}
N 620 2470 620 2810 {}
N 620 2810 980 2810 {}
N 780 2470 980 2470 {}
N 1020 2470 1220 2470 {}
N 1020 2810 1220 2810 {}
N 1260 2320 1320 2320 {}
N 1260 2620 1320 2620 {}
N 1260 2660 1320 2660 {}
N 1260 2960 1320 2960 {}
N 1440 2470 1560 2470 {}
N 1440 2470 1440 2500 {}
N 1440 2810 1560 2810 {}
N 1440 2810 1440 2840 {}
N 2420 -80 2420 -30 {}
N 2420 170 2420 220 {}
N 2420 70 2420 110 {}
N 2380 70 2380 140 {}
N 2420 0 2480 0 {}
N 2420 140 2480 140 {}
N 2660 -80 2660 -30 {}
N 2660 170 2660 220 {}
N 2660 70 2660 110 {}
N 2620 70 2620 140 {}
N 2660 0 2720 0 {}
N 2660 140 2720 140 {}
N 2660 260 2660 310 {}
N 2660 510 2660 560 {}
N 2660 410 2660 450 {}
N 2620 410 2620 480 {}
N 2660 340 2720 340 {}
N 2660 480 2720 480 {}
N 2240 70 2380 70 {}
N 2240 70 2240 410 {}
N 2240 410 2620 410 {}
N 2420 70 2620 70 {}
N 2660 70 2900 70 {}
N 2660 410 2800 410 {}
N 2660 -80 2720 -80 {}
N 2660 220 2720 220 {}
N 2660 260 2720 260 {}
N 2660 560 2720 560 {}
N 2420 620 2420 670 {}
N 2420 870 2420 920 {}
N 2420 770 2420 810 {}
N 2380 770 2380 840 {}
N 2420 700 2480 700 {}
N 2420 840 2480 840 {}
N 2660 620 2660 670 {}
N 2660 870 2660 920 {}
N 2660 770 2660 810 {}
N 2620 770 2620 840 {}
N 2660 700 2720 700 {}
N 2660 840 2720 840 {}
N 2660 960 2660 1010 {}
N 2660 1210 2660 1260 {}
N 2660 1110 2660 1150 {}
N 2620 1110 2620 1180 {}
N 2660 1040 2720 1040 {}
N 2660 1180 2720 1180 {}
N 2240 770 2380 770 {}
N 2240 770 2240 1110 {}
N 2240 1110 2620 1110 {}
N 2420 770 2620 770 {}
N 2660 770 2900 770 {}
N 2660 1110 2800 1110 {}
N 2660 620 2720 620 {}
N 2660 920 2720 920 {}
N 2660 960 2720 960 {}
N 2660 1260 2720 1260 {}
N 2020 1420 2020 1470 {}
N 2020 1500 2080 1500 {}
N 2280 1420 2280 1470 {}
N 2280 1530 2280 1570 {}
N 2280 1500 2340 1500 {}
N 2020 1570 2280 1570 {}
N 2020 1570 2020 1610 {}
N 2020 1640 2080 1640 {}
N 2020 1670 2020 1710 {}
N 2020 1740 2080 1740 {}
N 2020 1770 2020 1870 {}
N 2280 1420 3040 1420 {}
N 2880 1570 3000 1570 {}
N 3040 1420 3040 1470 {}
N 3040 1670 3040 1720 {}
N 3040 1570 3040 1610 {}
N 3000 1570 3000 1640 {}
N 3040 1500 3100 1500 {}
N 3040 1640 3100 1640 {}
N 3280 1420 3280 1470 {}
N 3280 1670 3280 1720 {}
N 3280 1570 3280 1610 {}
N 3240 1570 3240 1640 {}
N 3280 1500 3340 1500 {}
N 3280 1640 3340 1640 {}
N 3520 1420 3520 1470 {}
N 3520 1670 3520 1720 {}
N 3520 1570 3520 1610 {}
N 3480 1570 3480 1640 {}
N 3520 1500 3580 1500 {}
N 3520 1640 3580 1640 {}
N 3280 1760 3280 1810 {}
N 3280 2010 3280 2060 {}
N 3280 1910 3280 1950 {}
N 3240 1910 3240 1980 {}
N 3280 1840 3340 1840 {}
N 3280 1980 3340 1980 {}
N 3520 1760 3520 1810 {}
N 3520 2010 3520 2060 {}
N 3520 1910 3520 1950 {}
N 3480 1910 3480 1980 {}
N 3520 1840 3580 1840 {}
N 3520 1980 3580 1980 {}
N 2880 1570 2880 1910 {}
N 2880 1910 3240 1910 {}
N 3040 1570 3240 1570 {}
N 3280 1570 3480 1570 {}
N 3280 1910 3480 1910 {}
N 3520 1420 3580 1420 {}
N 3520 1720 3580 1720 {}
N 3520 1760 3580 1760 {}
N 3520 2060 3580 2060 {}
N 3700 1570 3820 1570 {}
N 3700 1570 3700 1600 {}
N 3700 1910 3820 1910 {}
N 3700 1910 3700 1940 {}
N 2020 2220 2020 2270 {}
N 2020 2300 2080 2300 {}
N 2280 2220 2280 2270 {}
N 2280 2330 2280 2370 {}
N 2280 2300 2340 2300 {}
N 2540 2220 2540 2270 {}
N 2540 2330 2540 2370 {}
N 2540 2300 2600 2300 {}
N 2280 2370 2540 2370 {}
N 2020 2370 2020 2410 {}
N 2020 2440 2080 2440 {}
N 2020 2470 2020 2510 {}
N 2020 2540 2080 2540 {}
N 2020 2570 2020 2610 {}
N 2020 2640 2080 2640 {}
N 2020 2670 2020 2770 {}
N 2540 2220 3040 2220 {}
N 2880 2370 3000 2370 {}
N 3040 2220 3040 2270 {}
N 3040 2470 3040 2520 {}
N 3040 2370 3040 2410 {}
N 3000 2370 3000 2440 {}
N 3040 2300 3100 2300 {}
N 3040 2440 3100 2440 {}
N 3280 2220 3280 2270 {}
N 3280 2470 3280 2520 {}
N 3280 2370 3280 2410 {}
N 3240 2370 3240 2440 {}
N 3280 2300 3340 2300 {}
N 3280 2440 3340 2440 {}
N 3520 2220 3520 2270 {}
N 3520 2470 3520 2520 {}
N 3520 2370 3520 2410 {}
N 3480 2370 3480 2440 {}
N 3520 2300 3580 2300 {}
N 3520 2440 3580 2440 {}
N 3280 2560 3280 2610 {}
N 3280 2810 3280 2860 {}
N 3280 2710 3280 2750 {}
N 3240 2710 3240 2780 {}
N 3280 2640 3340 2640 {}
N 3280 2780 3340 2780 {}
N 3520 2560 3520 2610 {}
N 3520 2810 3520 2860 {}
N 3520 2710 3520 2750 {}
N 3480 2710 3480 2780 {}
N 3520 2640 3580 2640 {}
N 3520 2780 3580 2780 {}
N 2880 2370 2880 2710 {}
N 2880 2710 3240 2710 {}
N 3040 2370 3240 2370 {}
N 3280 2370 3480 2370 {}
N 3280 2710 3480 2710 {}
N 3520 2220 3580 2220 {}
N 3520 2520 3580 2520 {}
N 3520 2560 3580 2560 {}
N 3520 2860 3580 2860 {}
N 3700 2370 3820 2370 {}
N 3700 2370 3700 2400 {}
N 3700 2710 3820 2710 {}
N 3700 2710 3700 2740 {}
N 2020 3020 2020 3070 {}
N 2020 3100 2080 3100 {}
N 2280 3020 2280 3070 {}
N 2280 3130 2280 3170 {}
N 2280 3100 2340 3100 {}
N 2540 3020 2540 3070 {}
N 2540 3130 2540 3170 {}
N 2540 3100 2600 3100 {}
N 2280 3170 2540 3170 {}
N 2020 3170 2020 3210 {}
N 2020 3240 2080 3240 {}
N 2020 3270 2020 3310 {}
N 2020 3340 2080 3340 {}
N 2020 3370 2020 3410 {}
N 2020 3440 2080 3440 {}
N 2020 3470 2020 3570 {}
N 2540 3020 3040 3020 {}
N 2880 3170 3000 3170 {}
N 3040 3020 3040 3070 {}
N 3040 3270 3040 3320 {}
N 3040 3170 3040 3210 {}
N 3000 3170 3000 3240 {}
N 3040 3100 3100 3100 {}
N 3040 3240 3100 3240 {}
N 3280 3020 3280 3070 {}
N 3280 3270 3280 3320 {}
N 3280 3170 3280 3210 {}
N 3240 3170 3240 3240 {}
N 3280 3100 3340 3100 {}
N 3280 3240 3340 3240 {}
N 3520 3020 3520 3070 {}
N 3520 3270 3520 3320 {}
N 3520 3170 3520 3210 {}
N 3480 3170 3480 3240 {}
N 3520 3100 3580 3100 {}
N 3520 3240 3580 3240 {}
N 3280 3360 3280 3410 {}
N 3280 3610 3280 3660 {}
N 3280 3510 3280 3550 {}
N 3240 3510 3240 3580 {}
N 3280 3440 3340 3440 {}
N 3280 3580 3340 3580 {}
N 3520 3360 3520 3410 {}
N 3520 3610 3520 3660 {}
N 3520 3510 3520 3550 {}
N 3480 3510 3480 3580 {}
N 3520 3440 3580 3440 {}
N 3520 3580 3580 3580 {}
N 2880 3170 2880 3510 {}
N 2880 3510 3240 3510 {}
N 3040 3170 3240 3170 {}
N 3280 3170 3480 3170 {}
N 3280 3510 3480 3510 {}
N 3520 3020 3580 3020 {}
N 3520 3320 3580 3320 {}
N 3520 3360 3580 3360 {}
N 3520 3660 3580 3660 {}
N 3700 3170 3820 3170 {}
N 3700 3170 3700 3200 {}
N 3700 3510 3820 3510 {}
N 3700 3510 3700 3540 {}
N -400 -340 -360 -340 {}
N -400 -320 -360 -320 {}
N -400 -300 -360 -300 {}
N -400 -280 -360 -280 {}
N -400 -260 -360 -260 {}
N -400 -200 -340 -200 {}
N -400 -160 -340 -160 {}
N -40 -80 20 -80 {}
N 20 -80 280 -80 {}
N 20 30 20 70 {}
N 740 0 740 70 {}
N 700 220 780 220 {}
N 780 -80 1020 -80 {}
N 780 220 1020 220 {}
N 1020 -80 1260 -80 {}
N 1020 220 1260 220 {}
N 940 260 1020 260 {}
N 940 560 1020 560 {}
N 1020 260 1260 260 {}
N 1020 560 1260 560 {}
N 280 70 620 70 {}
N 980 340 980 410 {}
N 780 30 780 70 {}
N 980 0 980 70 {}
N 1020 30 1020 70 {}
N 1220 0 1220 70 {}
N 1020 370 1020 410 {}
N 1220 340 1220 410 {}
N 1260 30 1260 70 {}
N 1260 70 1440 70 {}
N 1260 370 1260 410 {}
N 1260 410 1440 410 {}
N -40 720 20 720 {}
N 20 720 280 720 {}
N 20 830 20 870 {}
N 740 800 740 870 {}
N 700 1020 780 1020 {}
N 780 720 1020 720 {}
N 780 1020 1020 1020 {}
N 1020 720 1260 720 {}
N 1020 1020 1260 1020 {}
N 940 1060 1020 1060 {}
N 940 1360 1020 1360 {}
N 1020 1060 1260 1060 {}
N 1020 1360 1260 1360 {}
N 280 870 620 870 {}
N 980 1140 980 1210 {}
N 780 830 780 870 {}
N 980 800 980 870 {}
N 1020 830 1020 870 {}
N 1220 800 1220 870 {}
N 1020 1170 1020 1210 {}
N 1220 1140 1220 1210 {}
N 1260 830 1260 870 {}
N 1260 870 1440 870 {}
N 1260 1170 1260 1210 {}
N 1260 1210 1440 1210 {}
N -40 1520 20 1520 {}
N 20 1520 280 1520 {}
N 20 1630 20 1670 {}
N 740 1600 740 1670 {}
N 700 1820 780 1820 {}
N 780 1520 1020 1520 {}
N 780 1820 1020 1820 {}
N 1020 1520 1260 1520 {}
N 1020 1820 1260 1820 {}
N 940 1860 1020 1860 {}
N 940 2160 1020 2160 {}
N 1020 1860 1260 1860 {}
N 1020 2160 1260 2160 {}
N 280 1670 620 1670 {}
N 980 1940 980 2010 {}
N 780 1630 780 1670 {}
N 980 1600 980 1670 {}
N 1020 1630 1020 1670 {}
N 1220 1600 1220 1670 {}
N 1020 1970 1020 2010 {}
N 1220 1940 1220 2010 {}
N 1260 1630 1260 1670 {}
N 1260 1670 1440 1670 {}
N 1260 1970 1260 2010 {}
N 1260 2010 1440 2010 {}
N -40 2320 20 2320 {}
N 20 2320 280 2320 {}
N 20 2430 20 2470 {}
N 740 2400 740 2470 {}
N 700 2620 780 2620 {}
N 780 2320 1020 2320 {}
N 780 2620 1020 2620 {}
N 1020 2320 1260 2320 {}
N 1020 2620 1260 2620 {}
N 940 2660 1020 2660 {}
N 940 2960 1020 2960 {}
N 1020 2660 1260 2660 {}
N 1020 2960 1260 2960 {}
N 280 2470 620 2470 {}
N 980 2740 980 2810 {}
N 780 2430 780 2470 {}
N 980 2400 980 2470 {}
N 1020 2430 1020 2470 {}
N 1220 2400 1220 2470 {}
N 1020 2770 1020 2810 {}
N 1220 2740 1220 2810 {}
N 1260 2430 1260 2470 {}
N 1260 2470 1440 2470 {}
N 1260 2770 1260 2810 {}
N 1260 2810 1440 2810 {}
N 2320 -80 2420 -80 {}
N 2320 220 2420 220 {}
N 2420 -80 2660 -80 {}
N 2420 220 2660 220 {}
N 2560 260 2660 260 {}
N 2560 560 2660 560 {}
N 2380 0 2380 70 {}
N 2000 70 2240 70 {}
N 2620 340 2620 410 {}
N 2420 30 2420 70 {}
N 2620 0 2620 70 {}
N 2660 30 2660 70 {}
N 2660 370 2660 410 {}
N 2320 620 2420 620 {}
N 2320 920 2420 920 {}
N 2420 620 2660 620 {}
N 2420 920 2660 920 {}
N 2560 960 2660 960 {}
N 2560 1260 2660 1260 {}
N 2380 700 2380 770 {}
N 2000 770 2240 770 {}
N 2620 1040 2620 1110 {}
N 2420 730 2420 770 {}
N 2620 700 2620 770 {}
N 2660 730 2660 770 {}
N 2660 1070 2660 1110 {}
N 1960 1420 2020 1420 {}
N 2020 1420 2280 1420 {}
N 2020 1530 2020 1570 {}
N 3000 1500 3000 1570 {}
N 2960 1720 3040 1720 {}
N 3040 1420 3280 1420 {}
N 3040 1720 3280 1720 {}
N 3280 1420 3520 1420 {}
N 3280 1720 3520 1720 {}
N 3200 1760 3280 1760 {}
N 3200 2060 3280 2060 {}
N 3280 1760 3520 1760 {}
N 3280 2060 3520 2060 {}
N 2280 1570 2880 1570 {}
N 3240 1840 3240 1910 {}
N 3040 1530 3040 1570 {}
N 3240 1500 3240 1570 {}
N 3280 1530 3280 1570 {}
N 3480 1500 3480 1570 {}
N 3280 1870 3280 1910 {}
N 3480 1840 3480 1910 {}
N 3520 1530 3520 1570 {}
N 3520 1570 3700 1570 {}
N 3520 1870 3520 1910 {}
N 3520 1910 3700 1910 {}
N 1960 2220 2020 2220 {}
N 2020 2220 2280 2220 {}
N 2020 2370 2280 2370 {}
N 2280 2220 2540 2220 {}
N 3000 2300 3000 2370 {}
N 2960 2520 3040 2520 {}
N 3040 2220 3280 2220 {}
N 3040 2520 3280 2520 {}
N 3280 2220 3520 2220 {}
N 3280 2520 3520 2520 {}
N 3200 2560 3280 2560 {}
N 3200 2860 3280 2860 {}
N 3280 2560 3520 2560 {}
N 3280 2860 3520 2860 {}
N 2540 2370 2880 2370 {}
N 3240 2640 3240 2710 {}
N 3040 2330 3040 2370 {}
N 3240 2300 3240 2370 {}
N 3280 2330 3280 2370 {}
N 3480 2300 3480 2370 {}
N 3280 2670 3280 2710 {}
N 3480 2640 3480 2710 {}
N 3520 2330 3520 2370 {}
N 3520 2370 3700 2370 {}
N 3520 2670 3520 2710 {}
N 3520 2710 3700 2710 {}
N 1960 3020 2020 3020 {}
N 2020 3020 2280 3020 {}
N 2020 3170 2280 3170 {}
N 2280 3020 2540 3020 {}
N 3000 3100 3000 3170 {}
N 2960 3320 3040 3320 {}
N 3040 3020 3280 3020 {}
N 3040 3320 3280 3320 {}
N 3280 3020 3520 3020 {}
N 3280 3320 3520 3320 {}
N 3200 3360 3280 3360 {}
N 3200 3660 3280 3660 {}
N 3280 3360 3520 3360 {}
N 3280 3660 3520 3660 {}
N 2540 3170 2880 3170 {}
N 3240 3440 3240 3510 {}
N 3040 3130 3040 3170 {}
N 3240 3100 3240 3170 {}
N 3280 3130 3280 3170 {}
N 3480 3100 3480 3170 {}
N 3280 3470 3280 3510 {}
N 3480 3440 3480 3510 {}
N 3520 3130 3520 3170 {}
N 3520 3170 3700 3170 {}
N 3520 3470 3520 3510 {}
N 3520 3510 3700 3510 {}
N 2020 2330 2020 2370 {}
N 2020 3130 2020 3170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Gp1p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=Gp1p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l3 sig_type=std_logic lab=p1in}
C {lab_pin.sym} 340 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=Gp1n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l5 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 80 140 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Gp1n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l7 sig_type=std_logic lab=p1in}
C {lab_pin.sym} 80 240 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -80 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 340 70 0 0 {name=l11 sig_type=std_logic lab=p1_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=Dp11p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 140 0 0 {name=Dp11n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 140 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Dp12p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 140 0 0 {name=Dp12n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 140 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=Dp13p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 140 0 0 {name=Dp13n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 140 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 340 0 0 {name=Dp14p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=Dp14n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 340 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 480 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 340 0 0 {name=Dp15p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 480 0 0 {name=Dp15n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 340 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 480 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 890 70 0 0 {name=l22 sig_type=std_logic lab=Dp1_a}
C {lab_wire.sym} 1130 70 0 0 {name=l23 sig_type=std_logic lab=Dp1_b}
C {lab_wire.sym} 1130 410 0 0 {name=l24 sig_type=std_logic lab=Dp1_c}
C {lab_pin.sym} 700 220 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 260 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 560 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 130 0 0 {name=Cw_p1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1440 160 0 0 {name=l28 sig_type=std_logic lab=vss}
C {opin.sym} 1560 70 0 0 {name=p1 lab=p1}
C {sg13g2_pr/cap_cpara.sym} 1440 470 0 0 {name=Cw_p1b model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1440 500 0 0 {name=l29 sig_type=std_logic lab=vss}
C {opin.sym} 1560 410 0 0 {name=p2 lab=p1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Gp1ep1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l30 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 80 800 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=Gp1ep2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l32 sig_type=std_logic lab=p1ein}
C {lab_pin.sym} 340 800 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=Gp1en1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 940 0 0 {name=l34 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 80 940 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Gp1en2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l36 sig_type=std_logic lab=p1ein}
C {lab_pin.sym} 80 1040 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1170 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 720 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 340 870 0 0 {name=l40 sig_type=std_logic lab=p1e_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 800 0 0 {name=Dp1e1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 940 0 0 {name=Dp1e1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 800 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 940 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=Dp1e2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 940 0 0 {name=Dp1e2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 800 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 940 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=Dp1e3p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 940 0 0 {name=Dp1e3n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 800 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 940 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1140 0 0 {name=Dp1e4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1280 0 0 {name=Dp1e4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1140 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1280 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1140 0 0 {name=Dp1e5p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1280 0 0 {name=Dp1e5n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1140 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_wire.sym} 890 870 0 0 {name=l51 sig_type=std_logic lab=Dp1e_a}
C {lab_wire.sym} 1130 870 0 0 {name=l52 sig_type=std_logic lab=Dp1e_b}
C {lab_wire.sym} 1130 1210 0 0 {name=l53 sig_type=std_logic lab=Dp1e_c}
C {lab_pin.sym} 700 1020 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1060 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1360 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 930 0 0 {name=Cw_p1e model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1440 960 0 0 {name=l57 sig_type=std_logic lab=vss}
C {opin.sym} 1560 870 0 0 {name=p3 lab=p1e}
C {sg13g2_pr/cap_cpara.sym} 1440 1270 0 0 {name=Cw_p1eb model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1440 1300 0 0 {name=l58 sig_type=std_logic lab=vss}
C {opin.sym} 1560 1210 0 0 {name=p4 lab=p1eb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Gp2p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l59 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 80 1600 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1600 0 0 {name=Gp2p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1600 0 0 {name=l61 sig_type=std_logic lab=p2in}
C {lab_pin.sym} 340 1600 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=Gp2n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1740 0 0 {name=l63 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 80 1740 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=Gp2n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1840 0 0 {name=l65 sig_type=std_logic lab=p2in}
C {lab_pin.sym} 80 1840 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1970 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 1520 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 340 1670 0 0 {name=l69 sig_type=std_logic lab=p2_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1600 0 0 {name=Dp21p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1740 0 0 {name=Dp21n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1600 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1740 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=Dp22p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1740 0 0 {name=Dp22n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1600 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1740 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1600 0 0 {name=Dp23p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1740 0 0 {name=Dp23n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1600 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1740 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1940 0 0 {name=Dp24p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2080 0 0 {name=Dp24n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1940 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 2080 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1940 0 0 {name=Dp25p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2080 0 0 {name=Dp25n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1940 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2080 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_wire.sym} 890 1670 0 0 {name=l80 sig_type=std_logic lab=Dp2_a}
C {lab_wire.sym} 1130 1670 0 0 {name=l81 sig_type=std_logic lab=Dp2_b}
C {lab_wire.sym} 1130 2010 0 0 {name=l82 sig_type=std_logic lab=Dp2_c}
C {lab_pin.sym} 700 1820 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1860 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2160 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1730 0 0 {name=Cw_p2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1440 1760 0 0 {name=l86 sig_type=std_logic lab=vss}
C {opin.sym} 1560 1670 0 0 {name=p5 lab=p2}
C {sg13g2_pr/cap_cpara.sym} 1440 2070 0 0 {name=Cw_p2b model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1440 2100 0 0 {name=l87 sig_type=std_logic lab=vss}
C {opin.sym} 1560 2010 0 0 {name=p6 lab=p2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Gp2ep1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l88 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 80 2400 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2400 0 0 {name=Gp2ep2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2400 0 0 {name=l90 sig_type=std_logic lab=p2ein}
C {lab_pin.sym} 340 2400 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2540 0 0 {name=Gp2en1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2540 0 0 {name=l92 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 80 2540 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=Gp2en2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2640 0 0 {name=l94 sig_type=std_logic lab=p2ein}
C {lab_pin.sym} 80 2640 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2770 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 2320 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 340 2470 0 0 {name=l98 sig_type=std_logic lab=p2e_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2400 0 0 {name=Dp2e1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2540 0 0 {name=Dp2e1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2400 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2540 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=Dp2e2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2540 0 0 {name=Dp2e2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2400 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 2540 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2400 0 0 {name=Dp2e3p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2540 0 0 {name=Dp2e3n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2400 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2540 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2740 0 0 {name=Dp2e4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2880 0 0 {name=Dp2e4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2740 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 2880 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2740 0 0 {name=Dp2e5p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2880 0 0 {name=Dp2e5n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2740 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2880 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_wire.sym} 890 2470 0 0 {name=l109 sig_type=std_logic lab=Dp2e_a}
C {lab_wire.sym} 1130 2470 0 0 {name=l110 sig_type=std_logic lab=Dp2e_b}
C {lab_wire.sym} 1130 2810 0 0 {name=l111 sig_type=std_logic lab=Dp2e_c}
C {lab_pin.sym} 700 2620 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2660 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2960 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 2530 0 0 {name=Cw_p2e model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1440 2560 0 0 {name=l115 sig_type=std_logic lab=vss}
C {opin.sym} 1560 2470 0 0 {name=p7 lab=p2e}
C {sg13g2_pr/cap_cpara.sym} 1440 2870 0 0 {name=Cw_p2eb model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1440 2900 0 0 {name=l116 sig_type=std_logic lab=vss}
C {opin.sym} 1560 2810 0 0 {name=p8 lab=p2eb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Idhi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 140 0 0 {name=Idhi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 0 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 140 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 0 0 {name=Idhi2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 140 0 0 {name=Idhi2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 0 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 140 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 340 0 0 {name=Iqhip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 480 0 0 {name=Iqhin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 340 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 480 0 1 {name=l122 sig_type=std_logic lab=vss}
C {ipin.sym} 2000 70 0 0 {name=p9 lab=qhi}
C {lab_wire.sym} 2530 70 0 0 {name=l123 sig_type=std_logic lab=dhi_b}
C {opin.sym} 2900 70 0 0 {name=p10 lab=dhi}
C {lab_pin.sym} 2800 410 0 1 {name=l124 sig_type=std_logic lab=qhi_b}
C {lab_pin.sym} 2320 -80 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 220 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 260 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 560 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=Idlo1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 840 0 0 {name=Idlo1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 700 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 840 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 700 0 0 {name=Idlo2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 840 0 0 {name=Idlo2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 700 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 840 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1040 0 0 {name=Iqlop l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1180 0 0 {name=Iqlon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1040 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1180 0 1 {name=l134 sig_type=std_logic lab=vss}
C {ipin.sym} 2000 770 0 0 {name=p11 lab=qlo}
C {lab_wire.sym} 2530 770 0 0 {name=l135 sig_type=std_logic lab=dlo_b}
C {opin.sym} 2900 770 0 0 {name=p12 lab=dlo}
C {lab_pin.sym} 2800 1110 0 1 {name=l136 sig_type=std_logic lab=qlo_b}
C {lab_pin.sym} 2320 620 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 920 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 960 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 1260 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=Gselpp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l141 sig_type=std_logic lab=Dp2_a}
C {lab_pin.sym} 2080 1500 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1500 0 0 {name=Gselpp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 1500 0 0 {name=l143 sig_type=std_logic lab=qhi}
C {lab_pin.sym} 2340 1500 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1640 0 0 {name=Gselpn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1640 0 0 {name=l145 sig_type=std_logic lab=Dp2_a}
C {lab_pin.sym} 2080 1640 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1740 0 0 {name=Gselpn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1740 0 0 {name=l147 sig_type=std_logic lab=qhi}
C {lab_pin.sym} 2080 1740 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1870 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1420 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2340 1570 0 0 {name=l151 sig_type=std_logic lab=selp_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 1500 0 0 {name=Dselp1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 1640 0 0 {name=Dselp1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1500 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 1640 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 1500 0 0 {name=Dselp2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1640 0 0 {name=Dselp2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 1500 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 1640 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1500 0 0 {name=Dselp3p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1640 0 0 {name=Dselp3n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1500 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 1640 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 1840 0 0 {name=Dselp4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1980 0 0 {name=Dselp4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 1840 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 1980 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1840 0 0 {name=Dselp5p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1980 0 0 {name=Dselp5n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1840 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 1980 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3150 1570 0 0 {name=l162 sig_type=std_logic lab=Dselp_a}
C {lab_wire.sym} 3390 1570 0 0 {name=l163 sig_type=std_logic lab=Dselp_b}
C {lab_wire.sym} 3390 1910 0 0 {name=l164 sig_type=std_logic lab=Dselp_c}
C {lab_pin.sym} 2960 1720 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 1760 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 2060 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3700 1630 0 0 {name=Cw_selp model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3700 1660 0 0 {name=l168 sig_type=std_logic lab=vss}
C {opin.sym} 3820 1570 0 0 {name=p13 lab=selp}
C {sg13g2_pr/cap_cpara.sym} 3700 1970 0 0 {name=Cw_selpb model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3700 2000 0 0 {name=l169 sig_type=std_logic lab=vss}
C {opin.sym} 3820 1910 0 0 {name=p14 lab=selpb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2300 0 0 {name=Gsel0p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2300 0 0 {name=l170 sig_type=std_logic lab=Dp2_a}
C {lab_pin.sym} 2080 2300 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 2300 0 0 {name=Gsel0p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 2300 0 0 {name=l172 sig_type=std_logic lab=qlo}
C {lab_pin.sym} 2340 2300 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2300 0 0 {name=Gsel0p3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 2300 0 0 {name=l174 sig_type=std_logic lab=qhi_b}
C {lab_pin.sym} 2600 2300 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2440 0 0 {name=Gsel0n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2440 0 0 {name=l176 sig_type=std_logic lab=Dp2_a}
C {lab_pin.sym} 2080 2440 0 1 {name=l177 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2540 0 0 {name=Gsel0n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2540 0 0 {name=l178 sig_type=std_logic lab=qlo}
C {lab_pin.sym} 2080 2540 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2640 0 0 {name=Gsel0n3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2640 0 0 {name=l180 sig_type=std_logic lab=qhi_b}
C {lab_pin.sym} 2080 2640 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2770 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 2220 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2600 2370 0 0 {name=l184 sig_type=std_logic lab=sel0_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 2300 0 0 {name=Dsel01p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 2440 0 0 {name=Dsel01n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 2300 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 2440 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 2300 0 0 {name=Dsel02p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 2440 0 0 {name=Dsel02n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 2300 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 2440 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2300 0 0 {name=Dsel03p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2440 0 0 {name=Dsel03n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 2300 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 2440 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 2640 0 0 {name=Dsel04p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 2780 0 0 {name=Dsel04n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 2640 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 2780 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2640 0 0 {name=Dsel05p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2780 0 0 {name=Dsel05n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 2640 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 2780 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3150 2370 0 0 {name=l195 sig_type=std_logic lab=Dsel0_a}
C {lab_wire.sym} 3390 2370 0 0 {name=l196 sig_type=std_logic lab=Dsel0_b}
C {lab_wire.sym} 3390 2710 0 0 {name=l197 sig_type=std_logic lab=Dsel0_c}
C {lab_pin.sym} 2960 2520 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 2560 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 2860 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3700 2430 0 0 {name=Cw_sel0 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3700 2460 0 0 {name=l201 sig_type=std_logic lab=vss}
C {opin.sym} 3820 2370 0 0 {name=p15 lab=sel0}
C {sg13g2_pr/cap_cpara.sym} 3700 2770 0 0 {name=Cw_sel0b model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3700 2800 0 0 {name=l202 sig_type=std_logic lab=vss}
C {opin.sym} 3820 2710 0 0 {name=p16 lab=sel0b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3100 0 0 {name=Gselnp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3100 0 0 {name=l203 sig_type=std_logic lab=Dp2_a}
C {lab_pin.sym} 2080 3100 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 3100 0 0 {name=Gselnp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 3100 0 0 {name=l205 sig_type=std_logic lab=qlo_b}
C {lab_pin.sym} 2340 3100 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 3100 0 0 {name=Gselnp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 3100 0 0 {name=l207 sig_type=std_logic lab=qhi_b}
C {lab_pin.sym} 2600 3100 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3240 0 0 {name=Gselnn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3240 0 0 {name=l209 sig_type=std_logic lab=Dp2_a}
C {lab_pin.sym} 2080 3240 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3340 0 0 {name=Gselnn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3340 0 0 {name=l211 sig_type=std_logic lab=qlo_b}
C {lab_pin.sym} 2080 3340 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3440 0 0 {name=Gselnn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3440 0 0 {name=l213 sig_type=std_logic lab=qhi_b}
C {lab_pin.sym} 2080 3440 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3570 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 3020 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2600 3170 0 0 {name=l217 sig_type=std_logic lab=seln_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 3100 0 0 {name=Dseln1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 3240 0 0 {name=Dseln1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 3100 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 3240 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 3100 0 0 {name=Dseln2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 3240 0 0 {name=Dseln2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 3100 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 3240 0 1 {name=l221 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 3100 0 0 {name=Dseln3p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3240 0 0 {name=Dseln3n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 3100 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 3240 0 1 {name=l223 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 3440 0 0 {name=Dseln4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 3580 0 0 {name=Dseln4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 3440 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 3580 0 1 {name=l225 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 3440 0 0 {name=Dseln5p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3580 0 0 {name=Dseln5n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 3440 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 3580 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3150 3170 0 0 {name=l228 sig_type=std_logic lab=Dseln_a}
C {lab_wire.sym} 3390 3170 0 0 {name=l229 sig_type=std_logic lab=Dseln_b}
C {lab_wire.sym} 3390 3510 0 0 {name=l230 sig_type=std_logic lab=Dseln_c}
C {lab_pin.sym} 2960 3320 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 3360 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 3660 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3700 3230 0 0 {name=Cw_seln model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3700 3260 0 0 {name=l234 sig_type=std_logic lab=vss}
C {opin.sym} 3820 3170 0 0 {name=p17 lab=seln}
C {sg13g2_pr/cap_cpara.sym} 3700 3570 0 0 {name=Cw_selnb model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3700 3600 0 0 {name=l235 sig_type=std_logic lab=vss}
C {opin.sym} 3820 3510 0 0 {name=p18 lab=selnb}
C {ipin.sym} -400 -340 0 0 {name=p19 lab=p1in}
C {lab_pin.sym} -360 -340 0 1 {name=l236 sig_type=std_logic lab=p1in}
C {ipin.sym} -400 -320 0 0 {name=p20 lab=p1ein}
C {lab_pin.sym} -360 -320 0 1 {name=l237 sig_type=std_logic lab=p1ein}
C {ipin.sym} -400 -300 0 0 {name=p21 lab=p2in}
C {lab_pin.sym} -360 -300 0 1 {name=l238 sig_type=std_logic lab=p2in}
C {ipin.sym} -400 -280 0 0 {name=p22 lab=p2ein}
C {lab_pin.sym} -360 -280 0 1 {name=l239 sig_type=std_logic lab=p2ein}
C {ipin.sym} -400 -260 0 0 {name=p23 lab=bias_en}
C {lab_pin.sym} -360 -260 0 1 {name=l240 sig_type=std_logic lab=bias_en}
C {iopin.sym} -400 -200 0 1 {name=p24 lab=vdd}
C {lab_pin.sym} -340 -200 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 -160 0 1 {name=p25 lab=vss}
C {lab_pin.sym} -340 -160 0 1 {name=l242 sig_type=std_logic lab=vss}
