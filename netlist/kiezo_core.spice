* kiezo core

.subckt kiezo_core VDDA VSSA INP INN OUTP OUTN HOLDP HOLDN S1 S1B VBP VBPC VBN VBNC VCMO

* input and auxiliary amplifiers
XA1 VDDA VSSA INP INN OUTP OUTN FP FN VBP VBPC VBN VBNC VCMO kiezo_input_amp
XA2 VDDA VSSA HOLDP HOLDN FP FN VBP kiezo_aux_amp

* S1 T-switches, middle node parked on VCMO while open
XS1PO OUTP MIDP S1 S1B VDDA VSSA kiezo_tgate
XS1PH MIDP HOLDP S1 S1B VDDA VSSA kiezo_tgate
XS1PM MIDP VCMO S1B S1 VDDA VSSA kiezo_tgate
XS1NO OUTN MIDN S1 S1B VDDA VSSA kiezo_tgate
XS1NH MIDN HOLDN S1 S1B VDDA VSSA kiezo_tgate
XS1NM MIDN VCMO S1B S1 VDDA VSSA kiezo_tgate

* hold capacitors, 36.4 um square for 2 pF
XCHP HOLDP VDDA cap_cmim w=36.4u l=36.4u m=1
XCHN HOLDN VDDA cap_cmim w=36.4u l=36.4u m=1

.ends kiezo_core
