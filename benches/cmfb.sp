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

* switch controls from the load state
VS1 s1 0 {ternary_fcn(load_state == 2, vdd, 0)}
VS1B s1b 0 {ternary_fcn(load_state == 2, 0, vdd)}
VS3 s3 0 {ternary_fcn(load_state == 1, vdd, 0)}
VS3B s3b 0 {ternary_fcn(load_state == 1, 0, vdd)}

* amplifier under test with A2 and the switched loads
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
* hold nodes sit at the output common mode, as after sampling. 10 Mohm holds
* them there against leakage, which lifted them 0.3 to 0.5 V through 1 Gohm
* and starved A2.
RHP holdp hbias 10Meg
RHN holdn hbias 10Meg
VHB hbias 0 0.35
XS3P outp cip s3 s3b vdda 0 kiezo_tgate
XS3N outn cin s3 s3b vdda 0 kiezo_tgate
XCCP cip vdda cap_cmim w=8.1u l=8.1u m=1
XCCN cin vdda cap_cmim w=8.1u l=8.1u m=1
XCQP cip vdda cap_cmim w=3.2u l=3.2u m=1
XCQN cin vdda cap_cmim w=3.2u l=3.2u m=1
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
  reset
  op
  echo "input common mode $level V: outputs at $&v(outp) and $&v(outn), VCMO $&v(vcmo)"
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
