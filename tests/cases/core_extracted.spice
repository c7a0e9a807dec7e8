* kiezo_core in the form Magic extracts it: flat, A2's input pair as four fingers
.subckt kiezo_core VDDA VSSA INP INN OUTP OUTN HOLDP HOLDN S1 S1B VBP VBPC VBN VBNC VCMO
X2 fp INN xa1_tail VDDA sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X4 midn S1 HOLDN VSSA sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X33 HOLDP S1 midp VSSA sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X58 HOLDN VDDA cap_cmim l=36.4u w=36.4u
X72 xa2_sn HOLDN fn xa2_sn sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X91 fp HOLDP xa2_sp xa2_sp sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X92 HOLDP VDDA cap_cmim l=36.4u w=36.4u
X130 fn HOLDN xa2_sn xa2_sn sg13_lv_pmos ad=1.36p pd=8.68u
+ as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X147 xa2_sp HOLDP fp xa2_sp sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
Cw0 HOLDN HOLDP 8.2451e-16
Cw47 HOLDP fp 7.0109e-16
.ends kiezo_core

.subckt kiezo_tgate A B EN ENB VDD VSS
XN A EN B VSS sg13_lv_nmos w=0.5u l=0.13u
XP A ENB B VDD sg13_lv_pmos w=0.5u l=0.3u
.ends kiezo_tgate
