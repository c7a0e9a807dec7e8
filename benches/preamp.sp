kiezo preamp: input amplifier gain with its comparison-phase load
.param vcm=0.15
.include $ROOT/benches/include/core_rig.spice
XRIG vdda vddd sns ref s1 s2 s3 inp inp holdp holdn outp outn core_rig

* comparison phase: S1 open, SNS selected, comparator connected
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VS1 s1 0 0
VS2 s2 0 {vddd}
VS3 s3 0 {vddd}

* differential drive through the 10 kohm sources
VSNS sense_source 0 dc {vcm+25m} ac 0.5
RSNS sense_source sns 10k
VREF reference_source 0 dc {vcm+25m} ac 0.5 180
RREF reference_source ref 10k

* stored offset held by the bench: DC through the inductors, open in AC
LHP outp holdp 1e15
LHN outn holdn 1e15

.control
save v(outp) v(outn) v(inp) v(xrig.inn)
op
echo "outputs at $&v(outp) and $&v(outn)"
ac dec 10 1 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(xrig.inn))
let gain_db = db(gain)
meas ac a1_db find gain_db at=10
meas ac unity_hz when gain_db=0
echo "a1_db = $&a1_db"
echo "unity_hz = $&unity_hz"
.endc
.end
