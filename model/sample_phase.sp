kiezo model: stored offset, loop settling, injection, droop and output limits
.param vcm=0.15
.include $ROOT/benches/include/core_rig.spice
XRIG vdda vddd sns ref s1 s2 s3 selp inp holdp holdn outp outn core_rig

VDDA vdda 0 PWL(0 0 1u {vdd})
VDDD vddd 0 PWL(0 0 1u {vddd})
VREF reference_source 0 {vcm+25m}
RREF reference_source ref 10k
RSNS sense_source sns 10k

* sample with no series offset, then with 5 mV at INP as S1 closes at 23 us,
* and hold that with SNS on REF, 25 mV below it from 45 us to 100 us, on REF
* again and then 25 mV above it
* The hold difference moves while A1's output is clipped and comes back
* when the output returns to balance, so the injection and the droop are
* read with SNS on REF, where the output stands at a trip.
VS1 s1 0 PWL(0 {vddd} 20u {vddd} 20.005u 0 23u 0 23.005u {vddd} 40u {vddd} 40.005u 0)
VS2 s2 0 PWL(0 0 40.5u 0 40.505u {vddd})
VS3 s3 0 PWL(0 0 41.5u 0 41.505u {vddd})
VSNS sense_source 0 PWL(0 {vcm+25m} 45u {vcm+25m} 45.1u {vcm} 100u {vcm} 100.1u {vcm+25m} 104u {vcm+25m} 104.1u {vcm+50m})
VOS inp selp PWL(0 0 23u 0 23.005u 5m)

.control
save v(holdp) v(holdn) v(outp) v(outn)
tran 20n 109u uic
let hold = v(holdp) - v(holdn)
let output = v(outp) - v(outn)
meas tran hold_zero find hold at=19.98u
meas tran hold_offset find hold at=39.98u
meas tran hold_open find hold at=44.9u
meas tran hold_end find hold at=103.9u
meas tran out_low find output at=99u
meas tran out_high find output at=108.9u
let droop_rate = (hold_end - hold_open) / 59u
echo "hold_zero_v = $&hold_zero"
echo "hold_open_v = $&hold_open"
echo "droop_rate_v_per_s = $&droop_rate"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
echo "hold_offset_v = $&hold_offset"
wrdata settle.dat hold
.endc
.end
