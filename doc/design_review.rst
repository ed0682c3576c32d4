Design review
=============

The plan of the modulator was reviewed twice before circuit work, by reading the plan and the specification and working each case by hand. Nothing was simulated in either review. The first review led to revision 2 of the plan, which the circuits follow. The second review found four more cases. Each finding below names the fix in the design and the bench or script that covers it. A run that is not built yet is marked pending, and the matching row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At +0.5 V the assistant count toggles between 6 and 7, so the total DAC code alternates by 8 counts. The integrator ramps 4 counts inside each clock and the direct path steps by 8 kd, which puts the continuous node-A peak near 0.37 of the unassisted swing, above the 0.3 row.
     - high
     - A real pole at node A (Ra CA near Ts/2), kd solved with the pole in the loop, and the ratio budgeted on the continuous waveform.
     - ``swing`` bench at every corner, continuous and per-clock peaks; ``scripts/loop_coefficients.py`` prints the NTF poles with the pole in place.
   * - R2
     - A model that steps once per clock reports the per-clock swing where the transistors show the continuous peak, so the model misses the agreement row.
     - high
     - The model integrates node A on 16 sub-steps per clock with the DAC update at td and the node-A pole.
     - pending: the model and its unit test are not built yet.
   * - R3
     - A regulated ring supply folds below about Vth + 0.2 V, so after power-down the frequency loop can drive the supply to zero and never start.
     - high
     - Rings run from vdd, and the loop tunes a MOS varactor on every stage (vtune), with one sign over the whole range. vtune is preset in power-down.
     - ``wakeup`` bench from vtune at 0 V and at its preset; ``replica_tuning`` bench prints the lock voltage and its margin at slow_cold and fast_hot.
   * - R4
     - With the summing nodes at 0.6 V the NMOS input pair leaves the tail 0 to 0.1 V at slow and cold, under the 50 mV margin.
     - high
     - Input common mode of 0.75 V.
     - ``ota`` bench prints ``saturation_margin_mv`` at the integrator's own operating point at every corner.
   * - R5
     - Push-pull units move each summing node by twice the unit current, so sizing from the single-ended current doubles every loop coefficient and puts an NTF pole at z = -3.
     - high
     - Coefficients are defined by the node-A response to one unit flip, and the units are sized from that rule.
     - ``unit_flip`` bench prints the node-A step of one DAC1 and one ELD unit; ``function`` bench at typ.
   * - R6
     - About 3,000 PSP transistors make whole-modulator transients slow, and the first plan of records did not fit CI's time.
     - high
     - The CPU time of a 100 ns window is measured first and every whole-modulator window is sized from it. Two swing transients per corner, a 256-clock function record.
     - Measured CPU time in the notes; the duration of the whole ``signoff run``.
   * - R7
     - The ring7 V-to-I gain is Rdeg / (Rdeg + 2/gm), which moves the assistant gain by 7% over temperature and the swing ratio by about 0.08.
     - medium
     - gm Rdeg of at least 20 in the V-to-I.
     - ``assist_gain`` bench prints g for each polarity at every corner.
   * - R8
     - Small OTA input devices and DAC sources give about 70 uVrms of flicker noise in band, which the model would miss.
     - medium
     - OTA input devices of at least 60 um2, thermal and flicker printed apart.
     - ``noise`` bench prints the thermal row and the flicker part apart.
   * - R9
     - A decimator that counts words from pd release weights word 3 with unsettled codes, and floating outputs in power-down give unknowns and supply current.
     - medium
     - Decimator held clear in power-down and for 160 clocks after release, and the sampler bits held low in power-down.
     - ``powerdown`` bench for the held bits; the decimator part is pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - After power-down the DACs drive the integrator to saturation within two clocks. A V-to-I that steers fully only near 1 V lets ring31 run above fs/2, where the XOR count folds below mid-scale, so the loop latches.
     - high
     - The vtoi takes its output as the remainder of a fixed current. The ring31 clamp is not built, and ring31 passes fs/2 at large node-A inputs (34.8 counts at +0.5 V in the vtoi_lag run).
     - ``vco_tuning`` bench prints the count at node-A voltages well beyond the linear range. The closed-loop wake-up at 0 and +-0.5 V is not built yet (pending ``wake_loop``).
   * - S2
     - A bit that stays high for two clocks makes both flip-flops toggle, and the XOR can glitch. Only codes above mid-scale do this, so the charge error is half-wave rectified and gives a second harmonic near -63 dB.
     - high
     - The ``glitch`` bench measures the charge of the real sampler and DAC unit for each bit pair. The sampler now decides each phase once and drives separate complementary gate pairs for the PMOS and the NMOS switches of its units, each pair making before it breaks, and the unit has no inverter of its own. The estimate is -91.9, -88.0 and -90.1 dBc at typ, slow_cold and fast_hot. The model must still apply the four pair errors.
     - ``glitch`` bench, project row ``dac_pair_hd2``; the model part is pending.
   * - S3
     - With the clock stopped, a pulse on pd is never sampled by logic that clears on a clock edge, so data_valid stays high through power-down and wake-up.
     - medium
     - pd clears the decimator and data_valid asynchronously, and its release is synchronized to the clock.
     - pending: the decimator is not built yet.
   * - S4
     - An NMOS common-source second stage sets the first-stage output at Vgs2 above vss, which leaves the telescopic stack about 50 mV at fast and hot.
     - high
     - The case holds. A plain PMOS common-source stage was also tried and fails at one corner or the other, because its Vsg moves more than the stack allows. The ota uses an NMOS follower into a PMOS common-source stage, which places the first-stage output where the stack needs it at both corners.
     - ``ota`` bench ``saturation_margin_mv``: 66 mV at slow_cold and 56 mV at fast_hot.

