kiezo azloop: offset loop broken at the auxiliary amplifier gates
.param vcm=0.15

* a 1 Tohm shunt on every node lets Newton find the operating point; the
* transient fallback stops before the slow nodes settle
.option rshunt=1e12

* core built from its cells so that the loop can be opened at A2's gates
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
XBIAS vdda 0 vbp vbpc vbn vbnc vcmo kiezo_bias
XA1 vdda 0 inp inn outp outn fp fn vbp vbpc vbn vbnc vcmo kiezo_input_amp
XA2 vdda 0 gatep gaten fp fn vbp kiezo_aux_amp
XS1PO outp midp vddd 0 vdda 0 kiezo_tgate
XS1PH midp holdp vddd 0 vdda 0 kiezo_tgate
XS1PM midp vcmo 0 vddd vdda 0 kiezo_tgate
XS1NO outn midn vddd 0 vdda 0 kiezo_tgate
XS1NH midn holdn vddd 0 vdda 0 kiezo_tgate
XS1NM midn vcmo 0 vddd vdda 0 kiezo_tgate
XCHP holdp vdda cap_cmim w=36.4u l=36.4u m=1
XCHN holdn vdda cap_cmim w=36.4u l=36.4u m=1
XS3P outp cip 0 vddd vdda 0 kiezo_tgate
XS3N outn cin 0 vddd vdda 0 kiezo_tgate
XCCP cip vdda cap_cmim w=8.1u l=8.1u m=1
XCCN cin vdda cap_cmim w=8.1u l=8.1u m=1

* both inputs on REF through the input switches
VREF reference_source 0 {vcm+25m}
RREF reference_source ref 10k
XS2R ref inp vddd 0 vdda 0 kiezo_tgate
XS2D ref inn vddd 0 vdda 0 kiezo_tgate

* loop break: closed at DC through the inductors, driven differentially in AC
LBP holdp gatep 1e12
LBN holdn gaten 1e12
CBP drivep gatep 1
CBN driven gaten 1
VBP drivep 0 dc 0 ac 0.5
VBN driven 0 dc 0 ac 0.5 180

.control
save v(holdp) v(holdn) v(gatep) v(gaten)
ac dec 20 1 1g
let loop = -(v(holdp) - v(holdn)) / (v(gatep) - v(gaten))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac loop_dc_db find loop_db at=10
meas ac crossover when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=$&crossover
let pm_deg = 180 + crossover_deg
let crossover_khz = crossover / 1e3
echo "loop_db = $&loop_dc_db"
echo "crossover_khz = $&crossover_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
