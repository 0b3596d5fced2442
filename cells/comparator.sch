v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator, threshold +Vref/4 from Cref = Cin/4} -560 -1320 0 0 0.6 0.6 {}
T {Mlp1: regenerative PMOS} -390 -650 0 0 0.2 0.2 {}
T {Mpa: precharge} -650 -650 0 0 0.2 0.2 {}
T {Mpx1: precharge of the pair's drain} -910 -650 0 0 0.2 0.2 {}
T {Mln1: regenerative NMOS} -390 -330 0 0 0.2 0.2 {}
T {Min1: input pair, 2.4 um2 for a few mV of offset} -440 -185 0 0 0.2 0.2 {}
T {Cinp1 to Cinp4: unit of Cin = 4 x 30 fF, matched to Cref} -1970 -1020 0 0 0.2 0.2 {}
T {Crefp: one unit, Cref = Cin/4} -1160 -1000 0 0 0.2 0.2 {}
T {Cbp1 to Cbp4: unit to vss, as large as Cin} -1980 -690 0 0 0.2 0.2 {}
T {Cbrp: unit to vss, as large as Cref} -1560 -150 0 0 0.2 0.2 {}
T {Cb and Cbr hold the bottom plates still while the strobe kicks the top plates.} -1980 -665 0 0 0.2 0.2 {}
T {Without them the kick meets switch resistances that differ between the sides,} -1980 -645 0 0 0.2 0.2 {}
T {which moved the threshold by 4 mV.} -1980 -625 0 0 0.2 0.2 {}
T {Sinp: tracks vinp, 13 kohm and tau near 3 ns at ss_cold} -2390 -890 0 0 0.2 0.2 {}
T {Szip: resets Cin bottom to vcm} -2240 -580 0 0 0.2 0.2 {}
T {Srefp: samples vrefn onto Cref} -2390 -340 0 0 0.2 0.2 {}
T {Szrp: resets Cref bottom to vcm} -2090 -100 0 0 0.2 0.2 {}
T {Sztp: resets the floating top plate to vcm} -930 120 0 0 0.2 0.2 {}
T {matches Mlp1} 390 -650 0 1 0.2 0.2 {}
T {matches Mpa} 650 -650 0 1 0.2 0.2 {}
T {matches Mpx1} 910 -650 0 1 0.2 0.2 {}
T {matches Mln1} 390 -330 0 1 0.2 0.2 {}
T {matches Min1} 440 -185 0 1 0.2 0.2 {}
T {matches Cinp1 to Cinp4} 1970 -1020 0 1 0.2 0.2 {}
T {matches Crefp} 1160 -1000 0 1 0.2 0.2 {}
T {matches Cbp1 to Cbp4} 1980 -690 0 1 0.2 0.2 {}
T {matches Cbrp} 1560 -150 0 1 0.2 0.2 {}
T {matches Sinp, tracks vinn} 2390 -890 0 1 0.2 0.2 {}
T {matches Szip} 2240 -580 0 1 0.2 0.2 {}
T {matches Srefp, samples vrefp} 2390 -340 0 1 0.2 0.2 {}
T {matches Szrp} 2090 -100 0 1 0.2 0.2 {}
T {matches Sztp} 930 120 0 1 0.2 0.2 {}
T {Mtail: tail, sized for a fast strobe at ss_cold} 20 -30 0 0 0.2 0.2 {}
T {Ien: static, light load} -2120 840 0 0 0.2 0.2 {}
T {Garmb: arm flag, set by p1} -1620 840 0 0 0.2 0.2 {}
T {Garm: arm flag, cleared by p2e} -1020 840 0 0 0.2 0.2 {}
T {Gclk: drives the tail and four precharge gates} -420 840 0 0 0.2 0.2 {}
T {Iouta, Ioutb: equal sizes, so the latch sees no load imbalance} 560 840 0 0 0.2 0.2 {}
T {Gqb: set drives qb low} 1630 840 0 0 0.2 0.2 {}
T {Gq: reset or cmp_en low clears q} 2230 840 0 0 0.2 0.2 {}
T {Evaluation is armed by p1 and disarmed by p2e, so the latch stays precharged from p2e falling to p1e rising.} -2120 880 0 0 0.2 0.2 {}
T {Strobed with the top plates just released, its drains would kick them unevenly and move the threshold.} -2120 900 0 0 0.2 0.2 {}
T {Cw_ capacitors are estimated wire loads.} -2120 920 0 0 0.2 0.2 {}
N -140 -700 -140 -590 {}
N -200 -560 -140 -560 {}
N -400 -700 -400 -590 {}
N -400 -530 -400 -500 {}
N -400 -500 -140 -500 {}
N -460 -560 -400 -560 {}
N -660 -700 -660 -590 {}
N -660 -530 -660 -300 {}
N -660 -300 -140 -300 {}
N -720 -560 -660 -560 {}
N -200 -380 -140 -380 {}
N -140 -470 -140 -410 {}
N -100 -440 -100 -380 {}
N -140 -300 -140 -250 {}
N -140 -220 -80 -220 {}
N -140 -190 -140 -140 {}
N -140 -140 0 -140 {}
N -1060 -960 -940 -960 {}
N -940 -220 -940 10 {}
N -820 -220 -180 -220 {}
N -1950 -960 -1950 -930 {}
N -1950 -870 -1950 -840 {}
N -1950 -840 -1950 -810 {}
N -1950 -750 -1950 -720 {}
N -1720 -960 -1720 -930 {}
N -1720 -870 -1720 -840 {}
N -1720 -840 -1720 -810 {}
N -1720 -750 -1720 -720 {}
N -1490 -960 -1490 -930 {}
N -1490 -870 -1490 -840 {}
N -1490 -840 -1490 -810 {}
N -1490 -750 -1490 -720 {}
N -1260 -960 -1260 -930 {}
N -1260 -870 -1260 -840 {}
N -1260 -840 -1260 -810 {}
N -1260 -750 -1260 -720 {}
N -1490 -840 -1260 -840 {}
N -1490 -720 -1260 -720 {}
N -1060 -960 -1060 -930 {}
N -1060 -870 -1060 -280 {}
N -1500 -280 -1060 -280 {}
N -1500 -280 -1500 -250 {}
N -820 -220 -820 -190 {}
N -2520 -1010 -2520 -990 {}
N -2400 -1010 -2280 -1010 {}
N -2280 -1010 -2280 -990 {}
N -2520 -930 -2520 -910 {}
N -2400 -910 -2280 -910 {}
N -2280 -930 -2280 -910 {}
N -2580 -960 -2520 -960 {}
N -2280 -960 -2220 -960 {}
N -2400 -1060 -2400 -1010 {}
N -2800 -1060 -2400 -1060 {}
N -2400 -910 -2400 -840 {}
N -2370 -690 -2370 -670 {}
N -2250 -690 -2130 -690 {}
N -2130 -690 -2130 -670 {}
N -2370 -610 -2370 -590 {}
N -2250 -590 -2130 -590 {}
N -2130 -610 -2130 -590 {}
N -2430 -640 -2370 -640 {}
N -2130 -640 -2070 -640 {}
N -2250 -840 -2250 -690 {}
N -2250 -590 -2250 -560 {}
N -2520 -450 -2520 -430 {}
N -2400 -450 -2280 -450 {}
N -2280 -450 -2280 -430 {}
N -2520 -370 -2520 -350 {}
N -2400 -350 -2280 -350 {}
N -2280 -370 -2280 -350 {}
N -2580 -400 -2520 -400 {}
N -2280 -400 -2220 -400 {}
N -2400 -500 -2400 -450 {}
N -2800 -500 -2400 -500 {}
N -2400 -350 -2400 -280 {}
N -2220 -210 -2220 -190 {}
N -2100 -210 -1980 -210 {}
N -1980 -210 -1980 -190 {}
N -2220 -130 -2220 -110 {}
N -2100 -110 -1980 -110 {}
N -1980 -130 -1980 -110 {}
N -2280 -160 -2220 -160 {}
N -1980 -160 -1920 -160 {}
N -2100 -280 -2100 -210 {}
N -2100 -110 -2100 -80 {}
N -1060 10 -1060 30 {}
N -940 10 -820 10 {}
N -820 10 -820 30 {}
N -1060 90 -1060 110 {}
N -940 110 -820 110 {}
N -820 90 -820 110 {}
N -1120 60 -1060 60 {}
N -820 60 -760 60 {}
N -940 110 -940 140 {}
N 140 -700 140 -590 {}
N 140 -560 200 -560 {}
N 400 -700 400 -590 {}
N 400 -530 400 -500 {}
N 140 -500 400 -500 {}
N 400 -560 460 -560 {}
N 660 -700 660 -590 {}
N 660 -530 660 -300 {}
N 140 -300 660 -300 {}
N 660 -560 720 -560 {}
N 140 -380 200 -380 {}
N 140 -440 140 -410 {}
N 100 -470 100 -380 {}
N 140 -300 140 -250 {}
N 80 -220 140 -220 {}
N 140 -190 140 -140 {}
N 0 -140 140 -140 {}
N 1720 -960 1950 -960 {}
N 940 -220 940 10 {}
N 820 -220 940 -220 {}
N 1950 -960 1950 -930 {}
N 1950 -870 1950 -840 {}
N 1950 -840 1950 -810 {}
N 1950 -750 1950 -720 {}
N 1720 -960 1720 -930 {}
N 1720 -870 1720 -840 {}
N 1720 -840 1720 -810 {}
N 1720 -750 1720 -720 {}
N 1490 -960 1490 -930 {}
N 1490 -870 1490 -840 {}
N 1490 -840 1490 -810 {}
N 1490 -750 1490 -720 {}
N 1260 -960 1260 -930 {}
N 1260 -870 1260 -840 {}
N 1260 -840 1260 -810 {}
N 1260 -750 1260 -720 {}
N 2250 -840 2400 -840 {}
N 1720 -720 1950 -720 {}
N 1060 -960 1060 -930 {}
N 1060 -870 1060 -280 {}
N 2100 -280 2400 -280 {}
N 1500 -280 1500 -250 {}
N 820 -220 820 -190 {}
N 2520 -1010 2520 -990 {}
N 2400 -1010 2520 -1010 {}
N 2280 -1010 2280 -990 {}
N 2520 -930 2520 -910 {}
N 2400 -910 2520 -910 {}
N 2280 -930 2280 -910 {}
N 2520 -960 2580 -960 {}
N 2220 -960 2280 -960 {}
N 2400 -1060 2400 -1010 {}
N 2400 -1060 2800 -1060 {}
N 2400 -910 2400 -840 {}
N 2370 -690 2370 -670 {}
N 2250 -690 2370 -690 {}
N 2130 -690 2130 -670 {}
N 2370 -610 2370 -590 {}
N 2250 -590 2370 -590 {}
N 2130 -610 2130 -590 {}
N 2370 -640 2430 -640 {}
N 2070 -640 2130 -640 {}
N 2250 -840 2250 -690 {}
N 2250 -590 2250 -560 {}
N 2520 -450 2520 -430 {}
N 2400 -450 2520 -450 {}
N 2280 -450 2280 -430 {}
N 2520 -370 2520 -350 {}
N 2400 -350 2520 -350 {}
N 2280 -370 2280 -350 {}
N 2520 -400 2580 -400 {}
N 2220 -400 2280 -400 {}
N 2400 -500 2400 -450 {}
N 2400 -500 2800 -500 {}
N 2400 -350 2400 -280 {}
N 2220 -210 2220 -190 {}
N 2100 -210 2220 -210 {}
N 1980 -210 1980 -190 {}
N 2220 -130 2220 -110 {}
N 2100 -110 2220 -110 {}
N 1980 -130 1980 -110 {}
N 2220 -160 2280 -160 {}
N 1920 -160 1980 -160 {}
N 2100 -280 2100 -210 {}
N 2100 -110 2100 -80 {}
N 1060 10 1060 30 {}
N 940 10 1060 10 {}
N 820 10 820 30 {}
N 1060 90 1060 110 {}
N 940 110 1060 110 {}
N 820 90 820 110 {}
N 1060 60 1120 60 {}
N 760 60 820 60 {}
N 940 110 940 140 {}
N -100 -440 140 -440 {}
N -140 -470 100 -470 {}
N 0 -140 0 -100 {}
N 0 -40 0 -10 {}
N 0 -70 60 -70 {}
N 660 -700 780 -700 {}
N -2080 320 -2080 370 {}
N -2080 570 -2080 820 {}
N -2080 470 -2080 510 {}
N -2120 470 -2120 540 {}
N -2080 400 -2020 400 {}
N -2080 540 -2020 540 {}
N -2300 470 -2120 470 {}
N -2080 470 -1960 470 {}
N -1580 320 -1580 370 {}
N -1580 400 -1520 400 {}
N -1580 430 -1580 470 {}
N -1580 500 -1520 500 {}
N -1580 570 -1320 570 {}
N -1580 570 -1580 610 {}
N -1580 670 -1580 820 {}
N -1580 640 -1520 640 {}
N -1320 570 -1320 610 {}
N -1320 670 -1320 820 {}
N -1320 640 -1260 640 {}
N -1320 570 -1200 570 {}
N -980 320 -980 370 {}
N -980 400 -920 400 {}
N -980 430 -980 470 {}
N -980 500 -920 500 {}
N -980 570 -720 570 {}
N -980 570 -980 610 {}
N -980 670 -980 820 {}
N -980 640 -920 640 {}
N -720 570 -720 610 {}
N -720 670 -720 820 {}
N -720 640 -660 640 {}
N -720 570 -600 570 {}
N -380 320 -380 370 {}
N -380 400 -320 400 {}
N -380 430 -380 470 {}
N -380 500 -320 500 {}
N -380 530 -380 570 {}
N -380 600 -320 600 {}
N -120 670 140 670 {}
N -380 670 -380 710 {}
N -380 770 -380 820 {}
N -380 740 -320 740 {}
N -120 670 -120 710 {}
N -120 770 -120 820 {}
N -120 740 -60 740 {}
N 140 670 140 710 {}
N 140 770 140 820 {}
N 140 740 200 740 {}
N 140 670 260 670 {}
N 1670 320 1670 370 {}
N 1670 400 1730 400 {}
N 1670 430 1670 470 {}
N 1670 500 1730 500 {}
N 1670 570 1930 570 {}
N 1670 570 1670 610 {}
N 1670 670 1670 820 {}
N 1670 640 1730 640 {}
N 1930 570 1930 610 {}
N 1930 670 1930 820 {}
N 1930 640 1990 640 {}
N 1930 570 2050 570 {}
N 2270 320 2270 370 {}
N 2270 400 2330 400 {}
N 2270 430 2270 470 {}
N 2270 500 2330 500 {}
N 2270 530 2270 570 {}
N 2270 600 2330 600 {}
N 2530 670 2790 670 {}
N 2270 670 2270 710 {}
N 2270 770 2270 820 {}
N 2270 740 2330 740 {}
N 2530 670 2530 710 {}
N 2530 770 2530 820 {}
N 2530 740 2590 740 {}
N 2790 670 2790 710 {}
N 2790 770 2790 820 {}
N 2790 740 2850 740 {}
N 2950 670 3050 670 {}
N 2950 670 2950 700 {}
N 720 320 720 370 {}
N 720 570 720 820 {}
N 720 470 720 510 {}
N 680 470 680 540 {}
N 720 400 780 400 {}
N 720 540 780 540 {}
N 520 470 680 470 {}
N 520 470 520 500 {}
N 720 470 840 470 {}
N 1270 320 1270 370 {}
N 1270 570 1270 820 {}
N 1270 470 1270 510 {}
N 1230 470 1230 540 {}
N 1270 400 1330 400 {}
N 1270 540 1330 540 {}
N 1070 470 1230 470 {}
N 1070 470 1070 500 {}
N 1270 470 1390 470 {}
N 2270 320 2850 320 {}
N 2790 820 2850 820 {}
N -2300 320 -2080 320 {}
N -2300 820 -2080 820 {}
N -2800 -1240 -2760 -1240 {}
N -2800 -1220 -2760 -1220 {}
N -2800 -1200 -2760 -1200 {}
N -2800 -1180 -2760 -1180 {}
N -2800 -1160 -2760 -1160 {}
N -2800 -1140 -2760 -1140 {}
N -400 -700 -140 -700 {}
N -660 -700 -400 -700 {}
N -140 -530 -140 -500 {}
N -780 -700 -660 -700 {}
N -140 -350 -140 -300 {}
N -1060 10 -940 10 {}
N -940 -960 -940 -220 {}
N -2250 -840 -1950 -840 {}
N -1950 -960 -1720 -960 {}
N -1950 -840 -1720 -840 {}
N -1950 -720 -1720 -720 {}
N -1720 -960 -1490 -960 {}
N -1720 -840 -1490 -840 {}
N -1720 -720 -1490 -720 {}
N -1490 -960 -1260 -960 {}
N -1260 -960 -1060 -960 {}
N -2100 -280 -1500 -280 {}
N -940 -220 -820 -220 {}
N -2520 -1010 -2400 -1010 {}
N -2520 -910 -2400 -910 {}
N -2400 -840 -2250 -840 {}
N -2370 -690 -2250 -690 {}
N -2370 -590 -2250 -590 {}
N -2520 -450 -2400 -450 {}
N -2520 -350 -2400 -350 {}
N -2400 -280 -2100 -280 {}
N -2220 -210 -2100 -210 {}
N -2220 -110 -2100 -110 {}
N -1060 110 -940 110 {}
N -140 -700 140 -700 {}
N 140 -700 400 -700 {}
N 140 -530 140 -500 {}
N 400 -700 660 -700 {}
N 140 -350 140 -300 {}
N 820 10 940 10 {}
N 940 -960 940 -220 {}
N 1720 -840 1950 -840 {}
N 1490 -960 1720 -960 {}
N 1490 -840 1720 -840 {}
N 1490 -720 1720 -720 {}
N 1260 -960 1490 -960 {}
N 1260 -840 1490 -840 {}
N 1260 -720 1490 -720 {}
N 1060 -960 1260 -960 {}
N 940 -960 1060 -960 {}
N 1060 -280 1500 -280 {}
N 180 -220 820 -220 {}
N 2280 -1010 2400 -1010 {}
N 2280 -910 2400 -910 {}
N 1950 -840 2250 -840 {}
N 2130 -690 2250 -690 {}
N 2130 -590 2250 -590 {}
N 2280 -450 2400 -450 {}
N 2280 -350 2400 -350 {}
N 1500 -280 2100 -280 {}
N 1980 -210 2100 -210 {}
N 1980 -110 2100 -110 {}
N 820 110 940 110 {}
N -100 -560 -100 -440 {}
N 140 -500 140 -440 {}
N -140 -500 -140 -470 {}
N 100 -560 100 -470 {}
N -2120 400 -2120 470 {}
N -2080 430 -2080 470 {}
N -2080 320 -1580 320 {}
N -1580 530 -1580 570 {}
N -2080 820 -1580 820 {}
N -1580 820 -1320 820 {}
N -1580 320 -980 320 {}
N -980 530 -980 570 {}
N -1320 820 -980 820 {}
N -980 820 -720 820 {}
N -980 320 -380 320 {}
N -380 630 -380 670 {}
N -720 820 -380 820 {}
N -380 670 -120 670 {}
N -380 820 -120 820 {}
N -120 820 140 820 {}
N 1270 320 1670 320 {}
N 1670 530 1670 570 {}
N 1270 820 1670 820 {}
N 1670 820 1930 820 {}
N 1670 320 2270 320 {}
N 2270 630 2270 670 {}
N 1930 820 2270 820 {}
N 2270 670 2530 670 {}
N 2270 820 2530 820 {}
N 2530 820 2790 820 {}
N 2790 670 2950 670 {}
N -380 320 720 320 {}
N 140 820 720 820 {}
N 680 400 680 470 {}
N 440 470 520 470 {}
N 720 430 720 470 {}
N 720 320 1270 320 {}
N 720 820 1270 820 {}
N 1230 400 1230 470 {}
N 990 470 1070 470 {}
N 1270 430 1270 470 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -560 0 1 {name=Mlp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -560 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -560 0 1 {name=Mpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -560 0 1 {name=l2 sig_type=std_logic lab=strobe}
C {lab_pin.sym} -460 -560 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -560 0 1 {name=Mpx1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -560 0 1 {name=l4 sig_type=std_logic lab=strobe}
C {lab_pin.sym} -720 -560 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -380 0 1 {name=Mln1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -380 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} -300 -500 0 0 {name=l7 sig_type=std_logic lab=outa}
C {lab_wire.sym} -140 -320 0 0 {name=l8 sig_type=std_logic lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -220 0 0 {name=Min1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -220 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1600 -960 0 0 {name=l10 sig_type=std_logic lab=topp}
C {sg13g2_pr/cap_cmim.sym} -1950 -900 0 0 {name=Cinp1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1950 -780 0 0 {name=Cbp1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1720 -900 0 0 {name=Cinp2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1720 -780 0 0 {name=Cbp2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1490 -900 0 0 {name=Cinp3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1490 -780 0 0 {name=Cbp3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1260 -900 0 0 {name=Cinp4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1260 -780 0 0 {name=Cbp4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_wire.sym} -1600 -840 0 0 {name=l11 sig_type=std_logic lab=binp}
C {lab_pin.sym} -1260 -720 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1060 -900 0 0 {name=Crefp model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_wire.sym} -1600 -280 0 0 {name=l13 sig_type=std_logic lab=brefp}
C {sg13g2_pr/cap_cmim.sym} -1500 -220 0 0 {name=Cbrp model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1500 -190 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -820 -160 0 0 {name=Cw_topp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -820 -130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -2500 -960 0 1 {name=Sinpn l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2300 -960 2 1 {name=Sinpp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2480 -960 0 1 {name=l16 sig_type=std_logic lab=p1}
C {lab_pin.sym} -2320 -960 0 0 {name=l17 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -2580 -960 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2220 -960 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {ipin.sym} -2800 -1060 0 0 {name=p1 lab=vinp}
C {sg13g2_pr/sg13_lv_nmos.sym} -2350 -640 2 0 {name=Szipn l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2150 -640 0 0 {name=Szipp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2330 -640 0 1 {name=l20 sig_type=std_logic lab=p2e}
C {lab_pin.sym} -2170 -640 0 0 {name=l21 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} -2430 -640 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2070 -640 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2250 -560 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} -2500 -400 0 1 {name=Srefpn l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2300 -400 2 1 {name=Srefpp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2480 -400 0 1 {name=l25 sig_type=std_logic lab=p1}
C {lab_pin.sym} -2320 -400 0 0 {name=l26 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -2580 -400 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2220 -400 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {ipin.sym} -2800 -500 0 0 {name=p2 lab=vrefn}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 -160 2 0 {name=Szrpn l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -160 0 0 {name=Szrpp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2180 -160 0 1 {name=l29 sig_type=std_logic lab=p2e}
C {lab_pin.sym} -2020 -160 0 0 {name=l30 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} -2280 -160 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1920 -160 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2100 -80 0 0 {name=l33 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 60 2 0 {name=Sztpn l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 60 0 0 {name=Sztpp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 60 0 1 {name=l34 sig_type=std_logic lab=p2e}
C {lab_pin.sym} -860 60 0 0 {name=l35 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} -1120 60 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -760 60 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -940 140 0 0 {name=l38 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -560 0 0 {name=Mlp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -560 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -560 0 0 {name=Mpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -560 0 0 {name=l40 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 460 -560 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -560 0 0 {name=Mpx2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -560 0 0 {name=l42 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 720 -560 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -380 0 0 {name=Mln2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -380 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 -500 0 0 {name=l45 sig_type=std_logic lab=outb}
C {lab_wire.sym} 140 -320 0 0 {name=l46 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -220 0 1 {name=Min2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -220 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1600 -960 0 0 {name=l48 sig_type=std_logic lab=topn}
C {sg13g2_pr/cap_cmim.sym} 1950 -900 0 1 {name=Cinn1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1950 -780 0 1 {name=Cbn1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1720 -900 0 1 {name=Cinn2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1720 -780 0 1 {name=Cbn2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1490 -900 0 1 {name=Cinn3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1490 -780 0 1 {name=Cbn3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 -900 0 1 {name=Cinn4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 -780 0 1 {name=Cbn4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1600 -840 0 0 {name=l49 sig_type=std_logic lab=binn}
C {lab_pin.sym} 1260 -720 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 -900 0 1 {name=Crefn model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1600 -280 0 0 {name=l51 sig_type=std_logic lab=brefn}
C {sg13g2_pr/cap_cmim.sym} 1500 -220 0 1 {name=Cbrn model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -190 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 -160 0 1 {name=Cw_topn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -960 0 0 {name=Sinnn l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -960 2 0 {name=Sinnp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -960 0 0 {name=l54 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2320 -960 0 1 {name=l55 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2580 -960 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -960 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {ipin.sym} 2800 -1060 0 1 {name=p3 lab=vinn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -640 2 1 {name=Szinn l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -640 0 1 {name=Szinp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2330 -640 0 0 {name=l58 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 2170 -640 0 1 {name=l59 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 2430 -640 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2070 -640 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 -560 0 1 {name=l62 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -400 0 0 {name=Srefnn l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 2 0 {name=Srefnp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -400 0 0 {name=l63 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2320 -400 0 1 {name=l64 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2580 -400 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -400 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {ipin.sym} 2800 -500 0 1 {name=p4 lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -160 2 1 {name=Szrnn l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -160 0 1 {name=Szrnp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -160 0 0 {name=l67 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 2020 -160 0 1 {name=l68 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 2280 -160 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -160 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -80 0 1 {name=l71 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 2 1 {name=Sztnn l=0.45u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 60 0 1 {name=Sztnp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 60 0 0 {name=l72 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 860 60 0 1 {name=l73 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 1120 60 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 60 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 140 0 1 {name=l76 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -70 0 0 {name=Mtail l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -70 0 0 {name=l77 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 0 -10 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -70 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_wire.sym} -60 -140 0 0 {name=l80 sig_type=std_logic lab=tail}
C {lab_pin.sym} -780 -700 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 400 0 0 {name=Ienp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2100 540 0 0 {name=Ienn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2020 400 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2020 540 0 1 {name=l83 sig_type=std_logic lab=vss}
C {ipin.sym} -2300 470 0 0 {name=p5 lab=cmp_en}
C {lab_pin.sym} -1960 470 0 1 {name=l84 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 400 0 0 {name=Garmbp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1620 400 0 0 {name=l85 sig_type=std_logic lab=p1}
C {lab_pin.sym} -1520 400 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 500 0 0 {name=Garmbp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1620 500 0 0 {name=l87 sig_type=std_logic lab=armed}
C {lab_pin.sym} -1520 500 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 640 0 0 {name=Garmbn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1620 640 0 0 {name=l89 sig_type=std_logic lab=p1}
C {lab_pin.sym} -1520 640 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1340 640 0 0 {name=Garmbn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1360 640 0 0 {name=l91 sig_type=std_logic lab=armed}
C {lab_pin.sym} -1260 640 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1200 570 0 1 {name=l93 sig_type=std_logic lab=armed_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 400 0 0 {name=Garmp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 400 0 0 {name=l94 sig_type=std_logic lab=p2e}
C {lab_pin.sym} -920 400 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 500 0 0 {name=Garmp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1020 500 0 0 {name=l96 sig_type=std_logic lab=armed_b}
C {lab_pin.sym} -920 500 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 640 0 0 {name=Garmn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 640 0 0 {name=l98 sig_type=std_logic lab=p2e}
C {lab_pin.sym} -920 640 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 640 0 0 {name=Garmn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -760 640 0 0 {name=l100 sig_type=std_logic lab=armed_b}
C {lab_pin.sym} -660 640 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 570 0 1 {name=l102 sig_type=std_logic lab=armed}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=Gclkp1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 400 0 0 {name=l103 sig_type=std_logic lab=p1e}
C {lab_pin.sym} -320 400 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 500 0 0 {name=Gclkp2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 500 0 0 {name=l105 sig_type=std_logic lab=armed_b}
C {lab_pin.sym} -320 500 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 600 0 0 {name=Gclkp3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 600 0 0 {name=l107 sig_type=std_logic lab=enb}
C {lab_pin.sym} -320 600 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 740 0 0 {name=Gclkn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 740 0 0 {name=l109 sig_type=std_logic lab=p1e}
C {lab_pin.sym} -320 740 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 740 0 0 {name=Gclkn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 740 0 0 {name=l111 sig_type=std_logic lab=armed_b}
C {lab_pin.sym} -60 740 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 740 0 0 {name=Gclkn3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 740 0 0 {name=l113 sig_type=std_logic lab=enb}
C {lab_pin.sym} 200 740 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 670 0 1 {name=l115 sig_type=std_logic lab=strobe}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 400 0 0 {name=Gqbp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 400 0 0 {name=l116 sig_type=std_logic lab=set}
C {lab_pin.sym} 1730 400 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 500 0 0 {name=Gqbp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 500 0 0 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 1730 500 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 640 0 0 {name=Gqbn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 640 0 0 {name=l120 sig_type=std_logic lab=set}
C {lab_pin.sym} 1730 640 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 640 0 0 {name=Gqbn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1890 640 0 0 {name=l122 sig_type=std_logic lab=q}
C {lab_pin.sym} 1990 640 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 570 0 1 {name=l124 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 400 0 0 {name=Gqp1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 400 0 0 {name=l125 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2330 400 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 500 0 0 {name=Gqp2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 500 0 0 {name=l127 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2330 500 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 600 0 0 {name=Gqp3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 600 0 0 {name=l129 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2330 600 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 740 0 0 {name=Gqn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 740 0 0 {name=l131 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2330 740 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2510 740 0 0 {name=Gqn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2490 740 0 0 {name=l133 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2590 740 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2770 740 0 0 {name=Gqn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2750 740 0 0 {name=l135 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2850 740 0 1 {name=l136 sig_type=std_logic lab=vss}
C {opin.sym} 3050 670 0 0 {name=p6 lab=q}
C {sg13g2_pr/cap_cpara.sym} 2950 730 0 0 {name=Cw_q model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2950 760 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=Ioutap l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=Ioutan l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 540 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 470 0 0 {name=l140 sig_type=std_logic lab=outa}
C {sg13g2_pr/cap_cpara.sym} 520 530 0 0 {name=Cw_outa model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 560 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 470 0 1 {name=l142 sig_type=std_logic lab=set}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=Ioutbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 540 0 0 {name=Ioutbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 400 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1330 540 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 990 470 0 0 {name=l145 sig_type=std_logic lab=outb}
C {sg13g2_pr/cap_cpara.sym} 1070 530 0 0 {name=Cw_outb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1070 560 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 470 0 1 {name=l147 sig_type=std_logic lab=reset}
C {iopin.sym} -2300 320 0 1 {name=p7 lab=vdd}
C {iopin.sym} -2300 820 0 1 {name=p8 lab=vss}
C {ipin.sym} -2800 -1240 0 0 {name=p9 lab=vcm}
C {lab_pin.sym} -2760 -1240 0 1 {name=l148 sig_type=std_logic lab=vcm}
C {ipin.sym} -2800 -1220 0 0 {name=p10 lab=p1}
C {lab_pin.sym} -2760 -1220 0 1 {name=l149 sig_type=std_logic lab=p1}
C {ipin.sym} -2800 -1200 0 0 {name=p11 lab=p1b}
C {lab_pin.sym} -2760 -1200 0 1 {name=l150 sig_type=std_logic lab=p1b}
C {ipin.sym} -2800 -1180 0 0 {name=p12 lab=p1e}
C {lab_pin.sym} -2760 -1180 0 1 {name=l151 sig_type=std_logic lab=p1e}
C {ipin.sym} -2800 -1160 0 0 {name=p13 lab=p2e}
C {lab_pin.sym} -2760 -1160 0 1 {name=l152 sig_type=std_logic lab=p2e}
C {ipin.sym} -2800 -1140 0 0 {name=p14 lab=p2eb}
C {lab_pin.sym} -2760 -1140 0 1 {name=l153 sig_type=std_logic lab=p2eb}
