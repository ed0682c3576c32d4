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
     - The vtoi takes its output as the remainder of a fixed current, so ring31 stays between about one count and 28 counts at any node-A voltage, below fs/2. A closed-loop run with a saturated integrator held 26 to 28 counts, with no fold.
     - ``vco_tuning`` bench prints the count at node-A voltages well beyond the linear range. The closed-loop wake-up at 0 and +-0.5 V is not built yet (pending ``wake_loop``).
   * - S2
     - A bit that stays high for two clocks makes both flip-flops toggle, and the XOR can glitch. Only codes above mid-scale do this, so the charge error is half-wave rectified and gives a second harmonic near -63 dB.
     - high
     - The ``glitch`` bench measures the charge of the real sampler and DAC unit for each bit pair. The held-1 dip is negligible, but the DAC current fell 27 to 46 ps later than it rose, which gave -50 dBc. The sampler was redrawn with equal rise and fall delays (-55 dBc at slow_cold, -70 dBc at typ). The unit itself still adds 13 to 19 ps, so the case stays open, and the model must apply the four pair errors.
     - ``glitch`` bench, project row ``dac_pair_hd2`` (pending); the model part is pending.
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
