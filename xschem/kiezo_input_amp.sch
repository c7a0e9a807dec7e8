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
T {tail, six unit sources} -400 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDDA}
T {6 uA tail} 70 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -500 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -530 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 130 -500 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 170 -470 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 170 -500 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -500 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -530 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 430 -500 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 470 -470 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 470 -500 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -500 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -530 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 770 -470 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 770 -500 0 1 {name=l24 lab=VDDA}
T {input pair} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M7 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l27 lab=FN}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l28 lab=TAIL}
T {weak inversion at 3 uA for gm near 85 uS} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M8 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l31 lab=FP}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l32 lab=TAIL}
T {same as M7, drain on FP} 570 -310 0 0 0.2 0.2 {}
T {folding sinks, pair plus load plus auxiliary current} -400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l33 lab=FP}
C {devices/lab_pin.sym} -20 100 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 20 130 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 20 100 0 1 {name=l36 lab=VSSA}
T {six unit sinks, the CMFB share adds about 2 uA} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M15 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l37 lab=FN}
C {devices/lab_pin.sym} -20 250 0 0 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 20 280 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 20 250 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 70 0 1 {name=l41 lab=FP}
C {devices/lab_pin.sym} 130 100 0 0 {name=l42 lab=VBN}
C {devices/lab_pin.sym} 170 130 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 170 100 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 250 0 0 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 220 0 1 {name=l45 lab=FN}
C {devices/lab_pin.sym} 130 250 0 0 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 170 280 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 170 250 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l49 lab=FP}
C {devices/lab_pin.sym} 280 100 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 320 130 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 320 100 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l53 lab=FN}
C {devices/lab_pin.sym} 280 250 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 320 280 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 320 250 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 70 0 1 {name=l57 lab=FP}
C {devices/lab_pin.sym} 430 100 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 470 130 0 1 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 470 100 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 250 0 0 {name=M18 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 220 0 1 {name=l61 lab=FN}
C {devices/lab_pin.sym} 430 250 0 0 {name=l62 lab=VBN}
C {devices/lab_pin.sym} 470 280 0 1 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 470 250 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l65 lab=FP}
C {devices/lab_pin.sym} 580 100 0 0 {name=l66 lab=VBN}
C {devices/lab_pin.sym} 620 130 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 620 100 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M19 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l69 lab=FN}
C {devices/lab_pin.sym} 580 250 0 0 {name=l70 lab=VBN}
C {devices/lab_pin.sym} 620 280 0 1 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 620 250 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 70 0 1 {name=l73 lab=FP}
C {devices/lab_pin.sym} 730 100 0 0 {name=l74 lab=VBN}
C {devices/lab_pin.sym} 770 130 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 770 100 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 250 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 220 0 1 {name=l77 lab=FN}
C {devices/lab_pin.sym} 730 250 0 0 {name=l78 lab=VBN}
C {devices/lab_pin.sym} 770 280 0 1 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 770 250 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M21 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l81 lab=FP}
C {devices/lab_pin.sym} 880 100 0 0 {name=l82 lab=CMC}
C {devices/lab_pin.sym} 920 130 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 920 100 0 1 {name=l84 lab=VSSA}
T {CMFB share of the FP sink, 2.5 times CMC; 0.5u keeps the gate load on CMC small} 970 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M22 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l85 lab=FN}
C {devices/lab_pin.sym} 880 250 0 0 {name=l86 lab=CMC}
C {devices/lab_pin.sym} 920 280 0 1 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 920 250 0 1 {name=l88 lab=VSSA}
T {cascodes and loads} -400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M23 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l89 lab=OUTP}
C {devices/lab_pin.sym} -20 500 0 0 {name=l90 lab=GP}
C {devices/lab_pin.sym} 20 530 0 1 {name=l91 lab=FP}
C {devices/lab_pin.sym} 20 500 0 1 {name=l92 lab=VSSA}
T {wide, weak inversion at 3 uA} 70 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M24 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l93 lab=OUTN}
C {devices/lab_pin.sym} 480 500 0 0 {name=l94 lab=GN}
C {devices/lab_pin.sym} 520 530 0 1 {name=l95 lab=FN}
C {devices/lab_pin.sym} 520 500 0 1 {name=l96 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=M25 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l97 lab=LP}
C {devices/lab_pin.sym} -20 650 0 0 {name=l98 lab=VBPC}
C {devices/lab_pin.sym} 20 680 0 1 {name=l99 lab=OUTP}
C {devices/lab_pin.sym} 20 650 0 1 {name=l100 lab=VDDA}
T {PMOS cascode, 3 uA} 70 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 650 0 0 {name=M26 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 620 0 1 {name=l101 lab=LN}
C {devices/lab_pin.sym} 480 650 0 0 {name=l102 lab=VBPC}
C {devices/lab_pin.sym} 520 680 0 1 {name=l103 lab=OUTN}
C {devices/lab_pin.sym} 520 650 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M27 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} -20 800 0 0 {name=l106 lab=VBP}
C {devices/lab_pin.sym} 20 830 0 1 {name=l107 lab=LP}
C {devices/lab_pin.sym} 20 800 0 1 {name=l108 lab=VDDA}
T {3 uA load} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=M30 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} 480 800 0 0 {name=l110 lab=VBP}
C {devices/lab_pin.sym} 520 830 0 1 {name=l111 lab=LN}
C {devices/lab_pin.sym} 520 800 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 800 0 0 {name=M28 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 770 0 1 {name=l113 lab=VDDA}
C {devices/lab_pin.sym} 130 800 0 0 {name=l114 lab=VBP}
C {devices/lab_pin.sym} 170 830 0 1 {name=l115 lab=LP}
C {devices/lab_pin.sym} 170 800 0 1 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 800 0 0 {name=M31 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 770 0 1 {name=l117 lab=VDDA}
C {devices/lab_pin.sym} 630 800 0 0 {name=l118 lab=VBP}
C {devices/lab_pin.sym} 670 830 0 1 {name=l119 lab=LN}
C {devices/lab_pin.sym} 670 800 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M29 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} 280 800 0 0 {name=l122 lab=VBP}
C {devices/lab_pin.sym} 320 830 0 1 {name=l123 lab=LP}
C {devices/lab_pin.sym} 320 800 0 1 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M32 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 780 800 0 0 {name=l126 lab=VBP}
C {devices/lab_pin.sym} 820 830 0 1 {name=l127 lab=LN}
C {devices/lab_pin.sym} 820 800 0 1 {name=l128 lab=VDDA}
T {common-mode feedback} 1100 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=M33 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l130 lab=VBP}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l131 lab=CS1}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l132 lab=VDDA}
T {1 uA per sense pair} 1170 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=M34 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l134 lab=VBP}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l135 lab=CS2}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M35 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l137 lab=CS1}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l138 lab=OUTP}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l139 lab=VSSA}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l140 lab=CS1}
T {low VSG at 0.5 uA} 1170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M36 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l141 lab=CS1}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l142 lab=VCMO}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l143 lab=CMC}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l144 lab=CS1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M37 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l145 lab=CS2}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l146 lab=OUTN}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l147 lab=VSSA}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l148 lab=CS2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=M38 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l149 lab=CS2}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l150 lab=VCMO}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l151 lab=CMC}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l152 lab=CS2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=M39 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l153 lab=CMC}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l154 lab=CMC}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l155 lab=VSSA}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l156 lab=VSSA}
T {small diode, so the CMC pole sits above the CM crossover in blanking} 1370 -110 0 0 0.2 0.2 {}
T {cascode regulation} 1900 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=M40 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l157 lab=VDDA}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l158 lab=VBP}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l159 lab=GP}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=l160 lab=VDDA}
T {half unit, 0.5 uA booster load} 1970 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -500 0 0 {name=M41 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -530 0 1 {name=l161 lab=VDDA}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l162 lab=VBP}
C {devices/lab_pin.sym} 2320 -470 0 1 {name=l163 lab=GN}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=l164 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=M42 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l165 lab=GP}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l166 lab=FP}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l167 lab=VSSA}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l168 lab=VSSA}
T {its VGS sets FP near 0.17 V} 1970 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=M43 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l169 lab=GN}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l170 lab=FN}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l171 lab=VSSA}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l172 lab=VSSA}
T {clamps GP one VT above OUTP, so the booster leaves no rail to slew back from after clipping; 0.5u by 4u keeps its leak off GP} 1970 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=M44 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l300 lab=GP}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l301 lab=GP}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l302 lab=OUTP}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l303 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 0 {name=M45 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l304 lab=GN}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l305 lab=GN}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l306 lab=OUTN}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l307 lab=VSSA}
T {CM compensation, about 60 fF each, sets the common-mode crossover in blanking} 1500 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=C6 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l320 lab=OUTP}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l321 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1700 500 0 0 {name=C7 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l322 lab=OUTN}
C {devices/lab_pin.sym} 1700 530 0 1 {name=l323 lab=VSSA}
T {estimated wire loads} 1100 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 500 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l173 lab=OUTP}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l174 lab=VSSA}
T {output wiring} 1170 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 500 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l175 lab=OUTN}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l176 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1100 650 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1100 620 0 1 {name=l177 lab=FP}
C {devices/lab_pin.sym} 1100 680 0 1 {name=l178 lab=VSSA}
T {folded node and A2 drain wiring} 1170 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 650 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1300 620 0 1 {name=l179 lab=FN}
C {devices/lab_pin.sym} 1300 680 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1100 800 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l181 lab=TAIL}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l182 lab=VSSA}
T {tail wiring} 1170 790 0 0 0.2 0.2 {}
