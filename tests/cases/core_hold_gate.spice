* kiezo_core with a device gated by HOLDP that is not one of A2's input pair
.subckt kiezo_core VDDA VSSA INP INN OUTP OUTN HOLDP HOLDN S1 S1B VBP VBPC VBN VBNC VCMO
X72 xa2_sn HOLDN fn xa2_sn sg13_lv_pmos w=4u l=1u
X91 fp HOLDP xa2_sp xa2_sp sg13_lv_pmos w=4u l=1u
X200 OUTP HOLDP VSSA VSSA sg13_lv_nmos w=0.5u l=1u
.ends kiezo_core
