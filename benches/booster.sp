kiezo booster: A1's booster loops cut at the cascode gates
.param vcm=0.15 load_state=2
.include $ROOT/build/bench/booster_open.spice

* a 1 Tohm shunt on every node lets Newton find the operating point
.option rshunt=1e12

* core with both cascode gates on nets of their own, and its loads
.subckt booster_rig vdda vddd s1 s1b s3 s3b
XBIAS vdda 0 vbp vbpc vbn vbnc vcmo kiezo_bias
XCORE vdda 0 inp inn outp outn holdp holdn s1 s1b vbp vbpc vbn vbnc vcmo kiezo_core_open
XS3P outp cip s3 s3b vdda 0 kiezo_tgate
XS3N outn cin s3 s3b vdda 0 kiezo_tgate
XCCP cip vdda cap_cmim w=8.1u l=8.1u m=1
XCCN cin vdda cap_cmim w=8.1u l=8.1u m=1
XCMP vdda 0 cip cin 0 comp vbp vbn kiezo_comparator

* both inputs on REF, as at the balance that a comparison resolves
VREF reference_source 0 {vcm+25m}
RREF reference_source ref 10k
XS2R ref inp vddd 0 vdda 0 kiezo_tgate
XS2D ref inn vddd 0 vdda 0 kiezo_tgate

* Hold and comparator inputs follow the outputs at DC, as the last sample
* leaves them, and are left to their capacitors in AC. Closed switches
* short these inductors, so they change nothing in that state.
LHP outp holdp 1e15
LHN outn holdn 1e15
LCP outp cip 1e15
LCN outn cin 1e15
.ends booster_rig

* switch controls from the load state: 0 blanking, 1 comparison, 2 sampling
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VS1 s1 0 {ternary_fcn(load_state == 2, vddd, 0)}
VS1B s1b 0 {ternary_fcn(load_state == 2, 0, vddd)}
VS3 s3 0 {ternary_fcn(load_state == 1, vddd, 0)}
VS3B s3b 0 {ternary_fcn(load_state == 1, 0, vddd)}

* one rig for each cut and one twin of it, the other loop closed by a wire
XRP vdda vddd s1 s1b s3 s3b booster_rig
XTP vdda vddd s1 s1b s3 s3b booster_rig
XRN vdda vddd s1 s1b s3 s3b booster_rig
XTN vdda vddd s1 s1b s3 s3b booster_rig
VJOINRP xrp.xcore.xa1.gn xrp.xcore.xa1.gnc 0
VJOINTP xtp.xcore.xa1.gn xtp.xcore.xa1.gnc 0
VJOINRN xrn.xcore.xa1.gp xrn.xcore.xa1.gpc 0
VJOINTN xtn.xcore.xa1.gp xtn.xcore.xa1.gpc 0

* Each cut is closed at DC through the inductor and driven in AC through the
* capacitor, from an ideal source that takes the cascode gate's charge, so
* the drive adds no load. The booster output must keep the cascode's gate
* as its load, and a plain copy of the cascode would not do: in the closed
* loop FP follows the gate and bootstraps its capacitance, while in the cut
* FP follows the drive, and such a copy read the margin 17 deg low. The twin is the closed loop forced at the booster
* output and the cascode gate by a unity buffer of the cut's return, and its
* cascode-gate current is drawn from the cut's booster output, so that node
* carries exactly the load of the closed loop. Both rigs keep their DC
* operating point, which the capacitors and the inductors leave alone.
LCUTP xrp.xcore.xa1.gp xrp.xcore.xa1.gpc 1e12
CCUTP drivep xrp.xcore.xa1.gpc 1
VDRIVEP drivep 0 dc 0 ac 1
LTWINP xtp.xcore.xa1.gp xtp.xcore.xa1.gpc 1e12
ETWINP twinp 0 xrp.xcore.xa1.gp 0 1
VGATEP twinp twin_gatep 0
CGATEP twin_gatep xtp.xcore.xa1.gpc 1
CBOOSTP twinp xtp.xcore.xa1.gp 1
FLOADP xrp.xcore.xa1.gp 0 VGATEP 1

LCUTN xrn.xcore.xa1.gn xrn.xcore.xa1.gnc 1e12
CCUTN driven xrn.xcore.xa1.gnc 1
VDRIVEN driven 0 dc 0 ac 1
LTWINN xtn.xcore.xa1.gn xtn.xcore.xa1.gnc 1e12
ETWINN twinn 0 xrn.xcore.xa1.gn 0 1
VGATEN twinn twin_gaten 0
CGATEN twin_gaten xtn.xcore.xa1.gnc 1
CBOOSTN twinn xtn.xcore.xa1.gn 1
FLOADN xrn.xcore.xa1.gn 0 VGATEN 1

