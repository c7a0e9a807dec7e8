* sequencer RTL in d_cosim through Verilator, kit buffers on its inputs

.subckt kiezo_sequencer_rtl VDD VSS CLK RST_N REFRESH0 REFRESH1 S1 S2 S3 BLANK READY COMP_RST
XBCLK CLKB CLK VDD VSS sg13g2_buf_1
XBRST RSTB RST_N VDD VSS sg13g2_buf_1
XBRF0 RF0B REFRESH0 VDD VSS sg13g2_buf_1
XBRF1 RF1B REFRESH1 VDD VSS sg13g2_buf_1
AIN [CLKB RSTB RF1B RF0B] [clk_d rst_d rf1_d rf0_d] sequencer_in
ASEQ [clk_d rst_d rf1_d rf0_d] [s1_d s2_d s3_d blank_d ready_d crst_d] sequencer_rtl
AOUT [s1_d s2_d s3_d blank_d ready_d crst_d] [S1 S2 S3 BLANK READY COMP_RST] sequencer_out
.model sequencer_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model sequencer_rtl d_cosim simulation="$ROOT/build/rtl/kiezo_sequencer_cosim.so"
.model sequencer_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=3n t_fall=3n
.ends kiezo_sequencer_rtl
