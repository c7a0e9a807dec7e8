* kiezo with the sequencer as RTL

.subckt kiezo_rtl VDDA VSSA VDDD VSSD SNS REF CLK RST_N REFRESH0 REFRESH1 TRIP BLANK READY
XANA VDDA VSSA VDDD VSSD SNS REF S1 S2 S3 READY CRST TRIP kiezo_analog
XSEQ VDDD VSSD CLK RST_N REFRESH0 REFRESH1 S1 S2 S3 BLANK READY CRST kiezo_sequencer_rtl
.ends kiezo_rtl
