v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flip-around network, Cs = Cf = 0.6 pF a side} -1000 -1160 0 0 0.6 0.6 {}
T {Sifp: input to Cf, 0.68 kohm worst at ss_cold} -2190 -90 0 0 0.2 0.2 {}
T {Wide, so the sides differ less in resistance while the top plates settle} -2190 -70 0 0 0.2 0.2 {}
T {Sisp: input to Cs, as Sifp} -2190 210 0 0 0.2 0.2 {}
T {Sfp: in the amplify loop, 0.68 kohm worst at ss_cold} -1790 -440 0 0 0.2 0.2 {}
T {Cfp: 0.6 pF, matched to Csp} -680 -200 0 0 0.2 0.2 {}
T {Csp: 0.6 pF, 20 um square} -680 400 0 0 0.2 0.2 {}
T {Stp: carries both capacitors,} -290 560 0 0 0.2 0.2 {}
T {0.91 kohm worst at ss_cold} -290 580 0 0 0.2 0.2 {}
T {Sdpp: DAC in the amplify loop,} -1790 560 0 0 0.2 0.2 {}
T {0.68 kohm worst at ss_cold} -1790 580 0 0 0.2 0.2 {}
T {Sdzp: DAC in the amplify loop,} -1290 560 0 0 0.2 0.2 {}
T {0.68 kohm worst at ss_cold} -1290 580 0 0 0.2 0.2 {}
T {Sdnp: DAC in the amplify loop,} -790 560 0 0 0.2 0.2 {}
T {0.68 kohm worst at ss_cold} -790 580 0 0 0.2 0.2 {}
T {matches Sifp} 2190 -90 0 1 0.2 0.2 {}
T {matches Sisp} 2190 210 0 1 0.2 0.2 {}
T {matches Sfp} 1790 -440 0 1 0.2 0.2 {}
T {matches Cfp} 680 -200 0 1 0.2 0.2 {}
T {matches Csp} 680 400 0 1 0.2 0.2 {}
T {matches Stp} 290 560 0 1 0.2 0.2 {}
T {matches Sdpp} 1790 560 0 1 0.2 0.2 {}
T {matches Sdzp} 1290 560 0 1 0.2 0.2 {}
T {matches Sdnp} 790 560 0 1 0.2 0.2 {}
T {Sr: resets the OTA outputs, 0.68 kohm worst at ss_cold} -90 -520 0 0 0.2 0.2 {}
T {Cw_ capacitors are estimated wire loads.} -1000 -1100 0 0 0.2 0.2 {}
N -2320 -200 -2320 -180 {}
N -2200 -200 -2080 -200 {}
N -2080 -200 -2080 -180 {}
N -2320 -120 -2320 -100 {}
N -2200 -100 -2080 -100 {}
N -2080 -120 -2080 -100 {}
N -2380 -150 -2320 -150 {}
N -2080 -150 -2020 -150 {}
N -2200 -300 -2200 -200 {}
N -2200 -100 -2200 0 {}
N -2320 100 -2320 120 {}
N -2200 100 -2080 100 {}
N -2080 100 -2080 120 {}
N -2320 180 -2320 200 {}
N -2200 200 -2080 200 {}
N -2080 180 -2080 200 {}
N -2380 150 -2320 150 {}
N -2080 150 -2020 150 {}
N -2200 0 -2200 100 {}
N -2200 200 -2200 300 {}
N -2600 0 -2200 0 {}
N -1920 -550 -1920 -530 {}
N -1800 -550 -1680 -550 {}
N -1680 -550 -1680 -530 {}
N -1920 -470 -1920 -450 {}
N -1800 -450 -1680 -450 {}
N -1680 -470 -1680 -450 {}
N -1980 -500 -1920 -500 {}
N -1680 -500 -1620 -500 {}
N -1800 -700 -1800 -550 {}
N -1800 -450 -1800 -300 {}
N -1100 -300 -630 -300 {}
N -570 -300 -300 -300 {}
N -800 300 -630 300 {}
N -570 300 -300 300 {}
N -420 450 -420 470 {}
N -300 450 -180 450 {}
N -180 450 -180 470 {}
N -420 530 -420 550 {}
N -300 550 -180 550 {}
N -180 530 -180 550 {}
N -480 500 -420 500 {}
N -180 500 -120 500 {}
N -300 300 -300 450 {}
N -300 550 -300 900 {}
N -300 0 -200 0 {}
N -1920 450 -1920 470 {}
N -1800 450 -1680 450 {}
N -1680 450 -1680 470 {}
N -1920 530 -1920 550 {}
N -1800 550 -1680 550 {}
N -1680 530 -1680 550 {}
N -1980 500 -1920 500 {}
N -1680 500 -1620 500 {}
N -1800 300 -1800 450 {}
N -1800 550 -1800 750 {}
N -1420 450 -1420 470 {}
N -1300 450 -1180 450 {}
N -1180 450 -1180 470 {}
N -1420 530 -1420 550 {}
N -1300 550 -1180 550 {}
N -1180 530 -1180 550 {}
N -1480 500 -1420 500 {}
N -1180 500 -1120 500 {}
N -1300 300 -1300 450 {}
N -1300 550 -1300 800 {}
N -920 450 -920 470 {}
N -800 450 -680 450 {}
N -680 450 -680 470 {}
N -920 530 -920 550 {}
N -800 550 -680 550 {}
N -680 530 -680 550 {}
N -980 500 -920 500 {}
N -680 500 -620 500 {}
N -800 300 -800 450 {}
N -800 550 -800 850 {}
N -260 -700 -200 -700 {}
N -1200 -700 -1200 -650 {}
N -1100 -300 -1100 -250 {}
N -1100 250 -1100 300 {}
N -420 50 -300 50 {}
N -420 50 -420 70 {}
N 2320 -200 2320 -180 {}
N 2200 -200 2320 -200 {}
N 2080 -200 2080 -180 {}
N 2320 -120 2320 -100 {}
N 2200 -100 2320 -100 {}
N 2080 -120 2080 -100 {}
N 2320 -150 2380 -150 {}
N 2020 -150 2080 -150 {}
N 2200 -300 2200 -200 {}
N 2200 -100 2200 0 {}
N 2320 100 2320 120 {}
N 2200 100 2320 100 {}
N 2080 100 2080 120 {}
N 2320 180 2320 200 {}
N 2200 200 2320 200 {}
N 2080 180 2080 200 {}
N 2320 150 2380 150 {}
N 2020 150 2080 150 {}
N 2200 0 2200 100 {}
N 2200 200 2200 300 {}
N 2200 0 2600 0 {}
N 1920 -550 1920 -530 {}
N 1800 -550 1920 -550 {}
N 1680 -550 1680 -530 {}
N 1920 -470 1920 -450 {}
N 1800 -450 1920 -450 {}
N 1680 -470 1680 -450 {}
N 1920 -500 1980 -500 {}
N 1620 -500 1680 -500 {}
N 1800 -700 1800 -550 {}
N 1800 -450 1800 -300 {}
N 1800 -300 2200 -300 {}
N 300 -300 570 -300 {}
N 1800 300 2200 300 {}
N 300 300 570 300 {}
N 420 450 420 470 {}
N 300 450 420 450 {}
N 180 450 180 470 {}
N 420 530 420 550 {}
N 300 550 420 550 {}
N 180 530 180 550 {}
N 420 500 480 500 {}
N 120 500 180 500 {}
N 300 300 300 450 {}
N 300 550 300 900 {}
N 200 0 300 0 {}
N 1920 450 1920 470 {}
N 1800 450 1920 450 {}
N 1680 450 1680 470 {}
N 1920 530 1920 550 {}
N 1800 550 1920 550 {}
N 1680 530 1680 550 {}
N 1920 500 1980 500 {}
N 1620 500 1680 500 {}
N 1800 300 1800 450 {}
N 1800 550 1800 850 {}
N 1420 450 1420 470 {}
N 1300 450 1420 450 {}
N 1180 450 1180 470 {}
N 1420 530 1420 550 {}
N 1300 550 1420 550 {}
N 1180 530 1180 550 {}
N 1420 500 1480 500 {}
N 1120 500 1180 500 {}
N 1300 300 1300 450 {}
N 1300 550 1300 800 {}
N 920 450 920 470 {}
N 800 450 920 450 {}
N 680 450 680 470 {}
N 920 530 920 550 {}
N 800 550 920 550 {}
N 680 530 680 550 {}
N 920 500 980 500 {}
N 620 500 680 500 {}
N 800 300 800 450 {}
N 800 550 800 750 {}
N 1200 -700 1800 -700 {}
N 1200 -700 1200 -650 {}
N 1100 -300 1100 -250 {}
N 1100 250 1100 300 {}
N 300 50 420 50 {}
N 420 50 420 70 {}
N -120 -650 -120 -630 {}
N -120 -650 120 -650 {}
N 120 -650 120 -630 {}
N -120 -570 -120 -550 {}
N -120 -550 120 -550 {}
N 120 -570 120 -550 {}
N -180 -600 -120 -600 {}
N 120 -600 180 -600 {}
N -260 -700 -260 -650 {}
N -260 -650 -120 -650 {}
N 260 -700 260 -550 {}
N 120 -550 260 -550 {}
N 800 750 1900 750 {}
N 1300 800 1900 800 {}
N 1800 850 1900 850 {}
N 300 900 1900 900 {}
N -2600 -1060 -2560 -1060 {}
N -2600 -1040 -2560 -1040 {}
N -2600 -1020 -2560 -1020 {}
N -2600 -1000 -2560 -1000 {}
N -2600 -980 -2560 -980 {}
N -2600 -960 -2560 -960 {}
N -2600 -940 -2560 -940 {}
N -2600 -920 -2560 -920 {}
N -2600 -900 -2560 -900 {}
N -2600 -880 -2560 -880 {}
N -2600 -860 -2560 -860 {}
N -2600 -840 -2560 -840 {}
N -2600 -800 -2540 -800 {}
N -2600 980 -2540 980 {}
N -2320 -200 -2200 -200 {}
N -2320 -100 -2200 -100 {}
N -2320 100 -2200 100 {}
N -2320 200 -2200 200 {}
N -1920 -550 -1800 -550 {}
N -1920 -450 -1800 -450 {}
N -2200 -300 -1800 -300 {}
N -300 50 -300 300 {}
N -420 450 -300 450 {}
N -420 550 -300 550 {}
N -2600 900 -300 900 {}
N -300 -300 -300 0 {}
N -2200 300 -1800 300 {}
N -1920 450 -1800 450 {}
N -1920 550 -1800 550 {}
N -2600 750 -1800 750 {}
N -1800 300 -1300 300 {}
N -1420 450 -1300 450 {}
N -1420 550 -1300 550 {}
N -2600 800 -1300 800 {}
N -1100 300 -800 300 {}
N -920 450 -800 450 {}
N -920 550 -800 550 {}
N -2600 850 -800 850 {}
N -1800 -700 -1200 -700 {}
N -1800 -300 -1100 -300 {}
N -1300 300 -1100 300 {}
N -300 0 -300 50 {}
N 2080 -200 2200 -200 {}
N 2080 -100 2200 -100 {}
N 2080 100 2200 100 {}
N 2080 200 2200 200 {}
N 1680 -550 1800 -550 {}
N 1680 -450 1800 -450 {}
N 1100 -300 1800 -300 {}
N 300 50 300 300 {}
N 180 450 300 450 {}
N 180 550 300 550 {}
N -300 900 300 900 {}
N 300 -300 300 0 {}
N 1300 300 1800 300 {}
N 1680 450 1800 450 {}
N 1680 550 1800 550 {}
N -800 850 1800 850 {}
N 1100 300 1300 300 {}
N 1180 450 1300 450 {}
N 1180 550 1300 550 {}
N -1300 800 1300 800 {}
N 630 300 800 300 {}
N 680 450 800 450 {}
N 680 550 800 550 {}
N -1800 750 800 750 {}
N 260 -700 1200 -700 {}
N 630 -300 1100 -300 {}
N 800 300 1100 300 {}
N 300 0 300 50 {}
N -1200 -700 -260 -700 {}
N 200 -700 260 -700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 -150 2 0 {name=Sifpn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 -150 0 0 {name=Sifpp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2280 -150 0 1 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} -2120 -150 0 0 {name=l2 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -2380 -150 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2020 -150 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 150 0 1 {name=Sispn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2100 150 2 1 {name=Sispp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2280 150 0 1 {name=l5 sig_type=std_logic lab=p1}
C {lab_pin.sym} -2120 150 0 0 {name=l6 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -2380 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2020 150 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {ipin.sym} -2600 0 0 0 {name=p1 lab=vinp}
C {sg13g2_pr/sg13_lv_nmos.sym} -1900 -500 2 0 {name=Sfpn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -500 0 0 {name=Sfpp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1880 -500 0 1 {name=l9 sig_type=std_logic lab=p2}
C {lab_pin.sym} -1720 -500 0 0 {name=l10 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -1980 -500 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1620 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -600 -300 1 0 {name=Cfp model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -600 300 1 0 {name=Csp model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 1 {name=Stpn l=0.45u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 2 1 {name=Stpp l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 500 0 1 {name=l13 sig_type=std_logic lab=p1e}
C {lab_pin.sym} -220 500 0 0 {name=l14 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} -480 500 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 500 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p2 lab=sump}
C {sg13g2_pr/sg13_lv_nmos.sym} -1900 500 0 1 {name=Sdppn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 500 2 1 {name=Sdppp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1880 500 0 1 {name=l17 sig_type=std_logic lab=selp}
C {lab_pin.sym} -1720 500 0 0 {name=l18 sig_type=std_logic lab=selpb}
C {lab_pin.sym} -1980 500 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1620 500 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 500 0 1 {name=Sdzpn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 500 2 1 {name=Sdzpp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 500 0 1 {name=l21 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -1220 500 0 0 {name=l22 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} -1480 500 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1120 500 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 500 0 1 {name=Sdnpn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 500 2 1 {name=Sdnpp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 500 0 1 {name=l25 sig_type=std_logic lab=seln}
C {lab_pin.sym} -720 500 0 0 {name=l26 sig_type=std_logic lab=selnb}
C {lab_pin.sym} -980 500 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 500 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -1500 -300 0 0 {name=l29 sig_type=std_logic lab=bfp}
C {lab_wire.sym} -1550 300 0 0 {name=l30 sig_type=std_logic lab=bsp}
C {sg13g2_pr/cap_cpara.sym} -1200 -620 0 0 {name=Cw_outp model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -1200 -590 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1100 -220 0 0 {name=Cw_bfp model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -1100 -190 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1100 220 2 0 {name=Cw_bsp model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -1100 190 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -420 100 0 0 {name=Cw_sump model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -420 130 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -150 2 1 {name=Sifnn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -150 0 1 {name=Sifnp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -150 0 0 {name=l35 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2120 -150 0 1 {name=l36 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2380 -150 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -150 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=Sisnn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 150 2 0 {name=Sisnp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 150 0 0 {name=l39 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2120 150 0 1 {name=l40 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2380 150 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 150 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {ipin.sym} 2600 0 0 1 {name=p3 lab=vinn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -500 2 1 {name=Sfnn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 1 {name=Sfnp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -500 0 0 {name=l43 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1720 -500 0 1 {name=l44 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1980 -500 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -500 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 -300 3 1 {name=Cfn model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 300 3 1 {name=Csn model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=Stnn l=0.45u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 2 0 {name=Stnp l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l47 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 220 500 0 1 {name=l48 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 480 500 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 500 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {iopin.sym} 200 0 0 1 {name=p4 lab=sumn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=Sdpnn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 2 0 {name=Sdpnp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 500 0 0 {name=l51 sig_type=std_logic lab=selp}
C {lab_pin.sym} 1720 500 0 1 {name=l52 sig_type=std_logic lab=selpb}
C {lab_pin.sym} 1980 500 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=Sdznn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 2 0 {name=Sdznp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 500 0 0 {name=l55 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1220 500 0 1 {name=l56 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 1480 500 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 500 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Sdnnn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 2 0 {name=Sdnnp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l59 sig_type=std_logic lab=seln}
C {lab_pin.sym} 720 500 0 1 {name=l60 sig_type=std_logic lab=selnb}
C {lab_pin.sym} 980 500 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1500 -300 0 0 {name=l63 sig_type=std_logic lab=bfn}
C {lab_wire.sym} 1550 300 0 0 {name=l64 sig_type=std_logic lab=bsn}
C {sg13g2_pr/cap_cpara.sym} 1200 -620 0 1 {name=Cw_outn model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 -590 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -220 0 1 {name=Cw_bfn model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1100 -190 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 220 2 1 {name=Cw_bsn model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 100 0 1 {name=Cw_sumn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -600 0 1 {name=Srn l=0.45u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 2 1 {name=Srp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -600 0 1 {name=l69 sig_type=std_logic lab=p1}
C {lab_pin.sym} 80 -600 0 0 {name=l70 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -180 -600 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -600 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {iopin.sym} -200 -700 0 0 {name=p5 lab=outp}
C {iopin.sym} 200 -700 0 1 {name=p6 lab=outn}
C {ipin.sym} -2600 750 0 0 {name=p7 lab=vrefp}
C {ipin.sym} -2600 800 0 0 {name=p8 lab=vcm}
C {ipin.sym} -2600 850 0 0 {name=p9 lab=vrefn}
C {ipin.sym} -2600 900 0 0 {name=p10 lab=vcmi}
C {ipin.sym} -2600 -1060 0 0 {name=p11 lab=p1}
C {lab_pin.sym} -2560 -1060 0 1 {name=l73 sig_type=std_logic lab=p1}
C {ipin.sym} -2600 -1040 0 0 {name=p12 lab=p1b}
C {lab_pin.sym} -2560 -1040 0 1 {name=l74 sig_type=std_logic lab=p1b}
C {ipin.sym} -2600 -1020 0 0 {name=p13 lab=p1e}
C {lab_pin.sym} -2560 -1020 0 1 {name=l75 sig_type=std_logic lab=p1e}
C {ipin.sym} -2600 -1000 0 0 {name=p14 lab=p1eb}
C {lab_pin.sym} -2560 -1000 0 1 {name=l76 sig_type=std_logic lab=p1eb}
C {ipin.sym} -2600 -980 0 0 {name=p15 lab=p2}
C {lab_pin.sym} -2560 -980 0 1 {name=l77 sig_type=std_logic lab=p2}
C {ipin.sym} -2600 -960 0 0 {name=p16 lab=p2b}
C {lab_pin.sym} -2560 -960 0 1 {name=l78 sig_type=std_logic lab=p2b}
C {ipin.sym} -2600 -940 0 0 {name=p17 lab=selp}
C {lab_pin.sym} -2560 -940 0 1 {name=l79 sig_type=std_logic lab=selp}
C {ipin.sym} -2600 -920 0 0 {name=p18 lab=selpb}
C {lab_pin.sym} -2560 -920 0 1 {name=l80 sig_type=std_logic lab=selpb}
C {ipin.sym} -2600 -900 0 0 {name=p19 lab=sel0}
C {lab_pin.sym} -2560 -900 0 1 {name=l81 sig_type=std_logic lab=sel0}
C {ipin.sym} -2600 -880 0 0 {name=p20 lab=sel0b}
C {lab_pin.sym} -2560 -880 0 1 {name=l82 sig_type=std_logic lab=sel0b}
C {ipin.sym} -2600 -860 0 0 {name=p21 lab=seln}
C {lab_pin.sym} -2560 -860 0 1 {name=l83 sig_type=std_logic lab=seln}
C {ipin.sym} -2600 -840 0 0 {name=p22 lab=selnb}
C {lab_pin.sym} -2560 -840 0 1 {name=l84 sig_type=std_logic lab=selnb}
C {iopin.sym} -2600 -800 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} -2540 -800 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {iopin.sym} -2600 980 0 1 {name=p24 lab=vss}
C {lab_pin.sym} -2540 980 0 1 {name=l86 sig_type=std_logic lab=vss}
