kiezo model: A1 gain while it samples, offset loop opened at A2's gates
.param vcm=0.15

* kiezo_core_open is kiezo_core with A2's input gates moved onto GATEP and
* GATEN, which the model bench adds to the cells it receives
XBIAS vdda 0 vbp vbpc vbn vbnc vcmo kiezo_bias
XCORE vdda 0 inp inn outp outn holdp holdn s1t s1b vbp vbpc vbn vbnc vcmo gatep gaten kiezo_core_open

* sampling phase: S1 closed onto the hold capacitors, clamp off, both inputs on REF
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VS1 s1 0 {vddd}
VS2 s2 0 0
VS3 s3 0 0

* switch drivers
XD1B s1b s1 vddd 0 sg13g2_inv_1
XD1T s1t s1b vddd 0 sg13g2_inv_1
XD2B s2b s2 vddd 0 sg13g2_inv_1
XD2T s2t s2b vddd 0 sg13g2_inv_1
XD3B s3b s3 vddd 0 sg13g2_inv_1
XD3T s3t s3b vddd 0 sg13g2_inv_1

* input select through the 10 kohm sources, driven in AC in series with INP
VREF reference_source 0 {vcm+25m}
RREF reference_source ref 10k
VSNS sense_source 0 {vcm}
RSNS sense_source sns 10k
XS2S sns selp s2t s2b vdda 0 kiezo_tgate
XS2R ref selp s2b s2t vdda 0 kiezo_tgate
XS2D ref inn vddd 0 vdda 0 kiezo_tgate
VOS inp selp dc 0 ac 1

* comparator behind the open S3
XS3P outp cip s3t s3b vdda 0 kiezo_tgate
XS3N outn cin s3t s3b vdda 0 kiezo_tgate
XCCP cip vdda cap_cmim w=8.1u l=8.1u m=1
XCCN cin vdda cap_cmim w=8.1u l=8.1u m=1
XCMP vdda 0 cip cin crst comp vbp vbn kiezo_comparator
VCRST crst 0 0
XAND trip comp vddd vddd 0 sg13g2_and2_1

* loop break at A2's gates: closed at DC through the inductors, so that the
* hold nodes sit where the sampling loop puts them, and open in AC
LBP holdp gatep 1e12
LBN holdn gaten 1e12
CBP drivep gatep 1
CBN driven gaten 1
VBP drivep 0 dc 0 ac 0
VBN driven 0 dc 0 ac 0

* a 1 Tohm shunt on every node lets Newton find the closed loop's operating point
.option rshunt=1e12

.control
save v(inp) v(inn) v(outp) v(outn) v(holdp) v(holdn) v(gatep) v(gaten)
op

* A1 alone: input driven, A2's gates held
ac dec 10 1 1k
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let gain_deg = cph(gain) * 180 / pi
meas ac sample_db find gain_db at=10
meas ac sample_deg find gain_deg at=10
echo "sample_db = $&sample_db"
echo "sample_deg = $&sample_deg"

* loop gain A1 gm2/gm1: A2's gates driven differentially, input held
alter @vos[acmag] = 0
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = 0.5
alter @vbn[acphase] = 180
ac dec 10 1 1k
let loop = -(v(holdp) - v(holdn)) / (v(gatep) - v(gaten))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac loop_dc_db find loop_db at=10
meas ac loop_dc_deg find loop_deg at=10
echo "loop_db = $&loop_dc_db"
echo "loop_deg = $&loop_dc_deg"
.endc
.end
