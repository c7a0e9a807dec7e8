* whole-circuit rig

* supplies
VDDA vdda 0 PWL(0 0 {supply_ramp} {vdd})
VDDD vddd 0 PWL(0 0 {supply_ramp} {vddd})

* 2 MHz clock, 5 ns edges, 50 ohm source
VCLK clock_source 0 PULSE(0 {vddd} 0 5n 5n 245n 500n)
RCLK clock_source clk 50

* reset and refresh pins
RRST reset_source rst_n 50
RRF0 0 refresh0 50
RRF1 0 refresh1 50

* sense and reference through 10 kohm
RSNS sense_source sns 10k
RREF reference_source ref 10k

CTRIP trip 0 20f
