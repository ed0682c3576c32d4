# VCO stage varactor

Each vco_stage loads its output with an sg13_lv_nmos whose gate is the stage output and whose source and drain are vtune, with the bulk on vss. This is an inversion-mode capacitor: the channel forms while the output is above vtune plus a threshold, so raising vtune removes capacitance over more of the swing and the ring frequency rises monotonically with vtune. Above about 0.9 V at typical the capacitor never inverts and the frequency is flat, which keeps the sign of the frequency-locked loop but gives it no gain there.

## Failure with source, drain and bulk tied

The first stage tied source, drain and bulk of the varactor together, as the plan describes. A ring7 with 5 uA starving current at typical, vtune swept from 0 to 1.2 V, gave these results.

| Varactor | Frequency against vtune |
|---|---|
| PMOS, gate on the output | falls from 90 MHz to a minimum of 68.7 MHz at 0.8 V, then rises to 71.3 MHz at 1.2 V |
| PMOS, gate on vtune | rises to a peak of 39.9 MHz at 0.8 V, then falls to 31.6 MHz at 1.2 V |
| NMOS, gate on the output | rises to a peak of 42.5 MHz at 0.9 V, then falls to 36.1 MHz at 1.2 V |
| NMOS, bulk on vss | rises from 21.0 MHz to 51.1 MHz, flat above 0.9 V |
| PMOS, bulk on vdd | falls from 48.3 MHz to 22.1 MHz, flat below 0.4 V |

With the terminals tied, both accumulation and inversion give a high capacitance, so the capacitance averaged over the rail-to-rail output swing is U-shaped in vtune and the frequency folds. A loop locked on the wrong side of the fold runs away. The NMOS with its bulk on vss was chosen because its bulk is the substrate, so it needs no well of its own.
