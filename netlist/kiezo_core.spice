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

* output clamp, on while S1 is open
* Each path is a 0.5u by 10u diode and a switch to the other output. With
* SNS 25 mV below REF the clamp holds 0.57 to 0.60 V of differential swing,
* with the output common mode 0.12 to 0.15 V above VCMO and out of the
* CMFB's range, at every corner (DC runs on the extracted core), so that
* the stage recovers in time for the delay. It is off while S1 samples, where its leak at the stored
* swing would cost A1 gain at fast, and at balance it carries no current.
XMCP OUTP OUTP CLP VSSA sg13_lv_nmos w=0.5u l=10u ng=1 m=1
XMSP CLP S1B OUTN VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XMCN OUTN OUTN CLN VSSA sg13_lv_nmos w=0.5u l=10u ng=1 m=1
XMSN CLN S1B OUTP VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

* hold capacitors, 36.4 um square for 2 pF
XCHP HOLDP VDDA cap_cmim w=36.4u l=36.4u m=1
XCHN HOLDN VDDA cap_cmim w=36.4u l=36.4u m=1

.ends kiezo_core
