kiezo offset_dc: stored correction, residual and A1 offset at DC
.param vcm=0.15 offset=0
.option rshunt=1e12
.include $ROOT/benches/include/core_rig.spice
* Hold the comparator in reset. Behind the open S3 its latch has no DC state
* of its own, and at tt Newton then fell back on the transient operating
* point, which stops before the servo settles.
XRIG vdda vddd sns ref s1 s2 s3 selp inp holdp holdn outp outn core_rig comparator_reset={vddd}

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VMID middle 0 {vcm+25m}
VREF middle reference_source 0
RREF reference_source ref 10k
* servo on SNS against A1's differential output, off while the offset is
* stored so that SNS stays near REF
ESNS sense_servo middle outn outp 0
* Limit the servo to 100 mV about REF. Far beyond that the input switches
* leave their models' range, and Newton found a false balance with SNS near
* 42 V.
BLIM sense_source middle V = max(-0.1, min(0.1, v(sense_servo) - v(middle)))
RSNS sense_source sns 10k
VOS inp selp {offset}

* phases, and the hold forcing that stands in for the open hold capacitors
VS1 s1 0 {vddd}
VS2 s2 0 0
VS3 s3 0 0
RHP holdp forcep 1e15
RHN holdn forcen 1e15
VHP forcep 0 0
VHN forcen 0 0

.control
save v(holdp) v(holdn) v(outp) v(outn) v(vddd) v(sense_source) v(middle)

* store with S1 closed and both inputs on REF
op
let hold_p = v(holdp)
let hold_n = v(holdn)
let stored_mv = (hold_p - hold_n) * 1e3
let middle_hold = (hold_p + hold_n) / 2
let logic = v(vddd)
echo "stored_mv = $&stored_mv"
set middle = "$&middle_hold"

* hold, open S1 and servo SNS
alter VHP dc = hold_p
alter VHN dc = hold_n
alter RHP = 1
alter RHN = 1
alter VS1 dc = 0
alter VS2 dc = logic
alter ESNS gain = 100
op
let residual_uv = (v(sense_source) - v(middle)) * 1e6
let residual_out_uv = (v(outp) - v(outn)) * 1e6
echo "residual_uv = $&residual_uv"
echo "residual_out_uv = $&residual_out_uv"

* A servo left far from balance means the operating point failed, and the
* transient fallback reports whatever state it stopped in.
if abs(residual_uv) > 20000
  echo "Error: servo out of range, residual $&residual_uv uV"
end

* A1's own offset, both hold nodes at their mean, signed as a source in
* series with INP
alter VHP dc = $middle
alter VHN dc = $middle
op
let vos1_mv = (v(middle) - v(sense_source)) * 1e3
let vos1_out_uv = (v(outp) - v(outn)) * 1e6
echo "vos1_mv = $&vos1_mv"
echo "vos1_out_uv = $&vos1_out_uv"
if abs(vos1_mv) > 50
  echo "Error: servo out of range, vos1 $&vos1_mv mV"
end
.endc
.end
