v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=FP}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=FN}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=VBP}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=VBPC}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=VBN}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=VBNC}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=VCMO}
T {VBN and VBNC are not used: the sinks take their gate from their own diode} -400 -100 0 0 0.2 0.2 {}
T {tail, six unit sources} -400 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l4 lab=VDDA}
T {6 uA tail, six of the bias unit} 70 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -650 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -680 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 130 -650 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 170 -620 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 170 -650 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -650 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -650 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -680 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 430 -650 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 470 -620 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 470 -650 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -650 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -650 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -680 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 730 -650 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 770 -620 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 770 -650 0 1 {name=l24 lab=VDDA}
T {input pair} -400 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M7 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l27 lab=FN}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l28 lab=VDDA}
T {weak inversion at 3 uA for gm near 85 uS; body on VDDA lifts TAIL clear of FP at vcm 0, fast} 70 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -400 0 0 {name=M8 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -430 0 1 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 130 -400 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 170 -370 0 1 {name=l31 lab=FP}
C {devices/lab_pin.sym} 170 -400 0 1 {name=l32 lab=VDDA}
T {same as M7, drain on FP} 220 -410 0 0 0.2 0.2 {}
T {folding sinks: pair, load and A2 current less the CMFB share} -400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M9 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l33 lab=FP}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l34 lab=VBS}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l36 lab=VSSA}
T {seven units a side carry the pair, load and A2 currents less the CMFB share; 21.6 um2 each keeps their part of Vos1 small, and the long channel their drain conductance on FP low at fast} 70 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -150 0 0 {name=M10 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -180 0 1 {name=l37 lab=FP}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l38 lab=VBS}
C {devices/lab_pin.sym} 170 -120 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 170 -150 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=M11 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l41 lab=FP}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l42 lab=VBS}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -150 0 0 {name=M12 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -180 0 1 {name=l45 lab=FP}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l46 lab=VBS}
C {devices/lab_pin.sym} 470 -120 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 470 -150 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=M13 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l49 lab=FP}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l50 lab=VBS}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -150 0 0 {name=M14 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -180 0 1 {name=l53 lab=FP}
C {devices/lab_pin.sym} 730 -150 0 0 {name=l54 lab=VBS}
C {devices/lab_pin.sym} 770 -120 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 770 -150 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=M46 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l57 lab=FP}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l58 lab=VBS}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -150 0 0 {name=M15 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -180 0 1 {name=l61 lab=FN}
C {devices/lab_pin.sym} 1030 -150 0 0 {name=l62 lab=VBS}
C {devices/lab_pin.sym} 1070 -120 0 1 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 1070 -150 0 1 {name=l64 lab=VSSA}
T {same seven on FN} 1120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M16 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l65 lab=FN}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l66 lab=VBS}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -150 0 0 {name=M17 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 -180 0 1 {name=l69 lab=FN}
C {devices/lab_pin.sym} 1330 -150 0 0 {name=l70 lab=VBS}
C {devices/lab_pin.sym} 1370 -120 0 1 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 1370 -150 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=M18 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l73 lab=FN}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l74 lab=VBS}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -150 0 0 {name=M19 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -180 0 1 {name=l77 lab=FN}
C {devices/lab_pin.sym} 1630 -150 0 0 {name=l78 lab=VBS}
C {devices/lab_pin.sym} 1670 -120 0 1 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 1670 -150 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=M20 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l81 lab=FN}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l82 lab=VBS}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -150 0 0 {name=M47 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 -180 0 1 {name=l85 lab=FN}
C {devices/lab_pin.sym} 1930 -150 0 0 {name=l86 lab=VBS}
C {devices/lab_pin.sym} 1970 -120 0 1 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 1970 -150 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -150 0 0 {name=M69 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l90 lab=VBP}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l91 lab=VBS}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l92 lab=VDDA}
T {one bias unit into the sinks' own diode} 2170 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -150 0 0 {name=M70 l=6u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 -180 0 1 {name=l93 lab=VBS}
C {devices/lab_pin.sym} 2230 -150 0 0 {name=l94 lab=VBS}
C {devices/lab_pin.sym} 2270 -120 0 1 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 2270 -150 0 1 {name=l96 lab=VSSA}
T {diode of the same unit as the sinks, so they track it at every corner} 2320 -160 0 0 0.2 0.2 {}
T {CMFB share, three series segments a side} -400 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M21 l=0.5u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l97 lab=FP}
C {devices/lab_pin.sym} -20 100 0 0 {name=l98 lab=CMC}
C {devices/lab_pin.sym} 20 130 0 1 {name=l99 lab=CP1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l100 lab=VSSA}
T {three 0.5u segments keep M39's short-channel threshold, so the share is 1.1 times the CMC current at every corner} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=M58 l=0.5u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 70 0 1 {name=l101 lab=CP1}
C {devices/lab_pin.sym} 130 100 0 0 {name=l102 lab=CMC}
C {devices/lab_pin.sym} 170 130 0 1 {name=l103 lab=CP2}
C {devices/lab_pin.sym} 170 100 0 1 {name=l104 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M73 l=0.5u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l105 lab=CP2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l106 lab=CMC}
C {devices/lab_pin.sym} 320 130 0 1 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 320 100 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=M22 l=0.5u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 70 0 1 {name=l109 lab=FN}
C {devices/lab_pin.sym} 430 100 0 0 {name=l110 lab=CMC}
C {devices/lab_pin.sym} 470 130 0 1 {name=l111 lab=CN1}
C {devices/lab_pin.sym} 470 100 0 1 {name=l112 lab=VSSA}
T {same on FN} 520 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M59 l=0.5u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l113 lab=CN1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l114 lab=CMC}
C {devices/lab_pin.sym} 620 130 0 1 {name=l115 lab=CN2}
C {devices/lab_pin.sym} 620 100 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=M74 l=0.5u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 70 0 1 {name=l117 lab=CN2}
C {devices/lab_pin.sym} 730 100 0 0 {name=l118 lab=CMC}
C {devices/lab_pin.sym} 770 130 0 1 {name=l119 lab=VSSA}
C {devices/lab_pin.sym} 770 100 0 1 {name=l120 lab=VSSA}
T {cascodes and loads} -400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M23 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l121 lab=OUTP}
C {devices/lab_pin.sym} -20 350 0 0 {name=l122 lab=GP}
C {devices/lab_pin.sym} 20 380 0 1 {name=l123 lab=FP}
C {devices/lab_pin.sym} 20 350 0 1 {name=l124 lab=VSSA}
T {wide, weak inversion at 3 uA} 70 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 350 0 0 {name=M24 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 320 0 1 {name=l125 lab=OUTN}
C {devices/lab_pin.sym} 130 350 0 0 {name=l126 lab=GN}
C {devices/lab_pin.sym} 170 380 0 1 {name=l127 lab=FN}
C {devices/lab_pin.sym} 170 350 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 350 0 0 {name=M25 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 1 {name=l129 lab=LP}
C {devices/lab_pin.sym} 280 350 0 0 {name=l130 lab=VBPC}
C {devices/lab_pin.sym} 320 380 0 1 {name=l131 lab=OUTP}
C {devices/lab_pin.sym} 320 350 0 1 {name=l132 lab=VDDA}
T {PMOS cascode, 3 uA} 370 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 350 0 0 {name=M26 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 320 0 1 {name=l133 lab=LN}
C {devices/lab_pin.sym} 430 350 0 0 {name=l134 lab=VBPC}
C {devices/lab_pin.sym} 470 380 0 1 {name=l135 lab=OUTN}
C {devices/lab_pin.sym} 470 350 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=M27 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 1 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 580 350 0 0 {name=l138 lab=VBP}
C {devices/lab_pin.sym} 620 380 0 1 {name=l139 lab=LP}
C {devices/lab_pin.sym} 620 350 0 1 {name=l140 lab=VDDA}
T {3 uA load, three units} 670 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 350 0 0 {name=M28 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 320 0 1 {name=l141 lab=VDDA}
C {devices/lab_pin.sym} 730 350 0 0 {name=l142 lab=VBP}
C {devices/lab_pin.sym} 770 380 0 1 {name=l143 lab=LP}
C {devices/lab_pin.sym} 770 350 0 1 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 350 0 0 {name=M29 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 320 0 1 {name=l145 lab=VDDA}
C {devices/lab_pin.sym} 880 350 0 0 {name=l146 lab=VBP}
C {devices/lab_pin.sym} 920 380 0 1 {name=l147 lab=LP}
C {devices/lab_pin.sym} 920 350 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 350 0 0 {name=M30 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 320 0 1 {name=l149 lab=VDDA}
C {devices/lab_pin.sym} 1030 350 0 0 {name=l150 lab=VBP}
C {devices/lab_pin.sym} 1070 380 0 1 {name=l151 lab=LN}
C {devices/lab_pin.sym} 1070 350 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 350 0 0 {name=M31 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l153 lab=VDDA}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l154 lab=VBP}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l155 lab=LN}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 350 0 0 {name=M32 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 320 0 1 {name=l157 lab=VDDA}
C {devices/lab_pin.sym} 1330 350 0 0 {name=l158 lab=VBP}
C {devices/lab_pin.sym} 1370 380 0 1 {name=l159 lab=LN}
C {devices/lab_pin.sym} 1370 350 0 1 {name=l160 lab=VDDA}
T {common-mode feedback} -400 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M33 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l161 lab=VDDA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l162 lab=VBP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l163 lab=CS1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l164 lab=VDDA}
T {1 uA per sense pair} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 600 0 0 {name=M34 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 570 0 1 {name=l165 lab=VDDA}
C {devices/lab_pin.sym} 130 600 0 0 {name=l166 lab=VBP}
C {devices/lab_pin.sym} 170 630 0 1 {name=l167 lab=CS2}
C {devices/lab_pin.sym} 170 600 0 1 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M35 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l169 lab=CS1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l170 lab=OUTP}
C {devices/lab_pin.sym} 320 630 0 1 {name=l171 lab=VSSA}
C {devices/lab_pin.sym} 320 600 0 1 {name=l172 lab=CS1}
T {low VSG at 0.5 uA} 370 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 600 0 0 {name=M36 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 570 0 1 {name=l173 lab=CS1}
C {devices/lab_pin.sym} 430 600 0 0 {name=l174 lab=VCMO}
C {devices/lab_pin.sym} 470 630 0 1 {name=l175 lab=CMC}
C {devices/lab_pin.sym} 470 600 0 1 {name=l176 lab=CS1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M37 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l177 lab=CS2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l178 lab=OUTN}
C {devices/lab_pin.sym} 620 630 0 1 {name=l179 lab=VSSA}
C {devices/lab_pin.sym} 620 600 0 1 {name=l180 lab=CS2}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=M38 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 1 {name=l181 lab=CS2}
C {devices/lab_pin.sym} 730 600 0 0 {name=l182 lab=VCMO}
C {devices/lab_pin.sym} 770 630 0 1 {name=l183 lab=CMC}
C {devices/lab_pin.sym} 770 600 0 1 {name=l184 lab=CS2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M39 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l185 lab=CMC}
C {devices/lab_pin.sym} 880 600 0 0 {name=l186 lab=CMC}
C {devices/lab_pin.sym} 920 630 0 1 {name=l187 lab=VSSA}
C {devices/lab_pin.sym} 920 600 0 1 {name=l188 lab=VSSA}
T {small diode, so the CMC pole sits above the CM crossover in blanking} 970 590 0 0 0.2 0.2 {}
T {cascode regulation: FP and FN held at VFREF} -400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=M40 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l189 lab=VDDA}
C {devices/lab_pin.sym} -20 850 0 0 {name=l190 lab=VBP}
C {devices/lab_pin.sym} 20 880 0 1 {name=l191 lab=BTP}
C {devices/lab_pin.sym} 20 850 0 1 {name=l192 lab=VDDA}
T {one unit tail for the FP booster pair} 70 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 850 0 0 {name=M42 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 820 0 1 {name=l193 lab=BTP}
C {devices/lab_pin.sym} 130 850 0 0 {name=l194 lab=FP}
C {devices/lab_pin.sym} 170 880 0 1 {name=l195 lab=GP}
C {devices/lab_pin.sym} 170 850 0 1 {name=l196 lab=VDDA}
T {booster pair senses FP against VFREF} 220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 850 0 0 {name=M60 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 820 0 1 {name=l197 lab=BTP}
C {devices/lab_pin.sym} 280 850 0 0 {name=l198 lab=VFREF}
C {devices/lab_pin.sym} 320 880 0 1 {name=l199 lab=BDP}
C {devices/lab_pin.sym} 320 850 0 1 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 850 0 0 {name=M62 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 820 0 1 {name=l201 lab=BDP}
C {devices/lab_pin.sym} 430 850 0 0 {name=l202 lab=BDP}
C {devices/lab_pin.sym} 470 880 0 1 {name=l203 lab=VSSA}
C {devices/lab_pin.sym} 470 850 0 1 {name=l204 lab=VSSA}
T {mirror load, its output drives GP} 520 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=M63 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 820 0 1 {name=l205 lab=GP}
C {devices/lab_pin.sym} 580 850 0 0 {name=l206 lab=BDP}
C {devices/lab_pin.sym} 620 880 0 1 {name=l207 lab=VSSA}
C {devices/lab_pin.sym} 620 850 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 850 0 0 {name=M41 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 820 0 1 {name=l209 lab=VDDA}
C {devices/lab_pin.sym} 730 850 0 0 {name=l210 lab=VBP}
C {devices/lab_pin.sym} 770 880 0 1 {name=l211 lab=BTN}
C {devices/lab_pin.sym} 770 850 0 1 {name=l212 lab=VDDA}
T {same booster on FN} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 850 0 0 {name=M43 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 1 {name=l213 lab=BTN}
C {devices/lab_pin.sym} 880 850 0 0 {name=l214 lab=FN}
C {devices/lab_pin.sym} 920 880 0 1 {name=l215 lab=GN}
C {devices/lab_pin.sym} 920 850 0 1 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 850 0 0 {name=M61 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 820 0 1 {name=l217 lab=BTN}
C {devices/lab_pin.sym} 1030 850 0 0 {name=l218 lab=VFREF}
C {devices/lab_pin.sym} 1070 880 0 1 {name=l219 lab=BDN}
C {devices/lab_pin.sym} 1070 850 0 1 {name=l220 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=M64 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l221 lab=BDN}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l222 lab=BDN}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l223 lab=VSSA}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l224 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 850 0 0 {name=M65 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 820 0 1 {name=l225 lab=GN}
C {devices/lab_pin.sym} 1330 850 0 0 {name=l226 lab=BDN}
C {devices/lab_pin.sym} 1370 880 0 1 {name=l227 lab=VSSA}
C {devices/lab_pin.sym} 1370 850 0 1 {name=l228 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 850 0 0 {name=M44 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 820 0 1 {name=l229 lab=GP}
C {devices/lab_pin.sym} 1480 850 0 0 {name=l230 lab=GP}
C {devices/lab_pin.sym} 1520 880 0 1 {name=l231 lab=OUTP}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l232 lab=VSSA}
T {clamps GP one VT above OUTP, so the booster leaves no rail to slew back from after clipping; 0.5u by 4u keeps its leak off GP} 1570 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 850 0 0 {name=M45 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 820 0 1 {name=l233 lab=GN}
C {devices/lab_pin.sym} 1630 850 0 0 {name=l234 lab=GN}
C {devices/lab_pin.sym} 1670 880 0 1 {name=l235 lab=OUTN}
C {devices/lab_pin.sym} 1670 850 0 1 {name=l236 lab=VSSA}
T {VFREF: half an NMOS diode voltage, so FP tracks the sinks' saturation} -400 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M66 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l237 lab=VDDA}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l238 lab=VBP}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l239 lab=VC}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l240 lab=VDDA}
T {two units into the diode} 70 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1100 0 0 {name=M67 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 1070 0 1 {name=l241 lab=VDDA}
C {devices/lab_pin.sym} 130 1100 0 0 {name=l242 lab=VBP}
C {devices/lab_pin.sym} 170 1130 0 1 {name=l243 lab=VC}
C {devices/lab_pin.sym} 170 1100 0 1 {name=l244 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=M68 l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l245 lab=VC}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l246 lab=VC}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l247 lab=VSSA}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l248 lab=VSSA}
T {long diode; its VGS follows the sinks' threshold over process and temperature} 370 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 450 1100 0 0 {name=R1 w=0.5u l=60u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 1070 0 1 {name=l249 lab=VC}
C {devices/lab_pin.sym} 450 1130 0 1 {name=l250 lab=VFREF}
T {rhigh halves VC, 160 kohm each} 520 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 1100 0 0 {name=R2 w=0.5u l=60u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l251 lab=VFREF}
C {devices/lab_pin.sym} 600 1130 0 1 {name=l252 lab=VSSA}
T {CM compensation} -400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1350 0 0 {name=C6 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1320 0 1 {name=l253 lab=OUTP}
C {devices/lab_pin.sym} 0 1380 0 1 {name=l254 lab=VSSA}
T {CM compensation, about 60 fF each, sets the common-mode crossover in blanking} 70 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 1350 0 0 {name=C7 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 1320 0 1 {name=l255 lab=OUTN}
C {devices/lab_pin.sym} 150 1380 0 1 {name=l256 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 300 1350 0 0 {name=C8 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1320 0 1 {name=l267 lab=GP}
C {devices/lab_pin.sym} 300 1380 0 1 {name=l268 lab=VSSA}
T {booster compensation, about 60 fF each, lowers the pole on GP: without it the booster loops cross over at 14 to 16 MHz with as little as 59.8 deg in sampling at slow, with it at 9 to 11 MHz with 71 deg or more} 370 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 1350 0 0 {name=C9 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 1320 0 1 {name=l269 lab=GN}
C {devices/lab_pin.sym} 450 1380 0 1 {name=l270 lab=VSSA}
T {estimated wire loads} -400 1450 0 0 0.2 0.2 {}
T {Each is the net's wiring capacitance in the extraction of the drawn core (make pex on commit 698caa3), to ground and to other nets, summed by scripts/wiring_load.py. The devices' own junction and gate capacitance is left out, because the models give it in both views.} -400 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C1 model=cparasitic C=29.2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l257 lab=OUTP}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l258 lab=VSSA}
T {output wiring} 70 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 1600 0 0 {name=C2 model=cparasitic C=29.5f spiceprefix=X}
C {devices/lab_pin.sym} 150 1570 0 1 {name=l259 lab=OUTN}
C {devices/lab_pin.sym} 150 1630 0 1 {name=l260 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=C3 model=cparasitic C=72.3f spiceprefix=X}
C {devices/lab_pin.sym} 300 1570 0 1 {name=l261 lab=FP}
C {devices/lab_pin.sym} 300 1630 0 1 {name=l262 lab=VSSA}
T {folded node and A2 drain wiring} 370 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 1600 0 0 {name=C4 model=cparasitic C=67.2f spiceprefix=X}
C {devices/lab_pin.sym} 450 1570 0 1 {name=l263 lab=FN}
C {devices/lab_pin.sym} 450 1630 0 1 {name=l264 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=C5 model=cparasitic C=56.7f spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l265 lab=TAIL}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l266 lab=VSSA}
T {tail wiring} 670 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=C10 model=cparasitic C=20.8f spiceprefix=X}
C {devices/lab_pin.sym} 900 1570 0 1 {name=l271 lab=GP}
C {devices/lab_pin.sym} 900 1630 0 1 {name=l272 lab=VSSA}
T {cascode gate wiring} 1120 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1600 0 0 {name=C11 model=cparasitic C=20.9f spiceprefix=X}
C {devices/lab_pin.sym} 1050 1570 0 1 {name=l273 lab=GN}
C {devices/lab_pin.sym} 1050 1630 0 1 {name=l274 lab=VSSA}
