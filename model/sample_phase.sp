kiezo model: stored offset, loop settling, injection, droop and output limits
.param vcm=0.15
.include $ROOT/benches/include/core_rig.spice
XRIG vdda vddd sns ref s1 s2 s3 selp inp holdp holdn outp outn core_rig

VDDA vdda 0 PWL(0 0 1u {vdd})
VDDD vddd 0 PWL(0 0 1u {vddd})
VREF reference_source 0 {vcm+25m}
RREF reference_source ref 10k
RSNS sense_source sns 10k

* sample with no series offset and hold it from 20 us, then sample with 5 mV
* at INP as S1 closes at 40 us and hold that from 57 us, with SNS on REF, 25 mV
* below it from 62 us to 117 us, on REF again and then 25 mV above it
* Each hold selects SNS and connects the comparator as the sequencer does.
* The hold difference moves while A1's output is clipped and comes back
* when the output returns to balance, so the injection and the droop are
* read with SNS on REF, where the output stands at a trip.
VS1 s1 0 PWL(0 {vddd} 20u {vddd} 20.005u 0 40u 0 40.005u {vddd} 57u {vddd} 57.005u 0)
VS2 s2 0 PWL(0 0 20.5u 0 20.505u {vddd} 39.5u {vddd} 39.505u 0 57.5u 0 57.505u {vddd})
VS3 s3 0 PWL(0 0 21.5u 0 21.505u {vddd} 39u {vddd} 39.005u 0 58.5u 0 58.505u {vddd})
VSNS sense_source 0 PWL(0 {vcm+25m} 62u {vcm+25m} 62.1u {vcm} 117u {vcm} 117.1u {vcm+25m} 121u {vcm+25m}
+ 121.1u {vcm+50m})
VOS inp selp PWL(0 0 40u 0 40.005u 5m)

.control
save v(holdp) v(holdn) v(outp) v(outn)
tran 20n 126u uic
let hold = v(holdp) - v(holdn)
let output = v(outp) - v(outn)

* hold with no series offset
meas tran hold_zero find hold at=19.98u
meas tran hold_zero_open find hold at=24.9u
meas tran hold_zero_end find hold at=38.9u
let droop_zero_rate = (hold_zero_end - hold_zero_open) / 14u

* hold with 5 mV at INP
meas tran hold_offset find hold at=56.98u
meas tran hold_open find hold at=61.9u
meas tran hold_end find hold at=120.9u
meas tran out_low find output at=116u
meas tran out_high find output at=125.9u
let droop_rate = (hold_end - hold_open) / 59u

echo "hold_zero_v = $&hold_zero"
echo "hold_zero_open_v = $&hold_zero_open"
echo "hold_zero_end_v = $&hold_zero_end"
echo "droop_zero_rate_v_per_s = $&droop_zero_rate"
echo "hold_offset_v = $&hold_offset"
echo "hold_open_v = $&hold_open"
echo "hold_end_v = $&hold_end"
echo "droop_rate_v_per_s = $&droop_rate"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
wrdata settle.dat hold
.endc
.end
