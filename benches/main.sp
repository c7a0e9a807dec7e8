kiezo main: power-up, reset release, offset sampling, comparison and a rising trip
.param supply_ramp=1u vcm=0.15
.include $ROOT/netlist/kiezo_analog.spice
.include $ROOT/benches/include/sequencer_rtl.spice
.include $ROOT/benches/include/kiezo_rtl.spice
.include $ROOT/benches/include/rig.spice
XDUT vdda 0 vddd 0 sns ref clk rst_n refresh0 refresh1 trip blank ready kiezo_rtl

* release reset at 90% of VDDA
VRST reset_source 0 PWL(0 0 0.9u 0 0.905u {vddd})

* sense rises slowly through the threshold in the first refresh
VZERO zero 0 {vcm}
VREF reference_source 0 {vcm+25m}
VSNS sense_source 0 PWL(0 {vcm+20m} 30u {vcm+20m} 30.01u {vcm+24.5m} 70u {vcm+25.5m})
VHALF half 0 {vddd/2}

.control
save v(trip) v(ready) v(sense_source) v(zero) v(half)
tran 20n 76u uic
let threshold = v(half)[0]
meas tran ready_at when v(ready)=$&threshold rise=1
meas tran trip_at when v(trip)=$&threshold rise=1 from=30u
let sense = (v(sense_source) - v(zero)) * 1e3
meas tran trip_mv find sense at=$&trip_at
let ready_us = ready_at * 1e6
echo "ready_us = $&ready_us"
echo "trip_mv = $&trip_mv"
.endc
.end
