kiezo supply, whole circuit: mean current over one 64 us refresh, sequencer as routed kit cells
.param supply_ramp=1u sense_cm=0.15
.include $ROOT/netlist/kiezo_analog.spice
.include $ROOT/build/flow/kiezo_sequencer_cells.spice
.include $ROOT/netlist/kiezo.spice
XDUT vdda 0 vddd 0 sns ref clk rst_n refresh0 refresh1 trip blank ready kiezo

* supplies
VDDA vdda 0 PWL(0 0 {supply_ramp} {vdd})
VDDD vddd 0 PWL(0 0 {supply_ramp} {vddd})

* input drivers on their own supply
* Kit buffers drive CLK, RST_N and REFRESH as on-chip logic would, so that
* their current stays out of the figures.
VDRV vdrv 0 PWL(0 0 {supply_ramp} {vddd})
VCLK clock_source 0 PULSE(0 {vddd} 0 5n 5n 245n 500n)
RCLK clock_source clock_in 50
XBCLK clk clock_in vdrv 0 sg13g2_buf_1
VRST reset_source 0 PWL(0 0 2.1u 0 2.105u {vddd})
RRST reset_source reset_in 50
XBRST rst_n reset_in vdrv 0 sg13g2_buf_1
XBRF0 refresh0 0 vdrv 0 sg13g2_buf_1
XBRF1 refresh1 0 vdrv 0 sg13g2_buf_1

* sense below threshold, untripped
RSNS sense_source sns 10k
RREF reference_source ref 10k
VREF reference_source 0 {sense_cm+25m}
VSNS sense_source 0 {sense_cm+20m}
CTRIP trip 0 20f
VHALF half 0 {vddd/2}

* time points on the clock edges
* The cells' charges sit below the truncation-error tolerance, so ngspice
* never shortens its step for them by itself. Breakpoints every 0.5 ns from
* 2 ns to 8 ns into each clock edge, where the cells switch, hold the step
* there, and the 20 ns step applies in between.
VSTEP step 0 PWL(0 0 2n 0 2.5n 1m 3n 0 3.5n 1m 4n 0 4.5n 1m 5n 0
+ 5.5n 1m 6n 0 6.5n 1m 7n 0 7.5n 1m 8n 0
+ 250n 0 252n 0 252.5n 1m 253n 0 253.5n 1m 254n 0 254.5n 1m 255n 0
+ 255.5n 1m 256n 0 256.5n 1m 257n 0 257.5n 1m 258n 0
+ 500n 0 r=0)
RSTEP step 0 1meg

* KLU and a 1 Tohm shunt on every node carried the routed cells alone
* through whole refreshes at every corner, where the default solver stopped.
* The whole deck still stops at slow in the supply ramp.
.option klu rshunt=1e12

.control
save v(xdut.s1) v(half) i(VDDA) i(VDDD)
tran 20n 88u uic

* one whole refresh from the first opening of S1 after reset
let threshold = v(half)[0]
meas tran period_start when v(xdut.s1)=$&threshold fall=1 from=2.105u
meas tran next_start when v(xdut.s1)=$&threshold fall=2 from=2.105u
let period_us = (next_start - period_start) * 1e6
echo "period_us = $&period_us"
if abs(period_us - 64) > 0.01
  echo "Error: S1 opened $&period_us us apart, not once per 64 us refresh"
end
let period_end = period_start + 64u
meas tran analog_mean avg i(VDDA) from=$&period_start to=$&period_end
meas tran logic_mean avg i(VDDD) from=$&period_start to=$&period_end
let analog_ua = -analog_mean * 1e6
let logic_ua = -logic_mean * 1e6
let idd_ua = analog_ua + logic_ua
echo "analog_ua = $&analog_ua"
echo "logic_ua = $&logic_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
