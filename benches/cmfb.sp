input amplifier common-mode loop
* The loop gain T is taken at the CMFB control node CMC. An AC current is
* injected there in the loaded amplifier and in a twin whose outputs are AC
* grounded, so T = v(twin CMC) / v(loaded CMC) - 1 (Blackman, port shorted
* return ratio is zero at CMC).

.param vcm=0

* a 1 Tohm shunt on every node lets Newton find the operating point; the
* transient fallback stops before the hold nodes settle
.option rshunt=1e12

* supply, bias and inputs
VDDA vdda 0 {vdd}
XBIAS vdda 0 vbp vbpc vbn vbnc vcmo kiezo_bias
VCM cm 0 {vcm}
RINP cm inp 10k
RINN cm inn 10k

* switch controls from the load state, or sampling for the hold level
.param hold_pass=0
VS1 s1 0 {ternary_fcn(load_state == 2 || hold_pass == 1, vdd, 0)}
VS1B s1b 0 {ternary_fcn(load_state == 2 || hold_pass == 1, 0, vdd)}
VS3 s3 0 {ternary_fcn(load_state == 1 && hold_pass == 0, vdd, 0)}
VS3B s3b 0 {ternary_fcn(load_state == 1 && hold_pass == 0, 0, vdd)}

* amplifier under test with A2, the switched loads and the comparator
XA1 vdda 0 inp inn outp outn fp fn vbp vbpc vbn vbnc vcmo kiezo_input_amp
XA2 vdda 0 holdp holdn fp fn vbp kiezo_aux_amp
XS1PO outp midp s1 s1b vdda 0 kiezo_tgate
XS1PH midp holdp s1 s1b vdda 0 kiezo_tgate
XS1PM midp vcmo s1b s1 vdda 0 kiezo_tgate
XS1NO outn midn s1 s1b vdda 0 kiezo_tgate
XS1NH midn holdn s1 s1b vdda 0 kiezo_tgate
XS1NM midn vcmo s1b s1 vdda 0 kiezo_tgate
XCHP holdp vdda cap_cmim w=36.4u l=36.4u m=1
XCHN holdn vdda cap_cmim w=36.4u l=36.4u m=1
* The hold nodes are parked at the output common mode that a sampling
* operating point of the same corner and input gives, as the last sample
* leaves them. A source that follows the outputs was not used, because its DC
* path through A2 sent Newton to the transient fallback at slow. 10 Mohm holds
* them against leakage, which lifted them 0.3 to 0.5 V through 1 Gohm and
* starved A2. S1 ties them to the outputs in sampling, so the resistors are
* lifted there to keep them off the loop.
.param hold_level=0.35
RHP holdp hbias {ternary_fcn(load_state == 2 || hold_pass == 1, 1e12, 10e6)}
RHN holdn hbias {ternary_fcn(load_state == 2 || hold_pass == 1, 1e12, 10e6)}
VHB hbias 0 {hold_level}
XS3P outp cip s3 s3b vdda 0 kiezo_tgate
XS3N outn cin s3 s3b vdda 0 kiezo_tgate
XCCP cip vdda cap_cmim w=8.1u l=8.1u m=1
XCCN cin vdda cap_cmim w=8.1u l=8.1u m=1
XCMP vdda 0 cip cin 0 comp vbp vbn kiezo_comparator
* with S3 open only leakage sets the comparator inputs, so they are parked
* at the hold level in the same way
RCP cip hbias {ternary_fcn(load_state == 1 && hold_pass == 0, 1e12, 10e6)}
RCN cin hbias {ternary_fcn(load_state == 1 && hold_pass == 0, 1e12, 10e6)}
CWOP outp 0 20f
CWON outn 0 20f
IINJ 0 xa1.cmc dc 0 ac 1n

* twin with the loop opened by AC-grounded outputs
XT1 vdda 0 inp inn toutp toutn tfp tfn vbp vbpc vbn vbnc vcmo kiezo_input_amp
XT2 vdda 0 thp thn tfp tfn vbp kiezo_aux_amp
CTOP toutp 0 1
CTON toutn 0 1
RTHP thp hbias 10Meg
RTHN thn hbias 10Meg
ITINJ 0 xt1.cmc dc 0 ac 1n


.control
set num_threads=1

* both ends of the input common mode, each judged
foreach level 0 0.3
  alterparam vcm = $level

  * take the hold level from sampling
  alterparam hold_pass = 1
  reset
  op
  let sampled = (v(outp) + v(outn)) / 2
  set hold = "$&sampled"
  alterparam hold_pass = 0
  alterparam hold_level = $hold
  reset
  op
  echo "input common mode $level V: outputs at $&v(outp) and $&v(outn), VCMO $&v(vcmo), hold level $hold"
  echo "comparator inputs at $&v(cip) and $&v(cin), hold nodes at $&v(holdp) and $&v(holdn)"

  * output common mode against VCMO
  let ocm_offset_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcmo))
  let ocm_offset_abs_mv = abs(ocm_offset_mv)
  echo "ocm_offset_mv = $&ocm_offset_mv"
  echo "ocm_offset_abs_mv = $&ocm_offset_abs_mv"

  ac dec 40 10 1e9
  let t = v(xt1.cmc) / v(xa1.cmc) - 1
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac t0_db find tdb at=10
  meas ac fc when tdb=0
  meas ac ph_c find tph when tdb=0
  let pm = 180 + ph_c
  echo "dc loop gain $&t0_db dB, crossover $&fc Hz"
  echo "pm_deg = $&pm"
  destroy all
end
.endc
.end
