kiezo supply, sequencer alone: VDDD over one 64 us refresh, routed kit cells loaded as in kiezo_analog
.include $ROOT/build/flow/kiezo_sequencer_cells.spice
XSEQ vddd 0 clk rst_n refresh0 refresh1 s1 s2 s3 blank ready crst kiezo_sequencer_cells

* supplies
* The cells start from an operating point under reset, with every supply
* up, because their latches leave half the supply all at once during a ramp
* and the step there cannot be placed. Reset is released at 2.1 us, as in
* the analog deck, so the refresh falls on the same clock cycle.
VDDD vddd 0 {vddd}
VLOAD vload 0 {vddd}
VDRV vdrv 0 {vddd}

* input drivers, as in the analog deck
VCLK clock_source 0 PULSE(0 {vddd} 0 5n 5n 245n 500n)
RCLK clock_source clock_in 50
XBCLK clk clock_in vdrv 0 sg13g2_buf_1
VRST reset_source 0 PWL(0 0 2.1u 0 2.105u {vddd})
RRST reset_source reset_in 50
XBRST rst_n reset_in vdrv 0 sg13g2_buf_1
XBRF0 refresh0 0 vdrv 0 sg13g2_buf_1
XBRF1 refresh1 0 vdrv 0 sg13g2_buf_1

* loads as in kiezo_analog, on a supply of their own
* Each switch output and CRST drives one inverter, and READY the AND2 that
* gates TRIP, whose other input is the comparator's output, low below the
* threshold. BLANK leaves the IP unloaded.
XLS1 s1_load s1 vload 0 sg13g2_inv_1
XLS2 s2_load s2 vload 0 sg13g2_inv_1
XLS3 s3_load s3 vload 0 sg13g2_inv_1
XLCR crst_load crst vload 0 sg13g2_inv_1
XLRD trip_load 0 ready vload 0 sg13g2_and2_1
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

* KLU, a 1 Tohm shunt on every node and gear integration carry the routed
* cells through a whole refresh at every corner. Under trapezoidal
* integration the PSP devices' internal nodes ring between edges, and a run
* stopped at one corner or another with "timestep too small" at a clock edge.
.option klu rshunt=1e12 vntol=5e-5 abstol=1e-11 method=gear

.control
save v(s1) v(half) i(VDDD)
tran 20n 88u

* one whole refresh from the first opening of S1 after reset
let threshold = v(half)[0]
meas tran period_start when v(s1)=$&threshold fall=1 from=2.105u
meas tran next_start when v(s1)=$&threshold fall=2 from=2.105u
let period_us = (next_start - period_start) * 1e6
let period_end = period_start + 64u
meas tran logic_mean avg i(VDDD) from=$&period_start to=$&period_end
let start_us = period_start * 1e6
let logic_ua = -logic_mean * 1e6
echo "supply_v = $&threshold"
echo "start_us = $&start_us"
echo "period_us = $&period_us"
echo "logic_ua = $&logic_ua"
.endc
.end
