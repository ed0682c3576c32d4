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
     - The vtoi tail limits the signal current, so ring31 stays below fs/2 at any node-A voltage.
     - ``vco_tuning`` bench prints the count at node-A voltages well beyond the linear range.
   * - S2
     - A bit that stays high for two clocks makes both flip-flops toggle, and the XOR can glitch. Only codes above mid-scale do this, so the charge error is half-wave rectified and gives a second harmonic near -63 dB.
     - high
     - Measure the charge error of the real sampler and DAC unit for each bit pair and apply it in the model.
     - pending: the model is not built yet.
   * - S3
     - With the clock stopped, a pulse on pd is never sampled by logic that clears on a clock edge, so data_valid stays high through power-down and wake-up.
     - medium
     - pd clears the decimator and data_valid asynchronously, and its release is synchronized to the clock.
     - pending: the decimator is not built yet.
   * - S4
     - An NMOS common-source second stage sets the first-stage output at Vgs2 above vss, which leaves the telescopic stack about 50 mV at fast and hot.
     - high
     - A PMOS common-source second stage with an NMOS load.
     - ``ota`` bench ``saturation_margin_mv`` at slow_cold and fast_hot.
