** reduced input amplifier for the booster cut
.subckt kiezo_input_amp VDDA VSSA INP INN OUTP OUTN FP FN VBP VBPC VBN VBNC VCMO
XM23 OUTP GP FP VSSA sg13_lv_nmos w=24u l=2u ng=4 m=1
XM24 OUTN GN FN VSSA sg13_lv_nmos w=24u l=2u ng=4 m=1
XM42 GP FP BTP VDDA sg13_lv_pmos w=8u l=1u ng=2 m=1
XM43 GN FN BTN VDDA sg13_lv_pmos w=8u l=1u ng=2 m=1
XM44 GP GP OUTP VSSA sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XM45 GN GN OUTN VSSA sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XC8 GP VSSA cap_cmim w=6.3u l=6.3u m=1
XC9 GN VSSA cap_cmim w=6.3u l=6.3u m=1
.ends
