kiezo trip: rising trip point at the end of two 64 us refreshes, two ramp rates
.param supply_ramp=1u vcm=0.15
.include $ROOT/netlist/kiezo_core.spice
.include $ROOT/netlist/kiezo_analog.spice
.include $ROOT/benches/include/sequencer_rtl.spice
.include $ROOT/benches/include/kiezo_rtl.spice
.include $ROOT/benches/include/rig.spice
XDUT vdda 0 vddd 0 sns ref clk rst_n refresh0 refresh1 trip blank ready kiezo_rtl

VRST reset_source 0 PWL(0 0 2.1u 0 2.105u {vddd})

* ramps of 100 and 200 uV/us reach 25 mV 8.5 us before each refresh ends
* The first refresh ends at 81 us and the second at 145 us. SNS returns to
* 20 mV while the inputs are on REF, so the second ramp starts untripped.
VZERO zero 0 {vcm}
VREF reference_source 0 {vcm+25m}
VSNS sense_source 0 PWL(0 {vcm+20m} 52.5u {vcm+23m} 82.5u {vcm+26m} 83u {vcm+20m}
+ 126.5u {vcm+20m} 126.51u {vcm+23m} 141.5u {vcm+26m})
VHALF half 0 {vddd/2}

.control
save v(trip) v(sense_source) v(zero) v(half) v(xdut.xana.outp) v(xdut.xana.outn) v(blank)
tran 20n 144.5u uic
let threshold = v(half)[0]
let sense = v(sense_source) - v(zero)
let output = v(xdut.xana.outp) - v(xdut.xana.outn)

* trip edge, input and amplifier slope in each refresh
meas tran first_at when v(trip)=$&threshold rise=1 from=55u
meas tran second_at when v(trip)=$&threshold rise=1 from=127u
meas tran first_end when v(blank)=$&threshold rise=1 from=60u
meas tran first_mv find sense at=$&first_at
meas tran second_mv find sense at=$&second_at
meas tran first_slope deriv output at=$&first_at
meas tran second_slope deriv output at=$&second_at

* write the points only for a trip inside its own refresh
if first_at < first_end
  echo "threshold 25e-3" > trip_points.txt
  echo "point $&first_mv $&first_slope" >> trip_points.txt
  echo "point $&second_mv $&second_slope" >> trip_points.txt
else
  echo "first trip came after its refresh ended"
end
let first_mv = first_mv * 1e3
let second_mv = second_mv * 1e3
echo "first_mv = $&first_mv"
echo "second_mv = $&second_mv"
.endc
.end
