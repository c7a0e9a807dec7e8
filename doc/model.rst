Real-number model
=================

model/kiezo_model.sv is a real-number SystemVerilog model of kiezo's analog part. It is driven by the sequencer's own RTL (rtl/kiezo_sequencer.sv) and runs in Icarus with ``-g2012``. It serves two purposes: it checks the trip point of the extracted transistors against a model whose every term is known, and it runs over many refreshes with noise, which the transistor benches cannot do in CI.

Equations
---------

While S1 samples, A1 drives the hold capacitors and the offset loop settles, with time constant τ_loop, to

    V_hold = A1 · (V_in + V_os1) / (1 + A1 · g)

where g = gm2/gm1 is the share of the hold difference that A2 injects into A1's folded nodes, and V_in is zero because S2 puts both inputs on REF. When S1 opens, the hold difference takes the injection step ΔV_inj and then drifts at the droop rate. During comparison A1 is a single pole with DC gain A1 and time constant τ1, clipped at its output limits:

    τ1 · dV_out/dt = A1 · (V_in + V_os1 − g · V_hold) − V_out

The comparator sees V_out through S3, holds its input while S3 is open, decides with the rising and falling thresholds of its hysteresis, and passes its decision to COMP after its delay. TRIP is COMP and READY. Each integration step is the exact step response of one pole, so the model is stable at any step.

Parameters
----------

The model bench (``signoff sim signoff/kiezo.toml model``, bench ``model``, script model/model_bench.py) takes every parameter from short block runs at the corner it is given, on the extracted core.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
     - reading
   * - A1, τ1
     - model/compare_phase.sp: A1 with its comparison load, AC
     - gain at 10 Hz, and τ1 = A1 / (2π f_unity)
   * - output limits
     - model/sample_phase.sp, SNS 25 mV below and above REF
     - OUTP − OUTN at each rail
   * - g = gm2/gm1, V_os1, τ_loop
     - model/sample_phase.sp, samples with no series offset and with 5 mV at INP
     - g from the stored step, V_os1 from the first sample, τ_loop from the second
   * - ΔV_inj, droop rate
     - model/sample_phase.sp, 58 µs hold after the 5 mV sample, SNS 25 mV below REF
     - hold step 2 µs after S1 opens, then its slope
   * - thresholds, delay
     - benches/comparator.sp
     - rising and falling thresholds on a slow triangle, delay of a 25 mV step
   * - sampled noise
     - model/sample_noise.sp, .noise of the hold difference with S1 closed
     - g times the hold difference's noise from 2.5 kHz to 1 GHz
   * - comparison noise
     - model/compare_phase.sp, .noise of A1's output
     - A1's output noise from 2.5 kHz to 1 GHz, divided by A1

Noise below about 2.5 kHz, a period of 64 µs, is left out because the auto-zero stores it and takes it off again. ngspice has no periodic noise analysis and its devices are silent in transient, so both noise terms are estimates from .noise of the core in the sampling and the comparison phase. Each refresh draws the sampled noise once, as S1 opens, and the comparison noise runs through A1's own pole. The draws come from a fixed seed.

Trip against the transistors
----------------------------

The same bench runs the trip deck (benches/trip.sp) with a 5 mV source in series with A1's positive input, and runs the model on the same two ramps with the same 5 mV added to V_os1 and with no noise. Both trip points are read by the same zero-slope extrapolation. model.trip_match_uv is the difference of the two trip errors, which the specification holds within 50 µV at every corner.

Many refreshes
--------------

The model then runs 1,000 refreshes of 64 µs with noise. In each period SNS starts 2 mV below the model's own noiseless falling threshold and ramps up at 200 µV/µs, so that it crosses the rising threshold 51 µs after BLANK rises and the comparator decides in the last quarter of the refresh. The first rising decision of a crossing is the one that counts. It is read as the input that holds A1's noiseless output where it stands, V_out/A1 minus the residual, which is the static trip point for a single pole and the model's counterpart of the trip deck's zero-slope reading. model.refresh_trip_uv is the largest magnitude over the refreshes, and the bench also prints their mean and spread, and the extra TRIP edges per crossing. The histogram of these errors is in the datasheet.