Review of the first landed circuits
-----------------------------------

The first landed circuits were reviewed by reading every netlist and by simulating them. The rows below are the findings that the circuits and benches answer so far. Every other finding of that review (count range and clamps, wake-up from short power-down pulses, the frequency-lock margin, the attenuator gain, the OTA flicker and bias, the V-to-I amplifier margins, the loops operating point) stays open and is listed in ``signoff/pending`` under ``review_repairs``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The function record read 47.3 dB against 50, and node A rang with a pole near radius 0.93, because the loop lagged about 1.5 clocks more than planned.
     - high
     - The V-to-I lag near count 3.5 fell from 1.2 to 1.8 Ts to about 0.1 Ts, the node-A capacitor was removed (pole about 0.24 Ts from the DAC drains), and kd was raised to about 1.0 at the ring's gain, as the loop model solves.
     - ``scripts/loop_coefficients.py`` fitted to ``unit_flip``, which prints the node-A response over four clocks in the model's quantity; ``function`` at typ (row ``function_typical``), which also prints the regression of d1 on earlier d2, is pending because every whole-modulator run stops with timestep too small.
   * - L2
     - The NTF poles were taken from a polynomial whose leading coefficient was 2, so the printed radii were too small.
     - high
     - The poles come from the loop's own state equations over one clock.
     - ``tests/test_loop_coefficients.py`` places the poles of a loop without direct path at radius 0.707, where the old polynomial gave 0.5.
   * - L5
     - With pd tied straight to its source the power and swing runs stopped at 5 ns.
     - high
     - Every whole-modulator pin, pd included, is driven through a source resistance, with pin loads (``benches/pins.inc``).
     - ``power`` and ``swing`` at typ now pass 5 ns, but stop later with timestep too small (design note on the whole-modulator solver settings), so both rows are pending.
   * - L6, L16
     - The DAC unit made its own complement, so one switch pair overlapped and the other broke on every edge, and one gate crossing cannot serve both pairs at slow_cold.
     - high
     - Separate gate pairs from the sampler, as in S2.
     - ``glitch`` at every corner (row ``dac_pair_hd2``).
   * - L9
     - The function measurement accepted a record cut short and fell back to 1.2 V when the supply was not given.
     - medium
     - The deck writes its record lengths for the measurement, which fails on a short record, a missing file or a missing environment variable.
     - ``tests/test_function.py``
   * - L13
     - 34 CPU minutes per simulated microsecond.
     - medium
     - Whole-modulator decks use gear, trtol=20, KLU and a largest step of Ts/16. reltol=2e-3 is not used, because no whole-modulator run completes at either tolerance: every one stops with timestep too small on a NaN Newton iterate (design note on the whole-modulator solver settings).
     - The CPU time is recorded in the design note on simulation speed (about 60 CPU minutes per simulated microsecond at reltol=2e-3, 86 for a function run at reltol=2e-3 with cshunt); the rows that need a whole-modulator record are pending.
   * - L17
     - The V-to-I lag grows at low count, where the unassisted run sits.
     - high
     - Each pass device carries a fixed bleed that the output lines give back, and the output lines are diode banks driven in parallel.
     - ``vtoi_lag`` prints the lag at counts 3.5, 15.5 and 27.5.
   * - L24
     - The clock-to-DAC budget of 0.1 Ts.
     - medium
     - td, from the sampling clock at the sampler to the DAC current, is 0.43 ns at typ (0.07 Ts) before and after the gate-pair change. The 1.1 ns of the review is not what this definition gives for either design.
     - ``glitch`` prints ``td_ns`` at every corner.
   * - W1
     - In power-down every ring phase drifted to one level, and ring31 at slow_cold woke with three edges.
     - high
     - Power-down holds even phases low and odd phases high, leaving one edge.
     - ``wakeup``, three edge rows at every corner.
   * - W2
     - At 1.08 V and 125 C the NMOS cascodes leave saturation at every process (-149 mV).
     - high
     - Open after three attempts: the five vdss add up to about 1.0 V there.
     - ``ota`` row ``telescopic_headroom_crossings``, pending.
