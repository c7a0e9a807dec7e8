v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -100 0 0 {name=p9 lab=A}
C {devices/iopin.sym} -200 -80 0 0 {name=p10 lab=B}
C {devices/ipin.sym} -200 -60 0 0 {name=p11 lab=EN}
C {devices/ipin.sym} -200 -40 0 0 {name=p12 lab=ENB}
C {devices/iopin.sym} -200 -20 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -200 0 0 0 {name=p14 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=p2 lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=p3 lab=EN}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=VSS}
T {minimum L leaks least here (halo) and gives about 3 kohm at 0.3 V} 60 -20 0 0 0.2 0.2 {}
T {narrow, for little charge injection and junction leakage} 60 0 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=p5 lab=A}
C {devices/lab_pin.sym} 20 230 0 1 {name=p6 lab=B}
C {devices/lab_pin.sym} -20 200 0 0 {name=p7 lab=ENB}
C {devices/lab_pin.sym} 20 200 0 1 {name=p8 lab=VDD}
T {passes 0.5 to 0.9 V where M1 fades, narrow because its drain junction sets the hold leakage} 60 180 0 0 0.2 0.2 {}
T {L = 0.3u cuts off-state leakage about fivefold at ff and 105 C} 60 200 0 0 0.2 0.2 {}
