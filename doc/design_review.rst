Design review
=============

The plan was reviewed before any circuit was drawn, by reading and by hand
calculation. Each finding below was worked through a concrete case, fixed in
the plan, and is now held by the run named in the last column. A second set of
cases was read against the plan later and is listed under R9, R10 to R13
came from a review of the first whole-circuit runs, R14 to R17 from a
transistor-level reading of the landed design with DC and transient runs on
the extracted core, R18 to R24 from a reading after the offset-range
and supply work, and R25 to R31 from a reading after the booster,
supply-split and model work.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. A reset taken during an over-current, or power-up with cc near
       VDDA, leaves COMP tripped, and READY rising on the edge that closes S3
       lets it reach TRIP with SNS at zero.
     - serious
     - The comparator has a reset input, held while RST_N is low. READY first
       rises at cycle 19, four cycles after S3 closes.
     - dvdt bench (reset pulsed while a trip is held, released with SNS at
       zero, counted in false_trip); main bench from power-up.
   * - R2. A bias that starts late after a 1 us supply ramp leaves the first
       stored offset unsettled, so the first refresh carries the whole Vos1.
     - serious
     - After the release S1 stays closed for 40 cycles (20 us).
     - main bench, which releases RST_N at 90% of VDDA and trips in the first
       refresh.
   * - R3. The trip row alone took most of the CI budget, and a fault aimed at
       it would rerun 180 whole-circuit runs.
     - serious
     - A 40 s ceiling per whole-circuit run, a CPU table in the plan, and no
       fault aimed at trip_error.
     - Timed trip runs at tt, slow and fast, recorded in the README.
   * - R4. A1 at the locked 40 dB floor lets the residual, hysteresis and
       comparator terms reach 650 uV.
     - minor
     - a1_gain runs at both common-mode ends, and the offset loop's DC gain
       is held at 32 dB or more by a row of its own.
     - preamp bench (a1_gain) and azloop bench (offset_loop_gain), every
       corner, vcm 0 and 0.3 V.
   * - R5. REFRESH changed from 11 to 01 at count 100 misses the new terminal
       count and the hold runs 256 us.
     - minor
     - REFRESH passes two flops, is loaded at cycle 0, and the count wraps at
       or above the terminal count.
     - Sequencer testbench cases that change REFRESH at several counts in
       both directions.
   * - R6. The CMFB was only checked at the comparison load, but A1 drives
       about 50 fF while S1 and S3 are both open.
     - minor
     - cmfb_stability runs in three load states.
     - cmfb bench, load_state 0, 1 and 2.
   * - R7. A1's noise in comparison is as large as the input-referred
       hysteresis, so a slow crossing can toggle TRIP.
     - minor
     - The model adds the comparison-phase noise from .noise and counts TRIP
       edges per crossing. The first rising edge is the one that counts.
     - Model bench, extra_edges_per_crossing and
       slow_extra_edges_per_crossing. In the CI run of commit 33a2a92, no
       second edge in 3,000 crossings at 200 µV/µs, and 0.02, 0 and 0.52
       extra edges per crossing at tt, slow and fast over 200 crossings at
       10 µV/µs each.
   * - R8. 16 flops at 2 MHz draw more than the 1 uA logic line.
     - minor
     - The flop count is kept low, and the supply bench prints VDDA and VDDD
       apart.
     - supply bench (analog_ua, logic_ua). The bench stops at a clock
       edge before its end, so the logic's share is not measured yet and
       supply_current is open (Design failures, "Supply deck stops at a
       clock edge").
   * - R9. The two-rate extrapolation 2 V(k) - V(2k) assumes a lag
       proportional to the ramp rate. With A1 at 70 dB and its output
       starting clipped, a 1 V clipped pole lags 441 uV and 697 uV at 100 and
       200 uV/us, so a true error of -600 uV would read -415 uV.
     - serious
     - The trip bench measures the slope of A1's differential output at each
       trip edge and extrapolates the two trip points to zero slope, which is
       exact for a clipped single pole.
     - Unit test of the measurement on a clipped 70 dB pole with a delayed
       comparator, where the two-rate formula is shown to be off by more than
       50 uV and the zero-slope one is within 5 uV.
   * - R10. ngspice 45 refuses ``meas ... deriv``, so the trip bench found no
       slopes, and at slow the 200 uV/us ramp topped out before TRIP rose
       and returned the ramp's top as a trip.
     - serious
     - The slope is a vector read with ``find ... at=``. The measurement
       refuses a trip near either end of its ramp or outside the last quarter
       of its refresh, and the ramps were moved so that every trip lands
       inside.
     - trip bench at tt, slow and fast over 30 samples (trip_error), and the
       measurement's unit tests, including a trip at the ramp's end.
   * - R11. Any XSPICE device cuts trtol to 1, and with gear and reltol 1e-4
       on top a trip run took 103 s of one core.
     - serious
     - ``xtrtol=7`` with the default tolerances. main, trip and delay were
       compared under both settings at tt and slow before the switch.
     - Design failures, "Whole-circuit runs were four times too slow", and
       the run times in the README.
   * - R12. prop_delay missed at tt and slow (1.37 and 1.49 us), because the
       cascode booster sits at the rail while A1 is clipped and slews back
       into the large cascode gate.
     - serious
     - A narrow diode clamp from each booster output to its cascode's drain
       (M44 and M45) keeps GP off the rail.
     - delay bench at tt, slow and fast, vcm 0 and 0.3 V.
   * - R13. The zero-slope reading is an extrapolation and was not checked
       against a static trip point.
     - minor
     - A static search holds SNS through a whole refresh and bisects to
       10 uV, once, outside CI.
     - ``make trip-check`` at tt and slow, vcm 0 and 0.3 V (Static trip
       check).
   * - R14. A large Vos1 takes A1 out of its linear range while the
       correction is stored. The stored difference was 22.5 times Vos1 at
       slow and ran the NMOS cascodes into triode, so 8 mV of Vos1 gave
       −295 and +303 µV of trip error at slow, vcm 0.3 V, and σ(Vos1) near
       3 mV (CMFB shares and folding sinks) put that within reach of 0.3 to
       1% of dies.
     - serious
     - A2's degeneration is a quarter of its first value, so the stored
       difference is about 7.5 times Vos1. The folding sinks are seven
       3.6 µm by 6 µm units a side on their own diode, the CMFB shares three
       3.3 µm by 0.5 µm segments, and FP and FN follow VFREF (R16). A
       switched clamp between the outputs keeps prop_delay, which the weaker
       CMFB had lengthened (Design failures, "Too little CMFB authority
       slowed the comparison").
     - offset_range, a row of the project's own (±8 mV in series with A1's
       positive input, tt, slow and fast, vcm 0 and 0.3 V), and the long DC
       mismatch run ``make mc-tail`` (Offset range).
   * - R15. The README explained the narrower extracted trip spread by
       per-finger mismatch draws. The kit scales delvto and factuo with the
       whole device's area, so one draw for a 20-finger device has the same
       sigma as twenty, and the schematic figures came from an earlier A1
       and an earlier trip reading.
     - serious
     - The explanation is withdrawn. The trip error is judged by its tail,
       with the schematic and the extracted core run side by side.
     - ``make mc-tail``, which runs the same DC deck on both views.
   * - R16. FP and FN sat at 0.12 V at fast, because the booster's VGS set
       them. The sinks and shares were at the edge of saturation, the output
       common mode 90 mV above VCMO, and A1 had 64 dB.
     - minor
     - Each booster is a PMOS pair that holds its folded node at VFREF, half
       the voltage of an NMOS diode, which tracks the sinks' threshold. FP
       sits near 0.18 V at tt and slow and 0.21 V at fast in the schematic's
       operating point, and the output common mode stays within 30 mV of
       VCMO.
     - cmfb bench (ocm_offset_mv, every corner and load state), preamp and
       azloop rows at fast.
   * - R17. The bias unit current spreads 4.3 times over the corners (0.60,
       1.03 and 2.59 µA), so the IP draws about 70 µA at fast.
     - minor
     - The bias resistor is a 0.5 µm by 130 µm rppd in place of rhigh. rppd
       moves by 10% over the kit's resistor corners and by +170 ppm/K, where
       rhigh moves by 25% and by −2300 ppm/K, and both of rhigh's shifts
       raised the current at fast and lowered it at slow. The unit current
       is now 0.77, 1.04 and 1.63 µA at slow, tt and fast, a spread of 2.1
       times, and the mean VDDA current over a refresh is 23.7, 32.4 and
       50.9 µA (copies of the main deck run by hand, vcm 0, sequencer as
       RTL). What remains is mostly the PTAT
       ΔVGS of the beta multiplier. K = 8 or a series rsil segment would
       narrow it by only 5% to 10% for much more area, so neither was kept.
       Note that gm2/gm1 at fast rises from 0.106 to 0.140 with the lower
       current, so the model's sampled noise grows from 49.3 µV to 58.1 µV
       and model_refresh_trip reads 248.3 µV against its 250 µV stretch
       goal there.
     - supply bench at tt, slow and fast with the routed sequencer as kit
       cells (supply_current at tt in CI, and ``make supply-corners``, which
       gives the figure at every corner), and the startup bench
       (``unit_ua``).
   * - R18. core_gain held A1's bias voltages at their tt values at every
       corner, so at fast A1 ran at several times its real current and the
       row on the drawn core alone could not see a wrong or dead bias.
     - serious
     - The deck reads kiezo_bias's schematic and takes its bias at the run's
       corner, and fails unless the unit PMOS source-gate voltage lies
       between 0.25 V and 0.7 V. core_a1_gain now reads 59.2 dB at fast,
       as a1_gain does, and the README's clamp explanation of the gap is
       withdrawn.
     - core_a1_gain in signoff/kiezo_core.toml, every corner, vcm 0 and
       0.3 V.
   * - R19. Neither of A1's booster loops (FP to M42 and M60 to GP to M23,
       and its twin on FN) had compensation or a shown margin. Cut at the
       cascode's gate, the loop had 59.8° in sampling at slow.
     - serious
     - A 60 fF cap_cmim from GP and from GN to VSSA, drawn beside the
       cascodes, lowers the booster's pole. The worst margin is now 71.0°
       (tt, sampling).
     - booster bench and booster_stability, a row of the project's own
       (at least 60°, every corner, vcm 0 and 0.3 V, sampling and
       comparison loads), on A1 cut from its schematic netlist.
   * - R20. The supply bench passed with a dead bias, and its slow corner
       stopped in the supply ramp under the settings that the routed cells
       needed.
     - serious
     - The supply bench runs the analog part with the RTL sequencer and the
       routed sequencer alone as kit cells side by side, and adds them over
       the same refresh. Both reach their end at every corner (35.19, 25.87
       and 56.92 µA at tt, slow and fast). The analog deck fails unless the
       bias unit current stays in its window, A1's output common mode is
       near VCMO at the end of the refresh and TRIP rises after it.
     - supply bench at tt, slow and fast (supply_current, and
       ``make supply-corners``), and one run of a copy whose bias cannot
       start (Supply current, "Working circuit").
   * - R21. The clamp's comment gave 0.3 V of held swing.
     - minor
     - The comment gives the swing measured on the extracted core, 0.57 V to
       0.60 V with the output common mode 0.12 V to 0.15 V above VCMO.
     - DC runs of the core with SNS 25 mV below REF, tt, slow and fast.
   * - R22. The crossings, datasheet curves and trip tables predated the
       present circuit, the stretch figure was given twice, and the static
       trip check ran only at tt and slow.
     - minor
     - The records are rerun on the landed circuit or labelled with the
       commit that made them, and the static check also runs at fast at the
       worst trip_error sample of the CI run.
     - ``make crossings``, ``make datasheet``, ``make trip-check`` (README,
       Static trip check).
   * - R23. model_agreement fell to 41.4 µV at fast. The model took A1's gain
       from the comparison phase, with the clamp on, for the sampling phase
       too, and read the injection and droop while A1 was clipped, where the
       hold difference stands about 70 µV away from where it is at a trip.
     - minor
     - The model has A1's gain while it samples as a parameter of its own,
       the stored correction over the residual from the DC store deck
       (66.9 dB against 59.4 dB at fast), and the sample deck reads the hold
       with SNS on REF. The match was 5.4, 5.7 and 9.2 µV at tt, slow and
       fast in the CI run of commit b199db8. R26 found that this gain came
       from the compared point, and replaces it.
     - model_agreement, every corner.
   * - R24. ``make sim`` ran the OpenROAD flow and failed without FLOW_HOME.
     - minor
     - sim builds only the netlists, the sequencer's co-simulation library
       and the layout, and the Makefile gives PDK_ROOT and FLOW_HOME the
       defaults that CI gives them.
     - ``make sim`` on a clean clone with FLOW_HOME unset (README).
   * - R25. bias_startup raised an error when the bias never started, so the
       start-up fault (the pull-up gated from VDDA) gave no figure at slow
       and was not counted as caught.
     - serious
     - When the unit current ends under its least value, the startup bench
       prints settle_us as the record's length after the supply's 90% point,
       a lower bound that fails the 10 µs, and unit_ua as read, with a note.
       A bias still moving in the last 20% of the record gets the last time
       it stood outside the band as its lower bound. A missing or garbled
       record still fails. On the fault's copy it gave
       40.1 µs and 50 µs at slow (``signoff sim`` startup, schematic bias).
     - startup_gate_rail, a planted fault on bias_startup, and the unit
       tests of the startup measurement.
   * - R26. model_agreement took A1's sampling gain from the DC store deck at
       the same +5 mV at which it compares, so the gain and gm2/gm1 dropped
       out of the figure.
     - serious
     - A1's sampling gain and gm2/gm1 come from an open-loop run on the
       extracted core (model/sample_gain.sp), with A1 in its sampling state
       and load and A2's gates moved off the hold nodes. The injection and
       droop are lines through the hold levels at 0 and +5 mV. The bench
       compares the model with the transistors at +5 mV and again at
       −8 mV, where no parameter is taken: 4.9, 5.6 and 10.3 µV and 2.0,
       3.8 and 6.7 µV at tt, slow and fast (``signoff sim`` model on commit
       6f58bed). With the VCMO diode fault model_refresh_bound read
       1,445.5 µV at fast.
     - model_agreement and model_agreement_offset (−8 mV, a row of the
       project's own), every corner.
   * - R27. core_gain's window on the unit VSG (0.25 V to 0.7 V) passed a
       dead bias.
     - minor
     - The deck carries a replica of the unit PMOS with its drain at 0.4 V
       and prints its current over the typical value at the run's corner,
       which core_unit_current, a row of the project's own, holds to 0.65 to
       1.35. A copy with tests/cases/bias_dead.patch read 0.113 at tt and
       missed the row, while its A1 gain of 54.0 dB still passed 40 dB.
     - core_unit_current in signoff/kiezo_core.toml, every corner, vcm 0 and
       0.3 V, and that hand run.
   * - R28. The schematics' wire loads were 5 to 19 times below the drawn
       core's extracted net capacitance.
     - minor
     - A1's schematic carries each net's wiring capacitance from the
       extraction (make pex on commit 698caa3, summed by
       scripts/wiring_load.py): FP 72.3 fF, FN 67.2 fF, the tail 56.7 fF,
       OUTP 29.2 fF, OUTN 29.5 fF, GP 20.8 fF and GN 20.9 fF. With them the
       schematic loop benches gave at least 69.7° for the boosters, 70.6°
       for the CMFB and 87.4° for the offset loop (commit 46aea74).
     - booster_stability, cmfb_stability and autozero_loop_stability.
   * - R29. CI took 32 min 32 s, because the supply bench's sequencer deck
       took about 14 minutes of one core and its slow and fast runs started
       late.
     - minor
     - The locked file lists supply_current first, so its tt run starts at
       once. Three settings of the sequencer deck were run at slow and fast
       to bring it to a few minutes, and none did (Design failures,
       "Sequencer deck within CI time"), so the project's own row at every
       corner became ``make supply-corners``, which gave 35.19, 25.87 and
       56.92 µA at tt, slow and fast on commit fc43206. CI on a clean clone
       of commit f75fb48 then took 21 min 53 s on eight cores, and on
       commit eca2ed1 25 min 42 s.
     - The time of the clean-clone CI run in the README.
   * - R30. No table gave the supply current by block against the
       specification's budget, and the logic drew 1.57 µA against 1 µA.
     - minor
     - The datasheet gives the current by block at tt from ``make
       supply-split`` on commit fc43206, on the schematic core beside the
       extracted total: A1 19.52 µA, A2 4.09 µA, the comparator 6.07 µA,
       the bias 3.95 µA and the sequencer 1.57 µA, 35.19 µA in all against
       the 30 µA budget. Every block is over its share. The 60 µA limit is
       met at every corner, and the budget stays on the pending list for
       the power pass of the power-down work.
     - The datasheet's supply table by block.
   * - R31. The README credited 87.86 µA at fast to R17, and R23's match was
       given with no run named and with figures no run gave.
     - minor
     - The 87.86 µA is the whole supply deck with the former rhigh bias
       (Supply current, "Bias spread"), R17's main deck gave 70.2 µA, and
       R23's row gives 5.4, 5.7 and 9.2 µV from the CI run of commit
       b199db8.
     - Reading of the documents.
