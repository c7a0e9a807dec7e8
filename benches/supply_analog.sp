kiezo supply, analog part: VDDA and the switch drivers' VDDD over one 64 us refresh, sequencer as RTL
.param supply_ramp=1u sense_cm=0.15
.include $ROOT/netlist/kiezo_analog.spice
.include $ROOT/benches/include/sequencer_rtl.spice
XANA vdda 0 vddd 0 sns ref s1 s2 s3 ready crst trip kiezo_analog
XSEQ vsequencer 0 clk rst_n refresh0 refresh1 s1 s2 s3 blank ready crst kiezo_sequencer_rtl

* supplies
* VDDD feeds kiezo_analog alone. The RTL sequencer, its input buffers and
* the input drivers sit on supplies of their own.
VDDA vdda 0 PWL(0 0 {supply_ramp} {vdd})
VDDD vddd 0 PWL(0 0 {supply_ramp} {vddd})
VSEQUENCER vsequencer 0 PWL(0 0 {supply_ramp} {vddd})
VDRV vdrv 0 PWL(0 0 {supply_ramp} {vddd})

* input drivers, as in the sequencer deck
VCLK clock_source 0 PULSE(0 {vddd} 0 5n 5n 245n 500n)
RCLK clock_source clock_in 50
XBCLK clk clock_in vdrv 0 sg13g2_buf_1
VRST reset_source 0 PWL(0 0 2.1u 0 2.105u {vddd})
RRST reset_source reset_in 50
XBRST rst_n reset_in vdrv 0 sg13g2_buf_1
XBRF0 refresh0 0 vdrv 0 sg13g2_buf_1
XBRF1 refresh1 0 vdrv 0 sg13g2_buf_1

* sense 5 mV below the threshold, then 5 mV above it after the measured refresh
RSNS sense_source sns 10k
RREF reference_source ref 10k
VREF reference_source 0 {sense_cm+25m}
VSNS sense_source 0 PWL(0 {sense_cm+20m} 89u {sense_cm+20m} 89.005u {sense_cm+30m})
CTRIP trip 0 20f
VHALF half 0 {vddd/2}

* replica of one unit PMOS source on a supply of its own, drain held at 0.4 V
XREPLICA replica_drain xana.vbp vreplica vreplica sg13_lv_pmos w=4u l=2u ng=1 m=1
VREPLICA vreplica 0 PWL(0 0 {supply_ramp} {vdd})
VPROBE replica_drain 0 0.4

.control
save v(s1) v(trip) v(ready) v(half) v(sense_source) v(xana.outp) v(xana.outn) v(xana.vcmo)
+ i(VDDA) i(VDDD) i(VPROBE)
tran 20n 91u uic

* one whole refresh from the first opening of S1 after reset
let threshold = v(half)[0]
meas tran period_start when v(s1)=$&threshold fall=1 from=2.105u
meas tran next_start when v(s1)=$&threshold fall=2 from=2.105u
let period_us = (next_start - period_start) * 1e6
let period_end = period_start + 64u
meas tran vdda_mean avg i(VDDA) from=$&period_start to=$&period_end
meas tran vddd_mean avg i(VDDD) from=$&period_start to=$&period_end

* bias unit current and TRIP through the refresh
let unit = i(VPROBE)
meas tran unit_low min unit from=$&period_start to=$&period_end
meas tran unit_high max unit from=$&period_start to=$&period_end
meas tran trip_high max v(trip) from=$&period_start to=$&period_end

* A1's output common mode as the refresh ends
let output_cm = (v(xana.outp) + v(xana.outn)) / 2 - v(xana.vcmo)
meas tran cm_offset find output_cm at=$&period_end
meas tran vcmo_end find v(xana.vcmo) at=$&period_end

* TRIP after SNS steps above the threshold
let step_level = v(sense_source)[0] + 5m
meas tran step_at when v(sense_source)=$&step_level rise=1
meas tran trip_at when v(trip)=$&threshold rise=1 from=$&period_end

let start_us = period_start * 1e6
let vdda_ua = -vdda_mean * 1e6
let vddd_ua = -vddd_mean * 1e6
let unit_low_ua = unit_low * 1e6
let unit_high_ua = unit_high * 1e6
let trip_high_v = trip_high
let cm_offset_mv = cm_offset * 1e3
let vcmo_v = vcmo_end
let step_us = step_at * 1e6
let trip_us = trip_at * 1e6
echo "supply_v = $&threshold"
echo "start_us = $&start_us"
echo "period_us = $&period_us"
echo "vdda_ua = $&vdda_ua"
echo "vddd_ua = $&vddd_ua"
echo "unit_low_ua = $&unit_low_ua"
echo "unit_high_ua = $&unit_high_ua"
echo "trip_high_v = $&trip_high_v"
echo "cm_offset_mv = $&cm_offset_mv"
echo "vcmo_v = $&vcmo_v"
echo "step_us = $&step_us"
echo "trip_us = $&trip_us"
.endc
.end
