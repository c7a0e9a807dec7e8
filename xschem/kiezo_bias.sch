v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=VBPC}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=VBNC}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=VCMO}
T {beta multiplier core} -400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDA}
T {unit PMOS source, sets VBP at 1 uA} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=VDDA}
T {unit PMOS, mirrors the core current} 70 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=VBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSSA}
T {unit NMOS sink, sets VBN at 1 uA} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l13 lab=VBP}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 20 180 0 1 {name=l15 lab=NR}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 lab=VSSA}
T {one of four unit NMOS, K = 4} 70 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=VBP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=NR}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VSSA}
T {K = 4 copy} 70 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l21 lab=VBP}
C {devices/lab_pin.sym} -20 450 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 20 480 0 1 {name=l23 lab=NR}
C {devices/lab_pin.sym} 20 450 0 1 {name=l24 lab=VSSA}
T {K = 4 copy} 70 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l25 lab=VBP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l27 lab=NR}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 lab=VSSA}
T {K = 4 copy} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R1 w=0.5u l=130u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l29 lab=NR}
C {devices/lab_pin.sym} 0 830 0 1 {name=l30 lab=VSSA}
T {rppd, 1 uA at tt, only 10% and +170 ppm/K over the corners (rhigh 25% and -2300 ppm/K)} 70 790 0 0 0.2 0.2 {}
T {start-up} 400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M8 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l32 lab=VSSA}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l33 lab=SU}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l34 lab=VDDA}
T {weak pull-up, about 40 nA} 470 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l35 lab=SU}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l36 lab=VBN}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l37 lab=VSSA}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l38 lab=VSSA}
T {unit NMOS, pulls SU low once the core runs} 470 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l40 lab=SU}
C {devices/lab_pin.sym} 420 30 0 1 {name=l41 lab=VBN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l42 lab=VSSA}
T {kicks current from VBP into VBN while SU is high} 470 -10 0 0 0.2 0.2 {}
T {NMOS cascode gate} 800 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l44 lab=VBP}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l45 lab=VBNC}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l46 lab=VDDA}
T {half unit, 0.5 uA leg} 870 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l47 lab=VBNC}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l48 lab=VBNC}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l49 lab=NS}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l50 lab=VSSA}
T {same current density as the A1 NMOS cascode} 870 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l51 lab=NS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l52 lab=VBNC}
C {devices/lab_pin.sym} 820 30 0 1 {name=l53 lab=VSSA}
C {devices/lab_pin.sym} 820 0 0 1 {name=l54 lab=VSSA}
T {narrow and long, holds NS near 0.15 V} 870 -10 0 0 0.2 0.2 {}
T {output common mode} 800 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} 780 300 0 0 {name=l56 lab=VBP}
C {devices/lab_pin.sym} 820 330 0 1 {name=l57 lab=VCMO}
C {devices/lab_pin.sym} 820 300 0 1 {name=l58 lab=VDDA}
T {half unit, 0.5 uA leg} 870 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M18 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 1 {name=l59 lab=VCMO}
C {devices/lab_pin.sym} 780 450 0 0 {name=l60 lab=VCMO}
C {devices/lab_pin.sym} 820 480 0 1 {name=l61 lab=VSSA}
C {devices/lab_pin.sym} 820 450 0 1 {name=l62 lab=VSSA}
T {VGS near 0.35 V, flat over corners at the bias current} 870 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l63 lab=VCMO}
C {devices/lab_pin.sym} 800 630 0 1 {name=l64 lab=VSSA}
T {about 1 pF, absorbs the switch charge on VCMO} 870 590 0 0 0.2 0.2 {}
T {PMOS cascode gate} 1200 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l66 lab=PA}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l67 lab=PA}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l68 lab=VDDA}
T {unit PMOS diode, load drop} 1270 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l69 lab=PA}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l70 lab=VBPC}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l71 lab=VBPC}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l72 lab=VDDA}
T {same current density as the A1 PMOS cascode} 1270 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M16 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l73 lab=VBPC}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l74 lab=VBN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l76 lab=VSSA}
T {half unit NMOS, 0.5 uA leg} 1270 -10 0 0 0.2 0.2 {}
