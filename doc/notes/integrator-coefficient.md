# Integrator coefficient

The node-A response rule asks that one DAC1 unit flipped for one clock moves node A by 25 mV through the integrator path. With ideal parts this gives Cint = 4.17 pF per side.

## What failed

With Cint at 4.17 pF the unit_flip testbench measured 22.0 mV at typ (20.2 mV at slow_cold, 23.7 mV at fast_hot), about 12% low. The DAC unit itself delivered its charge within 0.2% into ideal sources. The loss is in the integrator: the summing nodes swing by up to 10 mV differentially while the ota responds, and the charge that flows into Rin during that time, 7.4 fC per side against 52 fC from the unit, never reaches Cint.

## Fix

Cint was cut to 3.63 pF (cap_cmim 49.1 um square) so that the rule holds at typ.

| Corner | dac1_step_mv | int_step_mv (end of clock) | dac1_end_mv (node A, end of clock) | eld_step_mv |
|---|---|---|---|---|
| typ | 24.9 | 17.2 | 5.3 | 14.6 |
| slow_cold | 22.9 | 16.1 | 4.9 | 14.4 |
| fast_hot | 26.7 | 16.7 | 5.0 | 14.6 |

`dac1_step_mv` is the node-A change once the node-A pole has settled (30 ns after the flip), which is the one-count ramp per clock that the model uses. `dac1_end_mv` is node A at the end of the flip clock, delayed by the ota and by Ra CA. `eld_step_mv` is node A at the end of an ELD flip clock with the ELD lines at 1 uA. The spread over corners follows Rin Cint (rppd and cmim both move by 10% at the corners) and the ota speed.

The leak depends on the ota bandwidth, so Cint must be set again whenever the ota changes.