If any decision falls outside the last quarter of its refresh, the run fails.

A second run of 200 refreshes counts TRIP edges on slow crossings, where A1's noise can toggle the comparator. SNS starts 2 mV below the falling threshold, steps to 100 µV below the rising one 10 µs into the period, and ramps at 10 µV/µs from 15 µs on. Its decisions may fall anywhere in the period, and only its edge counts are printed (model.slow_extra_edges_per_crossing and model.slow_extra_edges_most).

Results
-------

The model bench of the CI run of commit d4d2253 (``signoff run signoff/kiezo.toml``, bench ``model``, parameters from the extracted core) gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - A1 (dB), its pole (Hz)
     - 79.4, 3,905
     - 83.0, 1,869
     - 62.0, 40,850
   * - gm2/gm1
     - 0.1180
     - 0.1305
     - 0.1057
   * - injection at the input (µV)
     - −15.1
     - −12.4
     - −19.0
   * - droop over 64 µs at the input (µV)
     - −0.7
     - −0.7
     - −10.8
   * - comparator thresholds (mV), delay (ns)
     - +11.13/−11.16, 104
     - +10.90/−10.91, 102
     - +7.35/−7.28, 110
   * - stored noise, comparison noise (µV rms)
     - 43.8, 7.5
     - 43.0, 4.4
     - 49.3, 18.9
   * - transistor trip error, 5 mV at INP (µV)
     - −9.4
     - −5.0
     - −19.9
   * - model trip error, 5 mV at INP (µV)
     - −18.6
     - −14.7
     - −58.5
   * - model.trip_match_uv (at most 50)
     - 9.2
     - 9.7
     - 38.6
   * - mean and spread over 1,000 refreshes (µV)
     - −16.8, 43.9
     - −13.2, 42.8
     - −52.9, 52.7
   * - model.refresh_trip_uv (stretch: at most 250)
     - 154.1
     - 148.3
     - 223.0
   * - extra TRIP edges per crossing
     - 0
     - 0
     - 0
   * - extra TRIP edges per slow crossing, most in one
     - 0, 0
     - 0, 0
     - 0.21, 4

The 5 mV series offset stays in the many-refresh runs, so each mean carries the loop's residual of that offset, 5 mV/(1 + A1·gm2/gm1). With the noise spread on top, the largest error at fast is 223.0 µV, within the stretch goal. The project's own row model_refresh_bound holds the same figure to the specification's 0.5 mV, and a planted fault in the bias (the VCMO diode ten times too wide) moves it to 402 µV at tt, 175 µV at slow and 2.22 mV at fast in the same CI run, so the fault is caught at fast.

Limits of the model
-------------------

The model leaves out the charge that the comparator's input capacitors share with A1's output when S3 closes. In the transistors that charge pulls A1's output towards the comparator's last decision, and the model misses it. With SNS held 300 µV below the threshold and 5 mV at INP, the model at tt gives a TRIP pulse of about 1 µs after each reconnection, from the stored offset that A1's output still carries when S3 closes, while the extracted transistors give no TRIP edge over two refreshes (a single run of the trip deck with SNS held at 24.7 mV and the same 5 mV series source, at tt). Read the model's TRIP in the first microsecond after reconnection with that in mind. The many-refresh stimulus starts 2 mV below the threshold, where the two agree.

The model's A1 is a single pole. The trip deck's zero-slope reading is exact for a single pole, and the static trip check (Static trip check) found the transistors' reading within 5 µV of a static search at tt and slow, so the single pole is enough for the trip point. It is not a model of A1's large-signal recovery.
