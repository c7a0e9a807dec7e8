Real-number model
=================

model/kiezo_model.sv is a real-number SystemVerilog model of kiezo's analog part. It is driven by the sequencer's own RTL (rtl/kiezo_sequencer.sv) and runs in Icarus with ``-g2012``. It serves two purposes: it checks the trip point of the extracted transistors against a model whose every term is known, and it runs over many refreshes with noise, which the transistor benches cannot do in CI.

Equations
---------

While S1 samples, A1 drives the hold capacitors and the offset loop settles, with time constant τ_loop, to

    V_hold = A_s · (V_in + V_os1) / (1 + A_s · g)

where A_s is A1's gain in its sampling state and load (S1 closed onto the hold capacitors, output clamp off), g = gm2/gm1 is the share of the hold difference that A2 injects into A1's folded nodes, and V_in is zero because S2 puts both inputs on REF. When S1 opens, the hold difference takes the injection step and then drifts:

    ΔV_inj = ΔV_inj0 + k_inj · V_hold

    dV_hold/dt = r_0 + k_d · V_hold

Both follow the hold difference, because the open T-switch parks its middle node on VCMO. The hold node couples to that node as S1 opens and leaks towards it while it is held. During comparison A1 is a single pole with its comparison gain A_c and time constant τ1, clipped at its output limits:

    τ1 · dV_out/dt = A_c · (V_in + V_os1 − g · V_hold) − V_out

The comparator sees V_out through S3, holds its input while S3 is open, decides with the rising and falling thresholds of its hysteresis, and passes its decision to COMP after its delay. TRIP is COMP and READY. Each step of A1 is the exact step response of one pole, so the model is stable at any step. The drift is integrated by plain Euler steps, because its time constant is milliseconds.

Parameters
----------

The model bench (``signoff sim signoff/kiezo.toml model``, bench ``model``, script model/model_bench.py) takes every parameter from short block runs at the corner it is given, on the extracted core.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
     - reading
   * - A_c, τ1
     - model/compare_phase.sp: A1 with its comparison load, AC
     - gain at 10 Hz, and τ1 = A_c / (2π f_unity)
   * - A_s, g
     - model/sample_gain.sp: A1 in its sampling state and load, the offset loop opened at A2's gates, AC
     - A_s as the gain from INP to A1's output at 10 Hz with A2's gates held, and g as the loop gain at 10 Hz with A2's gates driven, over A_s
   * - V_os1
     - model/sample_phase.sp, sample with no series offset
     - the hold difference, through the sampling equation with A_s and g
   * - τ_loop
     - model/sample_phase.sp, sample with 5 mV at INP
     - time to 1/e of the stored step
   * - ΔV_inj0, k_inj, r_0, k_d
     - model/sample_phase.sp, the hold after each of the two samples, SNS on REF and the comparator connected
     - the step 4.9 µs after S1 opens and the drift over 14 µs (no offset) or 59 µs (5 mV), each a straight line through the two held levels
   * - output limits
     - model/sample_phase.sp, SNS 25 mV below and above REF
     - OUTP − OUTN at each rail
   * - thresholds, delay
     - benches/comparator.sp
     - rising and falling thresholds on a slow triangle, delay of a 25 mV step
   * - sampled noise
     - model/sample_noise.sp, .noise of the hold difference with S1 closed
     - g times the hold difference's noise from 2.5 kHz to 1 GHz
   * - comparison noise
     - model/compare_phase.sp, .noise of A1's output
     - A1's output noise from 2.5 kHz to 1 GHz, divided by A_c

No run that gives A_s or g closes the offset loop, so neither is fitted to a stored correction. The bench also prints the stored step of the 5 mV sample as sample_phase.sp gives it (stored_step_mv) and as the sampling equation gives it from A_s and g (stored_model_mv). The two agree within 0.2% at every corner.

Noise below about 2.5 kHz, a period of 64 µs, is left out because the auto-zero stores it and takes it off again. ngspice has no periodic noise analysis and its devices are silent in transient, so both noise terms are estimates from .noise of the core in the sampling and the comparison phase. Each refresh draws the sampled noise once, as S1 opens, and the comparison noise runs through A1's own pole. The draws come from a fixed seed.

Opening the loop on the extracted core
--------------------------------------

