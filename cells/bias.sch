v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bias from the 20 uA reference, stack and common-mode references, power-down clamps} -600 -560 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -100 0 0 {name=Msw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Msw: opens the reference path in power-down} -1060 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -1120 -100 0 0 {name=l1 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} -1080 -100 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 -130 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 200 0 0 {name=Mb1 l=1u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mb1: 20 uA unit of the NMOS mirror, 10 um fingers as M0} -1060 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -1080 -70 0 1 {name=l4 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} -950 -400 0 0 {name=Mp1 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mp1: 20 uA PMOS mirror unit, 2 um against channel-length modulation} -910 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -950 -100 0 0 {name=Msw2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Msw2: stacks Mn2 off in power-down} -910 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -970 -100 0 0 {name=l5 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} -930 -100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -950 200 0 0 {name=Mn2 l=1u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mn2: feeds the PMOS mirror} -910 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -970 200 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -930 -370 0 1 {name=l8 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=Mp3 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mp3: 20 uA} -760 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -820 -400 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -100 0 0 {name=Mr1 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mr1: M1a fingers at the same current density} -760 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 200 0 0 {name=Mr2 l=0.3u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mr2: short triode, its drop tracks the tail Vdsat. Narrowed to set vcmi about 6 mV high, because the summing nodes settle below vcmi in amplify} -760 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -820 200 0 0 {name=l11 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} -780 -370 0 1 {name=l12 sig_type=std_logic lab=vcmi}
C {sg13g2_pr/cap_cmim.sym} -680 100 0 0 {name=Cd model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {Cd: 1.9 pF holds vcmi against the top-plate charge} -660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -400 0 0 {name=Mp2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mp2: 10 uA} -560 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -620 -400 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -200 0 0 {name=Mbc l=0.75u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mbc: one M3a finger} -560 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=Mx l=0.3u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mx: short triode, its drop tracks the M1a Vdsat} -560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -620 0 0 0 {name=l15 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -580 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 250 0 0 {name=M0q l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M0q: an eighth of M0} -560 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -620 250 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -580 -370 0 1 {name=l18 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -200 0 0 {name=M3q l=0.75u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3q: holds the Vds of M1q near that of M1a} -410 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -470 -200 0 0 {name=l19 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -430 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 0 0 0 {name=M1q l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1q: one M1a finger, its source follows the tail level} -410 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -470 0 0 0 {name=l21 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} -430 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -400 0 0 {name=My l=0.3u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {My: short triode, its drop tracks the M7a Vdsat} -210 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -270 -400 0 0 {name=l23 sig_type=std_logic lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -250 0 0 {name=Mpc l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mpc: one M5a finger} -210 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} -230 -250 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 0 0 0 {name=Msw3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Msw3: stacks Mn3 off in power-down} -210 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -270 0 0 0 {name=l25 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} -230 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 250 0 0 {name=Mn3 l=1u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mn3: 12 uA} -210 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -270 250 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -230 -220 0 1 {name=l28 sig_type=std_logic lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=Mp5 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mp5: 15 uA} -60 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -400 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 250 0 0 {name=Mb2 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mb2: one M11a finger, so 240 uA a side} -60 290 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -370 0 1 {name=l30 sig_type=std_logic lab=vbn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M7r l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M7r: a quarter of M7a} 140 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -400 0 0 {name=l31 sig_type=std_logic lab=ndr}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=M5r l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M5r: a quarter of M5a} 140 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -250 0 0 {name=l32 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 120 -250 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=M3r l=0.75u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3r: a quarter of M3a} 140 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -50 0 0 {name=l34 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 120 -50 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1r l=0.5u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1r: a quarter of M1a} 140 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 100 0 0 {name=l36 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 120 100 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=M0r l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M0r: an eighth of M0, the current of one M1a} 140 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 250 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -220 0 1 {name=l39 sig_type=std_logic lab=o1r}
C {lab_pin.sym} 120 -20 0 1 {name=l40 sig_type=std_logic lab=xr}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=Mdr l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mdr: a quarter of Md} 340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=Mcr l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mcr: a quarter of Mc} 340 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -50 0 0 {name=l41 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 320 -50 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Mer l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mer: copy of Me} 340 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 250 0 0 {name=l43 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 320 -370 0 1 {name=l44 sig_type=std_logic lab=ndr}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -400 0 0 {name=M9r l=0.75u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M9r: a quarter of M9a, closes the loop that sets vbcm} 590 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 530 -400 0 0 {name=l45 sig_type=std_logic lab=o1r}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 250 0 0 {name=M11r l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M11r: a quarter of M11a} 590 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 530 250 0 0 {name=l46 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 570 -370 0 1 {name=l47 sig_type=std_logic lab=vbcm}
C {sg13g2_pr/cap_cmim.sym} 440 100 0 0 {name=Ccr model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {Ccr: a quarter of Cca} 460 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 70 0 0 {name=l48 sig_type=std_logic lab=xr}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Mvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mvp: drives the clamps only} 840 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -400 0 0 {name=l49 sig_type=std_logic lab=bias_en}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=Mvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -250 0 0 {name=l50 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 820 -370 0 1 {name=l51 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 250 0 0 {name=Mk1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp} 990 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 930 250 0 0 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 970 220 0 1 {name=l53 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=Mk2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 250 0 0 {name=l54 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 220 0 1 {name=l55 sig_type=std_logic lab=vbn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 250 0 0 {name=Mk3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 250 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1270 220 0 1 {name=l57 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=Mk4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l58 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1420 -370 0 1 {name=l59 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -400 0 0 {name=Mk5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 -400 0 0 {name=l60 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1570 -370 0 1 {name=l61 sig_type=std_logic lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 0 0 {name=Mk6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 250 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1720 220 0 1 {name=l63 sig_type=std_logic lab=vcmi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 250 0 0 {name=Mk7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 250 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1870 220 0 1 {name=l65 sig_type=std_logic lab=vbcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=Mk8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l66 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 2020 -370 0 1 {name=l67 sig_type=std_logic lab=o1r}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -400 0 0 {name=Mk9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 -400 0 0 {name=l68 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 2170 -370 0 1 {name=l69 sig_type=std_logic lab=ndr}
C {iopin.sym} -1300 -520 0 1 {name=p70 lab=vdd}
C {iopin.sym} -1300 520 0 1 {name=p71 lab=vss}
C {ipin.sym} -1300 -680 0 0 {name=p72 lab=ibias}
C {lab_pin.sym} -1260 -680 0 0 {name=l73 sig_type=std_logic lab=ibias}
C {ipin.sym} -1300 -660 0 0 {name=p74 lab=bias_en}
C {lab_pin.sym} -1260 -660 0 0 {name=l75 sig_type=std_logic lab=bias_en}
C {opin.sym} -1300 -640 0 0 {name=p76 lab=vbn}
C {lab_pin.sym} -1260 -640 0 0 {name=l77 sig_type=std_logic lab=vbn}
C {opin.sym} -1300 -620 0 0 {name=p78 lab=vbn2}
C {lab_pin.sym} -1260 -620 0 0 {name=l79 sig_type=std_logic lab=vbn2}
C {opin.sym} -1300 -600 0 0 {name=p80 lab=vbnc}
C {lab_pin.sym} -1260 -600 0 0 {name=l81 sig_type=std_logic lab=vbnc}
C {opin.sym} -1300 -580 0 0 {name=p82 lab=vbpc}
C {lab_pin.sym} -1260 -580 0 0 {name=l83 sig_type=std_logic lab=vbpc}
C {opin.sym} -1300 -560 0 0 {name=p84 lab=vbcm}
C {lab_pin.sym} -1260 -560 0 0 {name=l85 sig_type=std_logic lab=vbcm}
C {opin.sym} -1300 -540 0 0 {name=p86 lab=vcmi}
C {lab_pin.sym} -1260 -540 0 0 {name=l87 sig_type=std_logic lab=vcmi}
N -1120 170 -1120 200 {}
N -1120 170 -1080 170 {}
N -1080 200 -1080 230 {}
N -1080 200 -1080 230 {}
N -1080 230 -1080 520 {}
N -1080 -70 -1080 170 {}
N -970 -400 -970 -370 {}
N -970 -370 -930 -370 {}
N -930 -430 -930 -400 {}
N -930 -520 -930 -430 {}
N -930 -430 -930 -400 {}
N -930 200 -930 230 {}
N -930 200 -930 230 {}
N -930 230 -930 520 {}
N -930 -370 -930 -130 {}
N -930 -70 -930 170 {}
N -780 -430 -780 -400 {}
N -780 -520 -780 -430 {}
N -780 -430 -780 -400 {}
N -820 -130 -820 -100 {}
N -820 -130 -780 -130 {}
N -780 200 -780 230 {}
N -780 200 -780 230 {}
N -780 230 -780 520 {}
N -780 -370 -780 -250 {}
N -780 -250 -780 -130 {}
N -780 -70 -780 170 {}
N -680 -250 -680 70 {}
N -780 -250 -680 -250 {}
N -680 130 -680 520 {}
N -580 -430 -580 -400 {}
N -580 -520 -580 -430 {}
N -580 -430 -580 -400 {}
N -620 -230 -620 -200 {}
N -620 -230 -580 -230 {}
N -580 250 -580 280 {}
N -580 250 -580 280 {}
N -580 280 -580 520 {}
N -580 -370 -580 -230 {}
N -580 -170 -580 -30 {}
N -580 30 -580 120 {}
N -580 120 -580 220 {}
N -430 -520 -430 -230 {}
N -430 -170 -430 -30 {}
N -430 30 -430 120 {}
N -580 120 -430 120 {}
N -230 -430 -230 -400 {}
N -230 -520 -230 -430 {}
N -230 -430 -230 -400 {}
N -270 -250 -270 -220 {}
N -270 -220 -230 -220 {}
N -230 250 -230 280 {}
N -230 250 -230 280 {}
N -230 280 -230 520 {}
N -230 -370 -230 -280 {}
N -230 -220 -230 -30 {}
N -230 30 -230 220 {}
N -80 -430 -80 -400 {}
N -80 -520 -80 -430 {}
N -80 -430 -80 -400 {}
N -120 220 -120 250 {}
N -120 220 -80 220 {}
N -80 250 -80 280 {}
N -80 250 -80 280 {}
N -80 280 -80 520 {}
N -80 -370 -80 220 {}
N 120 -430 120 -400 {}
N 120 -520 120 -430 {}
N 120 -430 120 -400 {}
N 120 250 120 280 {}
N 120 250 120 280 {}
N 120 280 120 520 {}
N 120 -370 120 -280 {}
N 120 -220 120 -80 {}
N 120 -20 120 70 {}
N 120 130 120 220 {}
N 280 -400 280 -370 {}
N 280 -370 320 -370 {}
N 320 -430 320 -400 {}
N 320 -520 320 -430 {}
N 320 -430 320 -400 {}
N 320 250 320 280 {}
N 320 250 320 280 {}
N 320 280 320 520 {}
N 320 -370 320 -80 {}
N 320 -20 320 220 {}
N 570 -430 570 -400 {}
N 570 -520 570 -430 {}
N 570 -430 570 -400 {}
N 570 250 570 280 {}
N 570 250 570 280 {}
N 570 280 570 520 {}
N 570 -370 570 160 {}
N 570 160 570 220 {}
N 440 130 440 160 {}
N 440 160 570 160 {}
N 820 -430 820 -400 {}
N 820 -520 820 -430 {}
N 820 -430 820 -400 {}
N 820 -250 820 -220 {}
N 820 -250 820 -220 {}
N 820 -220 820 520 {}
N 820 -370 820 -280 {}
N 970 250 970 280 {}
N 970 250 970 280 {}
N 970 280 970 520 {}
N 1120 250 1120 280 {}
N 1120 250 1120 280 {}
N 1120 280 1120 520 {}
N 1270 250 1270 280 {}
N 1270 250 1270 280 {}
N 1270 280 1270 520 {}
N 1420 -430 1420 -400 {}
N 1420 -520 1420 -430 {}
N 1420 -430 1420 -400 {}
N 1570 -430 1570 -400 {}
N 1570 -520 1570 -430 {}
N 1570 -430 1570 -400 {}
N 1720 250 1720 280 {}
N 1720 250 1720 280 {}
N 1720 280 1720 520 {}
N 1870 250 1870 280 {}
N 1870 250 1870 280 {}
N 1870 280 1870 520 {}
N 2020 -430 2020 -400 {}
N 2020 -520 2020 -430 {}
N 2020 -430 2020 -400 {}
N 2170 -430 2170 -400 {}
N 2170 -520 2170 -430 {}
N 2170 -430 2170 -400 {}
N -1300 -520 -930 -520 {}
N -930 -520 -780 -520 {}
N -780 -520 -580 -520 {}
N -580 -520 -430 -520 {}
N -430 -520 -230 -520 {}
N -230 -520 -80 -520 {}
N -80 -520 120 -520 {}
N 120 -520 320 -520 {}
N 320 -520 570 -520 {}
N 570 -520 820 -520 {}
N 820 -520 1420 -520 {}
N 1420 -520 1570 -520 {}
N 1570 -520 2020 -520 {}
N 2020 -520 2170 -520 {}
N 2170 -520 2400 -520 {}
N -1300 520 -1080 520 {}
N -1080 520 -930 520 {}
N -930 520 -780 520 {}
N -780 520 -680 520 {}
N -680 520 -580 520 {}
N -580 520 -230 520 {}
N -230 520 -80 520 {}
N -80 520 120 520 {}
N 120 520 320 520 {}
N 320 520 570 520 {}
N 570 520 820 520 {}
N 820 520 970 520 {}
N 970 520 1120 520 {}
N 1120 520 1270 520 {}
N 1270 520 1720 520 {}
N 1720 520 1870 520 {}
N 1870 520 2400 520 {}
N -1300 -680 -1260 -680 {}
N -1300 -660 -1260 -660 {}
N -1300 -640 -1260 -640 {}
N -1300 -620 -1260 -620 {}
N -1300 -600 -1260 -600 {}
N -1300 -580 -1260 -580 {}
N -1300 -560 -1260 -560 {}
N -1300 -540 -1260 -540 {}
