kiezo core_gain: input amplifier gain through the drawn core
.param vcm=0.15

* bias from kiezo_bias's operating point at tt (its schematic, 1.2 V, 27 C),
* the PMOS gates held below VDDA so that they follow the supply
VDDA vdda 0 {vdd}
VVBP vdda vbp 0.4363
VVBPC vdda vbpc 0.8570
VVBN vbn 0 0.2843
VVBNC vbnc 0 0.3298
VVCMO vcmo 0 0.3523

* core, S1 open
VS1 s1 0 0
VS1B s1b 0 {vddd}
XCORE vdda 0 inp inn outp outn holdp holdn s1 s1b vbp vbpc vbn vbnc vcmo kiezo_core

* comparison-phase load, the comparator's decision hold capacitors
* The comparator's gates add only capacitance, which does not move the DC gain.
XCCP outp vdda cap_cmim w=8.1u l=8.1u m=1
XCCN outn vdda cap_cmim w=8.1u l=8.1u m=1

* differential drive through the 10 kohm sources
VSNS sense_source 0 dc {vcm+25m} ac 0.5
RSNS sense_source inp 10k
VREF reference_source 0 dc {vcm+25m} ac 0.5 180
RREF reference_source inn 10k

* stored offset held by the bench: DC through the inductors, open in AC
LHP outp holdp 1e15
LHN outn holdn 1e15

.control
save v(outp) v(outn) v(inp) v(inn)
op
echo "outputs at $&v(outp) and $&v(outn)"
ac dec 10 1 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
meas ac a1_db find gain_db at=10
echo "a1_db = $&a1_db"
.endc
.end
