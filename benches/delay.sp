kiezo delay: 5 mV overdrive step during comparison
.param supply_ramp=1u vcm=0.15 overdrive=5m
.include $ROOT/netlist/kiezo_analog.spice
.include $ROOT/benches/include/sequencer_rtl.spice
.include $ROOT/benches/include/kiezo_rtl.spice
.include $ROOT/benches/include/rig.spice
XDUT vdda 0 vddd 0 sns ref clk rst_n refresh0 refresh1 trip blank ready kiezo_rtl

VRST reset_source 0 PWL(0 0 2.1u 0 2.105u {vddd})

* sense steps from 5 mV below the threshold to the overdrive above it
VZERO zero 0 {vcm}
VREF reference_source 0 {vcm+25m}
VSNS sense_source 0 PWL(0 {vcm+20m} 40u {vcm+20m} 40.005u {vcm+25m+overdrive})
VHALF half 0 {vddd/2}

* time points after the step
* Breakpoints every 0.25 ns for 1 us after the step keep the time step short
* while A1 recovers and TRIP rises, where the clock's edges no longer do.
VMARK mark 0 PULSE(0 1m 40u 0.125n 0.125n 0 0.25n 4000)
RMARK mark 0 1meg

.control
save v(trip) v(sense_source) v(zero) v(half) v(ready)
tran 20n 43u uic
let threshold = v(half)[0]
meas tran ready_at when v(ready)=$&threshold rise=1
let sense = v(sense_source) - v(zero)
meas tran step_at when sense=25m rise=1 from=39u
meas tran trip_at when v(trip)=$&threshold rise=1 from=39u
let tpd_us = (trip_at - step_at) * 1e6
echo "tpd_us = $&tpd_us"
.endc
.end
