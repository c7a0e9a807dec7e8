* kiezo analog top

.subckt kiezo_analog VDDA VSSA VDDD VSSD SNS REF S1 S2 S3 READY CRST TRIP

XBIAS VDDA VSSA VBP VBPC VBN VBNC VCMO kiezo_bias
XCORE VDDA VSSA INP INN OUTP OUTN HOLDP HOLDN S1T S1B VBP VBPC VBN VBNC VCMO kiezo_core

* switch drivers
XD1B S1B S1 VDDD VSSD sg13g2_inv_1
XD1T S1T S1B VDDD VSSD sg13g2_inv_1
XD2B S2B S2 VDDD VSSD sg13g2_inv_1
XD2T S2T S2B VDDD VSSD sg13g2_inv_1
XD3B S3B S3 VDDD VSSD sg13g2_inv_1
XD3T S3T S3B VDDD VSSD sg13g2_inv_1
XDRB CRSTB CRST VDDD VSSD sg13g2_inv_1
XDRT CRSTT CRSTB VDDD VSSD sg13g2_inv_1

* S2 input select, and the always-on dummy that matches it in the REF leg
XS2S SNS INP S2T S2B VDDA VSSA kiezo_tgate
XS2R REF INP S2B S2T VDDA VSSA kiezo_tgate
XS2D REF INN VDDD VSSD VDDA VSSA kiezo_tgate

* S3 comparator connection and decision hold
XS3P OUTP CIP S3T S3B VDDA VSSA kiezo_tgate
XS3N OUTN CIN S3T S3B VDDA VSSA kiezo_tgate
XCCP CIP VDDA cap_cmim w=8.1u l=8.1u m=1
XCCN CIN VDDA cap_cmim w=8.1u l=8.1u m=1

* internal comparator
XCMP VDDA VSSA CIP CIN CRSTT COMP VBP VBN kiezo_comparator

* trip gated by ready
XTRIP TRIP COMP READY VDDD VSSD sg13g2_and2_1

* estimated wire loads
XWSN SNS VSSA cparasitic c=10f
XWRF REF VSSA cparasitic c=10f
XWCP CIP VSSA cparasitic c=3f
XWCN CIN VSSA cparasitic c=3f
XWCO COMP VSSA cparasitic c=3f

.ends kiezo_analog
