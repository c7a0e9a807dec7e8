kiezo dvdt: common-mode ramps 1 mV below threshold, then reset while tripped
.param supply_ramp=1u
.include $ROOT/netlist/kiezo_analog.spice
.include $ROOT/benches/include/sequencer_rtl.spice
.include $ROOT/benches/include/kiezo_rtl.spice
.include $ROOT/benches/include/rig.spice
XDUT vdda 0 vddd 0 sns ref clk rst_n refresh0 refresh1 trip blank ready kiezo_rtl

* reset released at 2.1 us, pulsed low from 94 us to 95.1 us while tripped
VRST reset_source 0 PWL(0 0 2.1u 0 2.105u {vddd} 94u {vddd} 94.005u 0 95.1u 0 95.105u {vddd})

* common mode 0 to 0.3 V and back at 1 V/us, centred on S1 opening (23 us),
* mid-comparison (50.3 us) and S3 closing in the second refresh (88.5 us)
VZERO zero 0 PWL(0 0 22.7u 0 23u 0.3 23.3u 0 50u 0 50.3u 0.3 50.6u 0 88.2u 0 88.5u 0.3 88.8u 0)

* sense 1 mV below threshold, then a held trip, then zero during reset
VSENSE sense 0 PWL(0 24m 92u 24m 92.005u 30m 94.5u 30m 94.505u 0)
BREF reference_source 0 V=v(zero)+25m
BSNS sense_source 0 V=v(zero)+v(sense)
VHALF half 0 {vddd/2}

.control
save v(trip) v(half) v(xdut.s1) v(xdut.s3)
tran 20n 125u uic
let threshold = v(half)[0]
meas tran s1_open when v(xdut.s1)=$&threshold fall=1 from=10u
meas tran s3_close when v(xdut.s3)=$&threshold rise=1 from=85u
wrdata trip.dat v(trip)
let supply = 2 * threshold
echo "supply $&supply" > windows.txt
echo "window 0.5e-6 91.9e-6" >> windows.txt
echo "window 94.0e-6 125e-6" >> windows.txt
echo "expect 92e-6 94e-6 1" >> windows.txt
echo "place $&s1_open 23e-6 0.1e-6" >> windows.txt
echo "place $&s3_close 88.5e-6 0.1e-6" >> windows.txt
.endc
.end
