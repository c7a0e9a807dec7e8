kiezo core_gain: input amplifier gain through the drawn core
.param vcm=0.15

* bias from kiezo_bias at the run's corner
* Its schematic is read here, because this configuration lists the drawn
* core alone.
.include $ROOT/build/xschem/kiezo_bias.spice
VDDA vdda 0 {vdd}
XBIAS vdda 0 vbp vbpc vbn vbnc vcmo kiezo_bias

* replica of one unit PMOS source, drain held at 0.4 V
XREPLICA replica_drain vbp vdda vdda sg13_lv_pmos w=4u l=2u ng=1 m=1
VPROBE replica_drain 0 0.4
.csparam unit_typical={unit_typical_ua}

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
save v(outp) v(outn) v(inp) v(inn) v(vdda) v(vbp) v(vcmo) i(vprobe)
op
let unit_vsg = v(vdda) - v(vbp)
echo "outputs at $&v(outp) and $&v(outn), VCMO $&v(vcmo), unit VSG $&unit_vsg"

* bias unit current against its typical value at the corner
* A dead bias still gives a figure here, which its row fails, because a run
* that ends in an error counts as no result rather than a failure.
let unit_ua = i(vprobe) * 1e6
let unit_ratio = unit_ua / unit_typical
echo "unit_ua = $&unit_ua"
echo "unit_ratio = $&unit_ratio"

ac dec 10 1 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
meas ac a1_db find gain_db at=10
echo "a1_db = $&a1_db"
.endc
.end
