v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {OTA core: OTA, CMFB and bias, netlisted flat} -600 -560 0 0 0.5 0.5 {}
C {ota.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} -60 10 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -60 30 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -60 50 0 0 {name=l3 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -60 70 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -60 90 0 0 {name=l5 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} -60 110 0 0 {name=l6 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -60 130 0 0 {name=l7 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -60 150 0 0 {name=l8 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 220 10 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 30 0 1 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 50 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 70 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 170 0 0 {name=l70 sig_type=std_logic lab=p1}
C {lab_pin.sym} -60 190 0 0 {name=l71 sig_type=std_logic lab=p1b}
C {cmfb.sym} 0 300 0 0 {name=xcmfb}
C {lab_pin.sym} -60 310 0 0 {name=l13 sig_type=std_logic lab=senp}
C {lab_pin.sym} -60 330 0 0 {name=l14 sig_type=std_logic lab=senn}
C {lab_pin.sym} -60 350 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -60 370 0 0 {name=l16 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} -60 390 0 0 {name=l17 sig_type=std_logic lab=p1}
C {lab_pin.sym} -60 410 0 0 {name=l18 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -60 430 0 0 {name=l19 sig_type=std_logic lab=p2}
C {lab_pin.sym} -60 450 0 0 {name=l20 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -60 470 0 0 {name=l21 sig_type=std_logic lab=cm_rst}
C {lab_pin.sym} -60 490 0 0 {name=l22 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 220 310 0 1 {name=l23 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 220 330 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 350 0 1 {name=l25 sig_type=std_logic lab=vss}
C {bias.sym} 0 600 0 0 {name=xbias}
C {lab_pin.sym} -60 610 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -60 630 0 0 {name=l27 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 220 610 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 630 0 1 {name=l29 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 220 650 0 1 {name=l30 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 220 670 0 1 {name=l31 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 690 0 1 {name=l32 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 220 710 0 1 {name=l33 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 220 730 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 750 0 1 {name=l35 sig_type=std_logic lab=vss}
C {ipin.sym} -500 0 0 0 {name=p36 lab=inp}
C {lab_pin.sym} -460 0 0 0 {name=l37 sig_type=std_logic lab=inp}
C {ipin.sym} -500 20 0 0 {name=p38 lab=inn}
C {lab_pin.sym} -460 20 0 0 {name=l39 sig_type=std_logic lab=inn}
C {opin.sym} -500 40 0 0 {name=p40 lab=outp}
C {lab_pin.sym} -460 40 0 0 {name=l41 sig_type=std_logic lab=outp}
C {opin.sym} -500 60 0 0 {name=p42 lab=outn}
C {lab_pin.sym} -460 60 0 0 {name=l43 sig_type=std_logic lab=outn}
C {ipin.sym} -500 80 0 0 {name=p44 lab=senp}
C {lab_pin.sym} -460 80 0 0 {name=l45 sig_type=std_logic lab=senp}
C {ipin.sym} -500 100 0 0 {name=p46 lab=senn}
C {lab_pin.sym} -460 100 0 0 {name=l47 sig_type=std_logic lab=senn}
C {ipin.sym} -500 120 0 0 {name=p48 lab=vcm}
C {lab_pin.sym} -460 120 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {opin.sym} -500 140 0 0 {name=p50 lab=vcmi}
C {lab_pin.sym} -460 140 0 0 {name=l51 sig_type=std_logic lab=vcmi}
C {ipin.sym} -500 160 0 0 {name=p52 lab=ibias}
C {lab_pin.sym} -460 160 0 0 {name=l53 sig_type=std_logic lab=ibias}
C {ipin.sym} -500 180 0 0 {name=p54 lab=bias_en}
C {lab_pin.sym} -460 180 0 0 {name=l55 sig_type=std_logic lab=bias_en}
C {ipin.sym} -500 200 0 0 {name=p56 lab=cm_rst}
C {lab_pin.sym} -460 200 0 0 {name=l57 sig_type=std_logic lab=cm_rst}
C {ipin.sym} -500 220 0 0 {name=p58 lab=p1}
C {lab_pin.sym} -460 220 0 0 {name=l59 sig_type=std_logic lab=p1}
C {ipin.sym} -500 240 0 0 {name=p60 lab=p1b}
C {lab_pin.sym} -460 240 0 0 {name=l61 sig_type=std_logic lab=p1b}
C {ipin.sym} -500 260 0 0 {name=p62 lab=p2}
C {lab_pin.sym} -460 260 0 0 {name=l63 sig_type=std_logic lab=p2}
C {ipin.sym} -500 280 0 0 {name=p64 lab=p2b}
C {lab_pin.sym} -460 280 0 0 {name=l65 sig_type=std_logic lab=p2b}
C {iopin.sym} -500 300 0 0 {name=p66 lab=vdd}
C {lab_pin.sym} -460 300 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {iopin.sym} -500 320 0 0 {name=p68 lab=vss}
C {lab_pin.sym} -460 320 0 0 {name=l69 sig_type=std_logic lab=vss}
N -60 10 -20 10 {}
N -60 30 -20 30 {}
N -60 50 -20 50 {}
N -60 70 -20 70 {}
N -60 90 -20 90 {}
N -60 110 -20 110 {}
N -60 130 -20 130 {}
N -60 150 -20 150 {}
N 180 10 220 10 {}
N 180 30 220 30 {}
N 180 50 220 50 {}
N 180 70 220 70 {}
N -60 310 -20 310 {}
N -60 330 -20 330 {}
N -60 350 -20 350 {}
N -60 370 -20 370 {}
N -60 390 -20 390 {}
N -60 410 -20 410 {}
N -60 430 -20 430 {}
N -60 450 -20 450 {}
N -60 470 -20 470 {}
N -60 490 -20 490 {}
N 180 310 220 310 {}
N 180 330 220 330 {}
N 180 350 220 350 {}
N -60 610 -20 610 {}
N -60 630 -20 630 {}
N 180 610 220 610 {}
N 180 630 220 630 {}
N 180 650 220 650 {}
N 180 670 220 670 {}
N 180 690 220 690 {}
N 180 710 220 710 {}
N 180 730 220 730 {}
N 180 750 220 750 {}
N -500 0 -460 0 {}
N -500 20 -460 20 {}
N -500 40 -460 40 {}
N -500 60 -460 60 {}
N -500 80 -460 80 {}
N -500 100 -460 100 {}
N -500 120 -460 120 {}
N -500 140 -460 140 {}
N -500 160 -460 160 {}
N -500 180 -460 180 {}
N -500 200 -460 200 {}
N -500 220 -460 220 {}
N -500 240 -460 240 {}
N -500 260 -460 260 {}
N -500 280 -460 280 {}
N -500 300 -460 300 {}
N -500 320 -460 320 {}
N -60 170 -20 170 {}
N -60 190 -20 190 {}
