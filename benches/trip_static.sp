kiezo trip static: SNS held at one level from power-up to the end of the first 64 us refresh
.param supply_ramp=1u
.include $ROOT/netlist/kiezo_analog.spice
.include $ROOT/benches/include/sequencer_rtl.spice
.include $ROOT/benches/include/kiezo_rtl.spice
.include $ROOT/benches/include/rig.spice
XDUT vdda 0 vddd 0 sns ref clk rst_n refresh0 refresh1 trip blank ready kiezo_rtl

VRST reset_source 0 PWL(0 0 2.1u 0 2.105u {vddd})

* hold SNS at the level above the zero for the whole run
* The search sets level for each run. The first refresh ends at 81 us, and
* TRIP is read 20 ns before BLANK rises there, ahead of S3 opening.
VZERO zero 0 {vcm}
VREF reference_source 0 {vcm+25m}
VSNS sense_source 0 {vcm+level}
VHALF half 0 {vddd/2}

.control
set num_threads=1
save v(trip) v(ready) v(blank) v(sense_source) v(zero) v(half)
tran 20n 82u uic
let threshold = v(half)[0]
let sense = v(sense_source) - v(zero)

* find the refresh end, and read TRIP and SNS just before it
meas tran ready_at when v(ready)=$&threshold rise=1
meas tran refresh_end when v(blank)=$&threshold rise=1 from=60u
let read_at = refresh_end - 20n
meas tran trip_v find v(trip) at=$&read_at
meas tran sense_v find sense at=$&read_at

* hand the reading to the search
echo "half $&threshold" > static_point.txt
echo "ready_at $&ready_at" >> static_point.txt
echo "refresh_end $&refresh_end" >> static_point.txt
echo "read_at $&read_at" >> static_point.txt
echo "trip $&trip_v" >> static_point.txt
echo "sense $&sense_v" >> static_point.txt
.endc
.end
