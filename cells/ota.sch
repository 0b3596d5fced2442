v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Two-stage OTA, Miller capacitors returned to the NMOS cascode sources} -600 -560 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -340 0 0 {name=M7a l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M7a: load, gm/Id near 15 hot keeps Vdsat at 155 mV} -160 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -220 0 0 {name=M5a l=0.3u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M5a: cascode, weak inversion for a 145 mV Vdsat} -160 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -60 0 0 {name=M3a l=0.75u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3a: cascode, weak inversion, 0.75 um for gain} -160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=M1a l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1a: gm near 1.1 mS at 64 uA, 36 um2 for offset} -160 120 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -280 0 0 {name=l1 sig_type=std_logic lab=ya}
C {lab_pin.sym} -180 -110 0 0 {name=l2 sig_type=std_logic lab=o1a}
C {lab_pin.sym} -180 30 0 0 {name=l3 sig_type=std_logic lab=xa}
C {lab_pin.sym} -220 -340 0 1 {name=l4 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -220 -220 0 1 {name=l5 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -180 -220 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -60 0 1 {name=l7 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -180 -60 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 80 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -220 0 1 {name=M9a l=0.75u w=220u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M9a: gm2 near 3 mS at 240 uA, sets Vsg2 inside the stack window} -540 -180 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 240 0 1 {name=M11a l=2u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M11a: 240 uA load, 2 um for the second-stage gain} -540 280 0 1 0.2 0.2 {}
C {lab_pin.sym} -480 240 0 1 {name=l10 sig_type=std_logic lab=vbn2}
C {opin.sym} -580 0 0 1 {name=p11 lab=outp}
C {sg13g2_pr/cap_cmim.sym} -360 60 0 0 {name=Cca model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
T {Cca: 1.54 pF, beta times the unity-gain frequency above 43 MHz} -340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -160 0 0 {name=Mka l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mka: holds M9a off in power-down} -60 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -160 0 1 {name=l12 sig_type=std_logic lab=en}
C {ipin.sym} -300 80 0 0 {name=p13 lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 1 {name=M7b l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M7a} 160 -300 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -220 0 1 {name=M5b l=0.3u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M5a} 160 -180 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 1 {name=M3b l=0.75u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M3a} 160 -20 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 1 {name=M1b l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1a} 160 120 0 1 0.2 0.2 {}
C {lab_pin.sym} 180 -280 0 1 {name=l18 sig_type=std_logic lab=yb}
C {lab_pin.sym} 180 -110 0 1 {name=l19 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 180 30 0 1 {name=l20 sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 -340 0 0 {name=l21 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 220 -220 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 180 -220 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l24 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 180 -60 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 80 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=M9b l=0.75u w=220u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M9a} 540 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 240 0 0 {name=M11b l=2u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M11a} 540 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 240 0 0 {name=l27 sig_type=std_logic lab=vbn2}
C {opin.sym} 580 0 0 0 {name=p28 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 360 60 0 0 {name=Ccb model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
T {matches Cca} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 1 {name=Mkb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches Mka} 60 -120 0 1 0.2 0.2 {}
C {lab_pin.sym} 120 -160 0 0 {name=l29 sig_type=std_logic lab=en}
C {ipin.sym} 300 80 0 1 {name=p30 lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 1 0 {name=Ro1p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 1 0 {name=Ro1n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ro1n, Ro1p: join o1a and o1b in p1, so no residue carries into the sample} 40 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} -30 -230 0 0 {name=l51 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 30 -230 0 1 {name=l52 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 0 -270 3 0 {name=l53 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 0 -230 1 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -30 -40 0 0 {name=l55 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 30 -40 0 1 {name=l56 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 0 -80 3 0 {name=l57 sig_type=std_logic lab=p1}
C {lab_pin.sym} 0 -40 1 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M0 l=1u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M0: 128 uA, weak inversion for a 145 mV Vdsat hot} 40 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 240 0 1 {name=l36 sig_type=std_logic lab=vbn}
C {iopin.sym} -640 -420 0 1 {name=p37 lab=vdd}
C {iopin.sym} -640 420 0 1 {name=p38 lab=vss}
C {ipin.sym} -900 -540 0 0 {name=p39 lab=vcmfb}
C {lab_pin.sym} -860 -540 0 0 {name=l40 sig_type=std_logic lab=vcmfb}
C {ipin.sym} -900 -520 0 0 {name=p41 lab=vbpc}
C {lab_pin.sym} -860 -520 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {ipin.sym} -900 -500 0 0 {name=p43 lab=vbnc}
C {lab_pin.sym} -860 -500 0 0 {name=l44 sig_type=std_logic lab=vbnc}
C {ipin.sym} -900 -480 0 0 {name=p45 lab=vbn}
C {lab_pin.sym} -860 -480 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {ipin.sym} -900 -460 0 0 {name=p47 lab=vbn2}
C {lab_pin.sym} -860 -460 0 0 {name=l48 sig_type=std_logic lab=vbn2}
C {ipin.sym} -900 -440 0 0 {name=p49 lab=en}
C {lab_pin.sym} -860 -440 0 0 {name=l50 sig_type=std_logic lab=en}
C {ipin.sym} -900 -420 0 0 {name=p59 lab=p1}
C {lab_pin.sym} -860 -420 0 0 {name=l60 sig_type=std_logic lab=p1}
C {ipin.sym} -900 -400 0 0 {name=p61 lab=p1b}
C {lab_pin.sym} -860 -400 0 0 {name=l62 sig_type=std_logic lab=p1b}
N -180 -420 -180 -370 {}
N -180 -370 -180 -340 {}
N -180 -310 -180 -280 {lab=ya}
N -180 -280 -180 -250 {lab=ya}
N -180 -190 -180 -130 {lab=o1a}
N -180 -130 -180 -110 {lab=o1a}
N -180 -110 -180 -90 {lab=o1a}
N -180 -30 -180 10 {lab=xa}
N -180 10 -180 30 {lab=xa}
N -180 30 -180 50 {lab=xa}
N -180 110 -180 110 {lab=tail}
N -180 110 20 110 {lab=tail}
N -520 -420 -520 -250 {}
N -520 -250 -520 -220 {}
N -520 -190 -520 0 {}
N -520 0 -520 130 {}
N -520 130 -520 210 {}
N -520 240 -520 270 {}
N -520 240 -520 270 {}
N -520 270 -520 420 {}
N -480 -220 -300 -220 {}
N -300 -220 -300 -130 {}
N -300 -130 -260 -130 {}
N -260 -130 -180 -130 {}
N -580 0 -520 0 {}
N -360 10 -360 30 {}
N -360 10 -260 10 {}
N -260 10 -180 10 {}
N -360 90 -360 130 {}
N -520 130 -360 130 {}
N -80 -420 -80 -190 {}
N -80 -190 -80 -160 {}
N -180 -130 -80 -130 {}
N -300 80 -220 80 {}
N 180 -420 180 -370 {}
N 180 -370 180 -340 {}
N 180 -310 180 -280 {lab=yb}
N 180 -280 180 -250 {lab=yb}
N 180 -190 180 -130 {lab=o1b}
N 180 -130 180 -110 {lab=o1b}
N 180 -110 180 -90 {lab=o1b}
N 180 -30 180 10 {lab=xb}
N 180 10 180 30 {lab=xb}
N 180 30 180 50 {lab=xb}
N 180 110 180 110 {lab=tail}
N 20 110 180 110 {lab=tail}
N 520 -420 520 -250 {}
N 520 -250 520 -220 {}
N 520 -190 520 0 {}
N 520 0 520 130 {}
N 520 130 520 210 {}
N 520 240 520 270 {}
N 520 240 520 270 {}
N 520 270 520 420 {}
N 300 -220 480 -220 {}
N 300 -220 300 -130 {}
N 180 -130 260 -130 {}
N 260 -130 300 -130 {}
N 520 0 580 0 {}
N 360 10 360 30 {}
N 180 10 260 10 {}
N 260 10 360 10 {}
N 360 90 360 130 {}
N 360 130 520 130 {}
N 80 -420 80 -190 {}
N 80 -190 80 -160 {}
N 80 -130 180 -130 {}
N 220 80 300 80 {}
N 20 110 20 150 {}
N 20 150 20 210 {}
N 20 240 20 270 {}
N 20 240 20 270 {}
N 20 270 20 420 {}
N -640 -420 -520 -420 {}
N -520 -420 -180 -420 {}
N -180 -420 -80 -420 {}
N -80 -420 80 -420 {}
N 80 -420 180 -420 {}
N 180 -420 520 -420 {}
N 520 -420 640 -420 {}
N -640 420 -520 420 {}
N -520 420 20 420 {}
N 20 420 520 420 {}
N 520 420 640 420 {}
N -900 -540 -860 -540 {}
N -900 -520 -860 -520 {}
N -900 -500 -860 -500 {}
N -900 -480 -860 -480 {}
N -900 -460 -860 -460 {}
N -900 -440 -860 -440 {}
N -900 -420 -860 -420 {}
N -900 -400 -860 -400 {}
