v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB, inverting branch into the first-stage load gates} -600 -560 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -330 0 0 {name=Ss1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ss1: series switch, pole with Cs1 near 800 MHz} -600 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -330 0 1 {name=Ss1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -660 -330 0 0 {name=l1 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -560 -330 0 1 {name=l2 sig_type=std_logic lab=cm_rst}
C {lab_pin.sym} -620 -330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 -330 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {ipin.sym} -620 -400 0 0 {name=p5 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -150 0 0 {name=Sr1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Sr1: presets Cs1 to vcm in reset} -420 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -150 0 1 {name=Sr1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -150 0 0 {name=l6 sig_type=std_logic lab=cm_rst}
C {lab_pin.sym} -380 -150 0 1 {name=l7 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -440 -150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -150 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -120 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} -200 -270 0 0 {name=Cs1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {Cs1: 96 fF, under a tenth of the output load} -180 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -240 0 0 {name=l11 sig_type=std_logic lab=csp}
C {sg13g2_pr/cap_cmim.sym} -300 200 0 0 {name=Cr1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {Cr1: four times Cs1, removes four fifths of the error each cycle} -280 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 170 0 0 {name=l12 sig_type=std_logic lab=rsp}
C {lab_pin.sym} -300 230 0 0 {name=l13 sig_type=std_logic lab=rop}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 60 0 0 {name=Sh1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Sh1: share switch, scaled with Cr1} -600 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 60 0 1 {name=Sh1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -660 60 0 0 {name=l14 sig_type=std_logic lab=p1}
C {lab_pin.sym} -560 60 0 1 {name=l15 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -620 60 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 60 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 30 0 0 {name=l18 sig_type=std_logic lab=csp}
C {lab_pin.sym} -620 90 0 0 {name=l19 sig_type=std_logic lab=rop}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 60 0 0 {name=Sa1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Sa1: charge switch, scaled with Cr1} -420 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 60 0 1 {name=Sa1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 60 0 0 {name=l20 sig_type=std_logic lab=p2}
C {lab_pin.sym} -380 60 0 1 {name=l21 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -440 60 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 60 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 30 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -440 90 0 0 {name=l25 sig_type=std_logic lab=rop}
T {Sh3: equal NMOS and PMOS widths, so that their charge at the p1 fall cancels on cmsense} -600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 300 0 0 {name=Sh3n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 300 0 1 {name=Sh3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -660 300 0 0 {name=l26 sig_type=std_logic lab=p1}
C {lab_pin.sym} -560 300 0 1 {name=l27 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -620 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 300 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 270 0 0 {name=l30 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} -620 330 0 0 {name=l31 sig_type=std_logic lab=rsp}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 300 0 0 {name=Sa3n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 1 {name=Sa3p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 300 0 0 {name=l32 sig_type=std_logic lab=p2}
C {lab_pin.sym} -380 300 0 1 {name=l33 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -440 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 300 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 270 0 0 {name=l36 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} -440 330 0 0 {name=l37 sig_type=std_logic lab=rsp}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -330 0 0 {name=Ss2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -330 0 1 {name=Ss2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -330 0 0 {name=l38 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 660 -330 0 1 {name=l39 sig_type=std_logic lab=cm_rst}
C {lab_pin.sym} 600 -330 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -330 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {ipin.sym} 600 -400 0 1 {name=p42 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=Sr2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -150 0 1 {name=Sr2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l43 sig_type=std_logic lab=cm_rst}
C {lab_pin.sym} 480 -150 0 1 {name=l44 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 420 -150 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -150 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -120 0 0 {name=l47 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 200 -270 0 0 {name=Cs2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -240 0 1 {name=l48 sig_type=std_logic lab=csn}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=Cr2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l49 sig_type=std_logic lab=rsn}
C {lab_pin.sym} 300 230 0 0 {name=l50 sig_type=std_logic lab=ron}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 60 0 0 {name=Sh2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 1 {name=Sh2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 60 0 0 {name=l51 sig_type=std_logic lab=p1}
C {lab_pin.sym} 660 60 0 1 {name=l52 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 600 60 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l55 sig_type=std_logic lab=csn}
C {lab_pin.sym} 600 90 0 0 {name=l56 sig_type=std_logic lab=ron}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=Sa2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 60 0 1 {name=Sa2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l57 sig_type=std_logic lab=p2}
C {lab_pin.sym} 480 60 0 1 {name=l58 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 420 60 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 60 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l61 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 90 0 0 {name=l62 sig_type=std_logic lab=ron}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 300 0 0 {name=Sh4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 300 0 1 {name=Sh4p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 300 0 0 {name=l63 sig_type=std_logic lab=p1}
C {lab_pin.sym} 660 300 0 1 {name=l64 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 600 300 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 270 0 0 {name=l67 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 600 330 0 0 {name=l68 sig_type=std_logic lab=rsn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Sa4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 1 {name=Sa4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l69 sig_type=std_logic lab=p2}
C {lab_pin.sym} 480 300 0 1 {name=l70 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 420 300 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 270 0 0 {name=l73 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 420 330 0 0 {name=l74 sig_type=std_logic lab=rsn}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -180 0 0 {name=Sr3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Sr3: holds cmsense at vbcm in reset} -60 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -150 0 0 {name=l75 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} -120 -180 0 0 {name=l76 sig_type=std_logic lab=cm_rst}
C {lab_pin.sym} -80 -180 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 1 {name=Md l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Md: equal to M7a, so the branch carries the load current} 20 -160 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -60 0 0 {name=Mc l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mc: gm/Id near 5, short so that its gate loads cmsense lightly} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 60 0 0 {name=Me l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Me: opens the branch in power-down} 60 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -300 0 0 {name=l78 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 0 60 0 0 {name=l79 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 -60 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=Mk l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mk: holds the load gates off in power-down} 200 -160 0 0 0.2 0.2 {}
C {opin.sym} 260 -130 0 0 {name=p81 lab=vcmfb}
C {lab_pin.sym} 140 -200 0 0 {name=l82 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 160 0 0 {name=Min l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Min: drives the reset switches only} 860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 60 0 0 {name=Mip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 110 0 0 {name=l83 sig_type=std_logic lab=cm_rst}
C {lab_pin.sym} 840 110 0 1 {name=l84 sig_type=std_logic lab=rstb}
C {iopin.sym} -900 -460 0 1 {name=p88 lab=vdd}
C {iopin.sym} -900 460 0 1 {name=p89 lab=vss}
C {ipin.sym} -1000 -600 0 0 {name=p90 lab=vcm}
C {lab_pin.sym} -960 -600 0 0 {name=l91 sig_type=std_logic lab=vcm}
C {ipin.sym} -1000 -580 0 0 {name=p92 lab=vbcm}
C {lab_pin.sym} -960 -580 0 0 {name=l93 sig_type=std_logic lab=vbcm}
C {ipin.sym} -1000 -560 0 0 {name=p94 lab=p1}
C {lab_pin.sym} -960 -560 0 0 {name=l95 sig_type=std_logic lab=p1}
C {ipin.sym} -1000 -540 0 0 {name=p96 lab=p1b}
C {lab_pin.sym} -960 -540 0 0 {name=l97 sig_type=std_logic lab=p1b}
C {ipin.sym} -1000 -520 0 0 {name=p98 lab=p2}
C {lab_pin.sym} -960 -520 0 0 {name=l99 sig_type=std_logic lab=p2}
C {ipin.sym} -1000 -500 0 0 {name=p100 lab=p2b}
C {lab_pin.sym} -960 -500 0 0 {name=l101 sig_type=std_logic lab=p2b}
C {ipin.sym} -1000 -480 0 0 {name=p102 lab=cm_rst}
C {lab_pin.sym} -960 -480 0 0 {name=l103 sig_type=std_logic lab=cm_rst}
C {ipin.sym} -1000 -460 0 0 {name=p104 lab=en}
C {lab_pin.sym} -960 -460 0 0 {name=l105 sig_type=std_logic lab=en}
N -620 -360 -600 -360 {}
N -620 -300 -600 -300 {}
N -620 -360 -600 -360 {}
N -620 -400 -620 -360 {lab=outp}
N -620 -300 -620 -240 {lab=csp}
N -620 -240 -440 -240 {lab=csp}
N -440 -240 -200 -240 {lab=csp}
N -440 -180 -420 -180 {}
N -440 -120 -420 -120 {}
N -440 -240 -440 -180 {}
N -200 -300 -200 -300 {lab=cmsense}
N -200 -300 -80 -300 {lab=cmsense}
N -80 -300 0 -300 {lab=cmsense}
N -620 30 -600 30 {}
N -620 90 -600 90 {}
N -440 30 -420 30 {}
N -440 90 -420 90 {}
N -620 270 -600 270 {}
N -620 330 -600 330 {}
N -440 270 -420 270 {}
N -440 330 -420 330 {}
N 600 -360 620 -360 {}
N 600 -300 620 -300 {}
N 600 -360 620 -360 {}
N 600 -400 600 -360 {lab=outn}
N 600 -300 600 -240 {lab=csn}
N 200 -240 420 -240 {lab=csn}
N 420 -240 600 -240 {lab=csn}
N 420 -180 440 -180 {}
N 420 -120 440 -120 {}
N 420 -240 420 -180 {}
N 200 -300 200 -300 {lab=cmsense}
N 0 -300 200 -300 {lab=cmsense}
N 600 30 620 30 {}
N 600 90 620 90 {}
N 420 30 440 30 {}
N 420 90 440 90 {}
N 600 270 620 270 {}
N 600 330 620 330 {}
N 420 270 440 270 {}
N 420 330 440 330 {}
N -80 -300 -80 -210 {}
N 0 -300 0 -60 {}
N 40 -460 40 -230 {}
N 40 -230 40 -200 {}
N 80 -200 80 -170 {}
N 40 -170 80 -170 {}
N 40 -170 40 -130 {lab=vcmfb}
N 40 -130 40 -90 {lab=vcmfb}
N 40 -30 40 30 {lab=cs}
N 40 60 40 90 {}
N 40 60 40 90 {}
N 40 90 40 460 {}
N 180 -460 180 -230 {}
N 180 -230 180 -200 {}
N 180 -170 180 -130 {}
N 40 -130 180 -130 {}
N 180 -130 240 -130 {}
N 240 -130 260 -130 {}
N 840 -460 840 30 {}
N 840 30 840 60 {}
N 840 90 840 110 {lab=rstb}
N 840 110 840 130 {lab=rstb}
N 840 160 840 190 {}
N 840 160 840 190 {}
N 840 190 840 460 {}
N 800 60 800 110 {}
N 800 110 800 160 {}
N 800 160 800 160 {}
N 760 110 800 110 {}
N -900 -460 40 -460 {}
N 40 -460 180 -460 {}
N 180 -460 840 -460 {}
N 840 -460 900 -460 {}
N -900 460 40 460 {}
N 40 460 840 460 {}
N 840 460 900 460 {}
N -1000 -600 -960 -600 {}
N -1000 -580 -960 -580 {}
N -1000 -560 -960 -560 {}
N -1000 -540 -960 -540 {}
N -1000 -520 -960 -520 {}
N -1000 -500 -960 -500 {}
N -1000 -480 -960 -480 {}
N -1000 -460 -960 -460 {}
