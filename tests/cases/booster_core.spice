* reduced core for the booster cut

.subckt kiezo_core VDDA VSSA INP INN OUTP OUTN HOLDP HOLDN S1 S1B VBP VBPC VBN VBNC VCMO
XA1 VDDA VSSA INP INN OUTP OUTN FP FN VBP VBPC VBN VBNC VCMO kiezo_input_amp
XA2 VDDA VSSA HOLDP HOLDN FP FN VBP kiezo_aux_amp
.ends kiezo_core
