* core rig: bias, core, input select and comparator load, phases from the bench

.subckt core_rig VDDA VDDD SNS REF S1 S2 S3 SELP INP HOLDP HOLDN OUTP OUTN params: comparator_reset=0
XBIAS VDDA 0 VBP VBPC VBN VBNC VCMO kiezo_bias
XCORE VDDA 0 INP INN OUTP OUTN HOLDP HOLDN S1T S1B VBP VBPC VBN VBNC VCMO kiezo_core

* switch drivers
XD1B S1B S1 VDDD 0 sg13g2_inv_1
XD1T S1T S1B VDDD 0 sg13g2_inv_1
XD2B S2B S2 VDDD 0 sg13g2_inv_1
XD2T S2T S2B VDDD 0 sg13g2_inv_1
XD3B S3B S3 VDDD 0 sg13g2_inv_1
XD3T S3T S3B VDDD 0 sg13g2_inv_1

* input select; SELP is joined to INP by the bench, through any series offset
XS2S SNS SELP S2T S2B VDDA 0 kiezo_tgate
XS2R REF SELP S2B S2T VDDA 0 kiezo_tgate
XS2D REF INN VDDD 0 VDDA 0 kiezo_tgate

* comparator and its decision hold as the load
XS3P OUTP CIP S3T S3B VDDA 0 kiezo_tgate
XS3N OUTN CIN S3T S3B VDDA 0 kiezo_tgate
XCCP CIP VDDA cap_cmim w=8.1u l=8.1u m=1
XCCN CIN VDDA cap_cmim w=8.1u l=8.1u m=1
XCMP VDDA 0 CIP CIN CRST COMP VBP VBN kiezo_comparator
VCRST CRST 0 {comparator_reset}
XAND TRIP COMP VDDD VDDD 0 sg13g2_and2_1
.ends core_rig
