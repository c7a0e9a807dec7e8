kiezo autozero: settling of the stored offset after a 5 mV series offset step
.param vcm=0.15
.include $ROOT/benches/include/core_rig.spice
XRIG vdda vddd sns ref s1 s2 s3 selp inp holdp holdn outp outn core_rig

VDDA vdda 0 PWL(0 0 1u {vdd})
VDDD vddd 0 PWL(0 0 1u {vddd})
VREF reference_source 0 {vcm+25m}
RREF reference_source ref 10k
VSNS sense_source 0 {vcm}
RSNS sense_source sns 10k

* sample with no offset, open, step the offset to 5 mV, sample again from 23 us
VS1 s1 0 PWL(0 {vddd} 20u {vddd} 20.005u 0 23u 0 23.005u {vddd})
VS2 s2 0 0
VS3 s3 0 0
VOS inp selp PWL(0 0 21u 0 21.005u 5m)

.control
save v(holdp) v(holdn)
tran 10n 36u uic
let hold = v(holdp) - v(holdn)
wrdata settle.dat hold
echo "start 23.0025e-6" > settle.txt
echo "fraction 0.01" >> settle.txt
echo "least_step 0.02" >> settle.txt
.endc
.end
