kiezo core_gain: input amplifier gain through the drawn core
.param vcm=0.15

* bias from kiezo_bias at the run's corner
* Its schematic is read here, because this configuration lists the drawn
* core alone.
.include $ROOT/build/xschem/kiezo_bias.spice
VDDA vdda 0 {vdd}
XBIAS vdda 0 vbp vbpc vbn vbnc vcmo kiezo_bias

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
save v(outp) v(outn) v(inp) v(inn) v(vdda) v(vbp) v(vcmo)
op
let unit_vsg = v(vdda) - v(vbp)
echo "outputs at $&v(outp) and $&v(outn), VCMO $&v(vcmo), unit VSG $&unit_vsg"
if unit_vsg < 0.25 or unit_vsg > 0.7
  echo "Error: bias unit VSG $&unit_vsg V, the bias is not running"
end
ac dec 10 1 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
meas ac a1_db find gain_db at=10
echo "a1_db = $&a1_db"
.endc
.end
