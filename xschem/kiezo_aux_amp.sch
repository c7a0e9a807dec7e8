v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=HOLDP}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=HOLDN}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=FP}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=FN}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=VBP}
T {two unit sources a side} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=SP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDA}
T {2 uA into SP} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -300 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -330 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 170 -270 0 1 {name=l7 lab=SP}
C {devices/lab_pin.sym} 170 -300 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l11 lab=SN}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l12 lab=VDDA}
T {2 uA into SN} 570 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -300 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -330 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 630 -300 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 670 -270 0 1 {name=l15 lab=SN}
C {devices/lab_pin.sym} 670 -300 0 1 {name=l16 lab=VDDA}
T {degenerated pair} -400 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l17 lab=SP}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=HOLDP}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l19 lab=FP}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l20 lab=SP}
T {small gate area for low hold leakage} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l21 lab=SN}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l22 lab=HOLDN}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l23 lab=FN}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l24 lab=SN}
C {sg13g2_pr/rhigh.sym} 900 -300 0 0 {name=R1 w=0.5u l=11u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l25 lab=SP}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l26 lab=RD1}
T {rhigh, a quarter of the first landing, so the stored correction is 8 to 9 times Vos1, a swing A1 carries with its gain intact} 970 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -150 0 0 {name=R2 w=0.5u l=11u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -180 0 1 {name=l27 lab=RD1}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l28 lab=RD2}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R3 w=0.5u l=11u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l29 lab=RD2}
C {devices/lab_pin.sym} 900 30 0 1 {name=l30 lab=RD3}
C {sg13g2_pr/rhigh.sym} 900 150 0 0 {name=R4 w=0.5u l=11u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 120 0 1 {name=l31 lab=RD3}
C {devices/lab_pin.sym} 900 180 0 1 {name=l32 lab=SN}
