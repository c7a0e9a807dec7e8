* small extracted netlist for the wiring-load tests
.subckt small VDDA VSSA OUTP OUTN
X0 fp bias VSSA VSSA sg13_lv_nmos w=1u l=1u
X1 OUTP VSSA cap_cmim l=6.3u w=6.3u
Cw0 fp VSSA 4e-15
Cw1 OUTP fp 1.5e-15
Cw2 fn fp 0.25f
Cw3 fn VSSA 2e-15
Cw4 VDDA OUTP 3e-16
Rfloat0 fn 0 1e15
.ends small
