kiezo trip: rising trip point at the end of two 64 us refreshes, two ramp rates
.param supply_ramp=1u vcm=0.15
.include $ROOT/netlist/kiezo_analog.spice
.include $ROOT/benches/include/sequencer_rtl.spice
.include $ROOT/benches/include/kiezo_rtl.spice
.include $ROOT/benches/include/rig.spice
XDUT vdda 0 vddd 0 sns ref clk rst_n refresh0 refresh1 trip blank ready kiezo_rtl

VRST reset_source 0 PWL(0 0 2.1u 0 2.105u {vddd})

* ramps of 100 and 200 uV/us reach 25 mV 12 us before each refresh ends
* The first refresh ends at 81 us and the second at 145 us. SNS returns to
* 20 mV while the inputs are on REF, so the second ramp starts untripped.
VZERO zero 0 {vcm}
VREF reference_source 0 {vcm+25m}
VSNS sense_source 0 PWL(0 {vcm+20m} 49u {vcm+23m} 82u {vcm+26.3m} 82.5u {vcm+20m}
+ 123u {vcm+20m} 123.01u {vcm+23m} 144.5u {vcm+27.3m})
VHALF half 0 {vddd/2}

.control
save v(trip) v(sense_source) v(zero) v(half) v(xdut.xana.outp) v(xdut.xana.outn) v(blank)
tran 20n 144.5u uic
let threshold = v(half)[0]
let sense = v(sense_source) - v(zero)
let output = v(xdut.xana.outp) - v(xdut.xana.outn)
let slope = deriv(output)

* trip edge and refresh end
meas tran first_at when v(trip)=$&threshold rise=1 from=55u
meas tran second_at when v(trip)=$&threshold rise=1 from=127u
meas tran first_end when v(blank)=$&threshold rise=1 from=60u

* read input and slope 0.4 us ahead of each edge, because the comparator's
* kickback bends A1's output in the last 0.2 us before TRIP rises
let first_probe = first_at - 0.4e-6
let second_probe = second_at - 0.4e-6
meas tran first_v find sense at=$&first_probe
meas tran second_v find sense at=$&second_probe
meas tran first_slope find slope at=$&first_probe
meas tran second_slope find slope at=$&second_probe
let second_end = first_end + 64u
let first_mv = first_v * 1e3
let second_mv = second_v * 1e3
echo "first_mv = $&first_mv"
echo "second_mv = $&second_mv"

* hand the edges to the measurement, which refuses a trip near either end of
* its ramp or outside the last quarter of its refresh
echo "threshold 25e-3" > trip_points.txt
echo "refresh 64e-6" >> trip_points.txt
echo "point $&first_v $&first_slope $&first_at $&first_end 23e-3 26.3e-3" >> trip_points.txt
echo "point $&second_v $&second_slope $&second_at $&second_end 23e-3 27.3e-3" >> trip_points.txt
.endc
.end