The extracted core is flat, so the bench opens the loop in the netlist. It reads the cells that signoff hands it ($SIGNOFF_NETLIST) and writes open_cells.spice into its run folder: the same cells with a copy of kiezo_core added, named kiezo_core_open, whose two extra ports GATEP and GATEN carry the gates of A2's input pair. Only those gates move. In the extraction they are the four PMOS fingers whose gate is on HOLDP or HOLDN, and the bench stops unless each has its drain or source on FP or FN and both sides move the same count. On the schematic core the inputs of the kiezo_aux_amp instance move. The S1 switches, the hold capacitors and the extracted wiring capacitance of the hold nets keep their nets, and kiezo_core itself is left as it is. sample_gain.sp closes each gate onto its hold node through 10¹² H, so the DC operating point is that of the sampling loop, and drives it through 1 F in AC, as the azloop bench does on the schematic.

Trip against the transistors
----------------------------

The bench runs the trip deck (benches/trip.sp) twice, once with +5 mV and once with −8 mV in series with A1's positive input. The source is added to a copy of the deck in the run folder by add_series_offset of benches/trip_static.py. It then runs the model on the same two ramps with the same offset added to V_os1, with no noise and a 1 ns step. Both trip points are read by the same zero-slope extrapolation. The model must step in nanoseconds, because its TRIP edges fall on its step grid and the extrapolation magnifies the ramp's move over one step. The two trip decks run side by side and the block runs follow, never more than two ngspice processes at a time. A whole run took 93 to 103 s of wall time, of which about 35 s is the two trip decks and 30 s the model in Icarus.