* cut counts of the generated netlist
VCUTP cut_p 0 {booster_cut_p}
VCUTN cut_n 0 {booster_cut_n}
VCUTC cut_core 0 {booster_core_cut}

.control
op
if v(cut_p) <> 1 or v(cut_n) <> 1 or v(cut_core) <> 1
  echo "Error: the cut netlist has $&v(cut_p) cuts on P, $&v(cut_n) on N and $&v(cut_core) in the core, not one each"
end
echo "P cut: OUTP $&v(xrp.outp), FP $&v(xrp.xcore.fp), GP $&v(xrp.xcore.xa1.gp), VFREF $&v(xrp.xcore.xa1.vfref)"
echo "N cut: OUTN $&v(xrn.outn), FN $&v(xrn.xcore.fn), GN $&v(xrn.xcore.xa1.gn), VFREF $&v(xrn.xcore.xa1.vfref)"

* A working booster holds its folded node on VFREF, and a false operating
* point from the transient fallback would not.
let fold_p_mv = 1e3 * (v(xrp.xcore.fp) - v(xrp.xcore.xa1.vfref))
let fold_n_mv = 1e3 * (v(xrn.xcore.fn) - v(xrn.xcore.xa1.vfref))
echo "fold_p_mv = $&fold_p_mv"
echo "fold_n_mv = $&fold_n_mv"
if abs(fold_p_mv) > 20 or abs(fold_n_mv) > 20
  echo "Error: FP or FN is more than 20 mV from VFREF"
end

save xrp.xcore.xa1.gp xrp.xcore.xa1.gpc xrp.xcore.fp xrn.xcore.xa1.gn xrn.xcore.xa1.gnc xrn.xcore.fn
ac dec 40 1 1e11

* judge each loop: return at the booster output over the drive at the gate
let loop_p = -v(xrp.xcore.xa1.gp) / v(xrp.xcore.xa1.gpc)
let loop_n = -v(xrn.xcore.xa1.gn) / v(xrn.xcore.xa1.gnc)
let booster_p = -v(xrp.xcore.xa1.gp) / v(xrp.xcore.fp)
let booster_n = -v(xrn.xcore.xa1.gn) / v(xrn.xcore.fn)
foreach side p n
  let loop_db = db(loop_{$side})
  let loop_deg = cph(loop_{$side}) * 180 / pi
  let booster_db = db(booster_{$side})

  * a failed measure keeps its old value, so a missing crossover reads 0
  let dc_db = 0
  let dc_deg = 0
  let gain_db = 0
  let crossover = 0
  let crossover_deg = 0
  let late_db = 0
  meas ac dc_db find loop_db at=10
  meas ac dc_deg find loop_deg at=10
  meas ac gain_db find booster_db at=10
  meas ac crossover when loop_db=0 fall=1
  if crossover = 0
    echo "Error: the $side loop has no unity-gain crossover, DC loop gain $&dc_db dB"
  else
    meas ac crossover_deg find loop_deg at=$&crossover
    let after = 1.1 * crossover
    meas ac late_db max loop_db from=$&after to=1e11
  end
  let pm = 180 + crossover_deg
  let crossover_mhz = crossover / 1e6
  echo "loop_{$side}_db = $&dc_db"
  echo "booster_{$side}_db = $&gain_db"
  echo "crossover_{$side}_mhz = $&crossover_mhz"
  echo "pm_{$side}_deg = $&pm"

  * A dead booster, an inverted loop or a second crossover gives no margin.
  * With S1 open the outputs carry no DC load, so FP follows the cascode
  * gate weakly and the loop's DC gain falls to a few dB, while the
  * booster's own gain stays near 30 dB.
  if gain_db < 20
    echo "Error: the $side booster's own DC gain is $&gain_db dB, below 20 dB"
  end
  if dc_db < 0
    echo "Error: the $side loop's DC gain is $&dc_db dB, below unity"
  end
  if abs(dc_deg) > 10
    echo "Error: the $side loop's DC phase is $&dc_deg deg, not negative feedback"
  end
  if late_db > 0
    echo "Error: the $side loop's gain rises to $&late_db dB above its crossover"
  end
  let pm_{$side} = pm
end

* worst of the two loops
let pm_deg = pm_p
if pm_n < pm_p
  let pm_deg = pm_n
end
echo "pm_deg = $&pm_deg"
.endc
.end
