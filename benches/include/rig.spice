* whole-circuit rig

* supplies
VDDA vdda 0 PWL(0 0 {supply_ramp} {vdd})
VDDD vddd 0 PWL(0 0 {supply_ramp} {vddd})

* 2 MHz clock, 5 ns edges, 50 ohm source
* The edges are shaped by a tanh, 5 ns from 10% to 90% and centred where a
* PULSE source's would be, because each corner of a PULSE is a breakpoint
* after which ngspice cuts its step to a tenth. Those four corners a period
* cost half the time points of a whole-circuit run.
BCLK clock_source 0 V = {vddd} / 2 * (1 + tanh(35 * sin(2 * pi * 2e6 * (time - 2.5n))))
RCLK clock_source clk 50

* reset and refresh pins
RRST reset_source rst_n 50
RRF0 0 refresh0 50
RRF1 0 refresh1 50

* sense and reference through 10 kohm
RSNS sense_source sns 10k
RREF reference_source ref 10k

CTRIP trip 0 20f