The model figures and the rows that judge them are:

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - what it checks
   * - model.trip_match_uv
     - model_agreement, at most 50 µV
     - the model's trip point against the transistors' with +5 mV in series. The injection and drift are read at this offset's hold level, so it checks the loop's residual from A_s and g, A1's comparison gain and pole, and the comparator.
   * - model.trip_match_offset_uv
     - model_agreement_offset (a row of the project's own), at most 50 µV
     - the same with −8 mV in series, where no parameter is taken. The stored correction, the residual, and the injection and drift at a hold level that no block run held all come from the model's equations.
   * - model.refresh_trip_uv
     - model_refresh_trip (stretch), at most 250 µV
     - the largest trip error over 1,000 refreshes with the estimated noise
   * - model.refresh_trip_uv
     - model_refresh_bound (a row of the project's own), at most 500 µV
     - the same figure held to the specification's 0.5 mV, because the stretch row gates nothing. It is the model figure that a planted circuit fault must move.

The model is aimed at 25 µV on both agreement rows.

Many refreshes
--------------

The model then runs 1,000 refreshes of 64 µs with noise. In each period SNS starts 2 mV below the model's own noiseless falling threshold and ramps up at 200 µV/µs, so that it crosses the rising threshold 51 µs after BLANK rises and the comparator decides in the last quarter of the refresh. The first rising decision of a crossing is the one that counts. It is read as the input that holds A1's noiseless output where it stands, V_out/A_c minus the residual, which is the static trip point for a single pole and the model's counterpart of the trip deck's zero-slope reading. model.refresh_trip_uv is the largest magnitude over the refreshes, and the bench also prints their mean and spread, and the extra TRIP edges per crossing. The histogram of these errors is in the datasheet.

If any decision falls outside the last quarter of its refresh, the run fails.

A second run of 200 refreshes counts TRIP edges on slow crossings, where A1's noise can toggle the comparator. SNS starts 2 mV below the falling threshold, steps to 100 µV below the rising one 10 µs into the period, and ramps at 10 µV/µs from 15 µs on. Its decisions may fall anywhere in the period, and only its edge counts are printed (model.slow_extra_edges_per_crossing and model.slow_extra_edges_most).

The 5 mV series offset stays in both runs, so each mean carries the loop's residual of that offset.

Results
-------

The figures below come from ``signoff sim -j 1 signoff/kiezo.toml model --corner C --out build/run/model_C`` on commit 6f58bed, run once for each of tt, slow and fast. kiezo_core is the extraction of the drawn layout (capacitance only), and the bias, comparator, switches and kit cells are schematics, which is why signoff labels the rows "on the schematic". The input figures are referred to A1's input.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - A_c (dB), its pole (Hz)
     - 79.4, 4,069
     - 82.8, 2,375
     - 59.4, 41,069
   * - A_s (dB)
     - 81.6
     - 84.1
     - 67.1
   * - g = gm2/gm1
     - 0.1172
     - 0.1109
     - 0.1407
   * - stored step of the 5 mV sample, deck and equation (mV)
     - 42.614, 42.652
     - 44.993, 45.049
     - 35.403, 35.418
   * - injection at zero hold and at the 5 mV hold (µV)
     - −1.4, −6.7
     - −0.3, −6.1
     - −4.1, −10.0
   * - drift over 64 µs at zero hold and at the 5 mV hold (µV)
     - +0.2, −3.7
     - 0.0, −2.8
     - +0.1, −11.7
   * - comparator thresholds (mV), delay (ns)
     - +11.13/−11.16, 104
     - +10.90/−10.91, 102
     - +7.35/−7.28, 110
   * - stored noise, comparison noise (µV rms)
     - 43.5, 7.5
     - 39.7, 5.3
     - 57.9, 20.0
   * - trip error with +5 mV, transistors and model (µV)
     - −7.3, −12.3
     - −5.0, −10.6
     - −16.0, −26.3
   * - model.trip_match_uv (at most 50)
     - 4.9
     - 5.6
     - 10.3
   * - trip error with −8 mV, transistors and model (µV)
     - +22.1, +20.1
     - +22.3, +18.4
     - +60.5, +53.8
   * - model.trip_match_offset_uv (at most 50)
     - 2.0
     - 3.8
     - 6.7
   * - mean and spread over 1,000 refreshes (µV)
     - −9.9, 43.5
     - −8.6, 39.6
     - −20.0, 60.9
   * - model.refresh_trip_uv (stretch: at most 250)
     - 147.0
     - 132.8
     - 211.7
   * - extra TRIP edges per crossing
     - 0
     - 0
     - 0
   * - extra TRIP edges per slow crossing, most in one
     - 0, 0
     - 0, 0
     - 0.13, 2

Both agreement rows are within the 25 µV aim at every corner. The path to these figures, and a first version that missed the aim at −8 mV, are in Design failures ("Model missed the transistors at −8 mV").

The planted bias fault (tests/faults/vcmo_diode_wide.patch, the VCMO diode ten times too wide) was applied to a copy of commit 6f58bed, and ``make netlists`` and the same command were run at fast and tt. At fast A1's comparison gain fell to 22.3 dB and model.refresh_trip_uv rose to 1,445.5 µV, so model_refresh_bound fails. Both trip matches gave no figure there: the model's trip with +5 mV fell outside the last quarter of its refresh, and with −8 mV the model did not trip within the ramps. At tt model.refresh_trip_uv was 397.5 µV, within the 500 µV, and model.trip_match_offset_uv was 204.1 µV, over its 50 µV. The fault is caught at fast.

Limits of the model
-------------------

The model leaves out the charge that the comparator's input capacitors share with A1's output when S3 closes. In the transistors that charge pulls A1's output towards the comparator's last decision, and the model misses it. With SNS held 300 µV below the threshold and 5 mV at INP, the model at tt gives a TRIP pulse of about 1 µs after each reconnection, from the stored offset that A1's output still carries when S3 closes, while the extracted transistors give no TRIP edge over two refreshes (a single run of the trip deck with SNS held at 24.7 mV and the same 5 mV series source, at tt). Read the model's TRIP in the first microsecond after reconnection with that in mind. The many-refresh stimulus starts 2 mV below the threshold, where the two agree.

The model's A1 is a single pole. The trip deck's zero-slope reading is exact for a single pole, and the static trip check (Static trip check) found the transistors' reading within 5 µV of a static search at tt and slow, so the single pole is enough for the trip point. It is not a model of A1's large-signal recovery.

A_s is A1's small-signal gain at the sampling balance, and the model's loop is linear. A1 compresses a little under a large stored correction. At fast, benches/offset_dc.sp gave a residual of 26.75 µV with −8 mV in series, a gain of 66.5 dB against the 67.1 dB that A_s reads, so the linear loop leaves about 2 µV out at −8 mV (hand runs of the DC deck at vcm 0.15 V on the header and cells that signoff sim wrote for the model bench on commit 698caa3, the same circuit). The injection and the drift are straight lines through two held levels. In hand runs of the sample deck as it stood before commit 6f58bed, at fast on the same cells and with 0, +5 and −8 mV as its series offset, the injection on the hold was −29.0, −70.7 and +37.8 µV and the drift −0.09, −1.30 and +1.85 V/s. The lines through the first two gave +37.7 µV and +1.84 V/s at −8 mV. The model is compared with the transistors only at +5 and −8 mV in series.
