v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -480 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -460 0 0 {name=p3 lab=CIP}
C {devices/ipin.sym} -300 -440 0 0 {name=p4 lab=CIN}
C {devices/ipin.sym} -300 -420 0 0 {name=p5 lab=RST}
C {devices/opin.sym} -300 -400 0 0 {name=p6 lab=COMP}
C {devices/ipin.sym} -300 -380 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} -300 -360 0 0 {name=p8 lab=VBN}
T {VBN is not used by this cell} -300 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MT l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l4 lab=VDDA}
T {five bias units, 5 uA tail} 380 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 lab=CIP}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l7 lab=A}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l8 lab=TAIL}
T {about 10 fF input, low Vsg for headroom} -120 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l10 lab=CIN}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l11 lab=B}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l12 lab=TAIL}
T {matches M1} 560 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MDA l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l13 lab=A}
C {devices/lab_pin.sym} 80 0 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 120 30 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 120 0 0 1 {name=l16 lab=VSSA}
T {three 1u/4u fingers, long L holds the hysteresis at ff and 105 C} -180 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MDB l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=B}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=VSSA}
T {matches MDA} 560 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MXA l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l21 lab=A}
C {devices/lab_pin.sym} 80 200 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 120 230 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 120 200 0 1 {name=l24 lab=VSSA}
T {four fingers against three in MDA set about 10 mV hysteresis} -180 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MXB l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l25 lab=B}
C {devices/lab_pin.sym} 480 200 0 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 520 230 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 520 200 0 1 {name=l28 lab=VSSA}
T {matches MXA} 560 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MGD l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l29 lab=VSSA}
C {devices/lab_pin.sym} 80 400 0 0 {name=l30 lab=B}
C {devices/lab_pin.sym} 120 430 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 120 400 0 1 {name=l32 lab=VSSA}
T {dummy gate, loads B as MG loads A} -180 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l33 lab=B}
C {devices/lab_pin.sym} 480 400 0 0 {name=l34 lab=RST}
C {devices/lab_pin.sym} 520 430 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 520 400 0 1 {name=l36 lab=VSSA}
T {pulls B low, so the latch restarts untripped} 560 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=ML l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l39 lab=O1}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l40 lab=VDDA}
T {one bias unit, 1 uA load} 980 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MG l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l41 lab=O1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l42 lab=A}
C {devices/lab_pin.sym} 920 30 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 920 0 0 1 {name=l44 lab=VSSA}
T {copy of MDA, sinks at least 2 uA against 1 uA while untripped} 960 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MRO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l45 lab=O1}
C {devices/lab_pin.sym} 880 200 0 0 {name=l46 lab=RST}
C {devices/lab_pin.sym} 920 230 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 920 200 0 1 {name=l48 lab=VSSA}
T {holds COMP low during reset for any input} 960 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l50 lab=O1}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l51 lab=O2}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l52 lab=VDDA}
T {long L limits crowbar current while O1 slews} 1380 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l53 lab=O2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l54 lab=O1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l56 lab=VSSA}
T {as MP1} 1380 20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l58 lab=O2}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l59 lab=COMP}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l60 lab=VDDA}
T {minimum size, drives one gate input} 1780 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l61 lab=COMP}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l62 lab=O2}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l64 lab=VSSA}
T {as MP2} 1780 20 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l65 lab=A}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l66 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l67 lab=B}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 400 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l69 lab=TAIL}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l70 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1900 400 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l71 lab=O1}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l72 lab=VSSA}
T {wire loads: A and B run along the long load devices, TAIL and O1 cross the cell} 1300 480 0 0 0.2 0.2 {}
