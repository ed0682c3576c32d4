# Sub-clock loop model

scripts/loop_coefficients.py is a sub-clock simulation of the main loop. You give it the lags measured on transistors, and it solves kd, sizes the units and Cint from the node-A response rule, and prints the NTF pole radii, the unit-flip responses, the median SINAD of the function record and the node-A swing ratio. `make loop` runs it with the lag budgets of the plan.

## Model

Time is in clocks and node A is in main counts per clock, so one DAC1 unit flipped for one clock moves node A by k_int = 1 count (25 mV at Kc = 40 counts/V).

| State | Equation |
|---|---|
| integrator | du/dt = k_int (x - c) |
| OTA lag | dv/dt = (u - v) / tau_o |
| node A | da/dt = (v - k_d c - a) / tau_a |
| V-to-I lag | dr/dt = (a - r) / tau_v |
| main ring | rate = 15.5 + r, with its tuning curvature, clamped at 0.5 and 30 counts |
| assistant ring | rate = 3.5 + g x / 4 behind its own tau_v, clamped at 6.75 counts |

x is the input in main counts (12 counts at +0.5 V), and c = (d1 - 15.5) + 4 (d2 - 3.5) is the code on the DACs, which changes at delay after each clock edge. Each clock is cut into 16 steps and the delay, and each step is solved exactly with a matrix exponential. The codes are the floors of each ring's phase at the clock edges, and Y = d1 + 4 d2 of the clock before. The function record runs the same sine, warm-up and record as the function testbench, and its SINAD comes from the same measurement code.

The NTF poles come from the same equations linearised over one clock, so the largest radius is exact for the linear loop. A loop with no direct path and no lag gives 1 - 0.5/z + 0.5/z^2 and radius 0.707, which the tests check. The first version of the script built its characteristic polynomial with a leading 2, so its radii were too small (for this loop, 0.5).

## What the model says

These figures were printed by the script (24 sine phases, kd solved for the smallest pole radius, g = 1, no curvature). The median of a 16-sample record moves by about 1.5 dB from one set of phases to another, so a difference under 2 dB is not a finding.

| td, tau_v, tau_o (Ts) | Node-A pole (Ts) | kd | Largest radius | Median SINAD at 0.8 / 1.0 / 1.2 of k_int | Swing ratio, positive / negative |
|---|---|---|---|---|---|
| 0.18, 0.7, 0.14 (as first built) | 0.76 | 1.13 | 0.96 | 50.5 / 50.3 / 42.4 dB (8 phases) | 0.32, worse polarity |
| 0.18, 0.15, 0.14 | 0.4 | 0.80 | 0.83 | 56.0 / 55.5 / 49.6 dB | 0.20 / 0.20 |
| 0.18, 0.15, 0.14 | 0.8 | 1.00 | 0.87 | 55.7 / 53.6 / 49.6 dB | 0.14 / 0.14 |
| 0.1, 0.15, 0.07 | 0.4 | 0.73 | 0.80 | 58.4 / 56.7 / 52.3 dB | 0.16 / 0.16 |
| 0.1, 0.15, 0.07 | 0.8 | 0.94 | 0.84 | 56.1 / 54.8 / 50.5 dB | 0.12 / 0.11 |

The lag from node A to the ring current matters most. Cutting it from 0.7 to 0.15 Ts gains about 4 dB at the nominal coefficient and takes the loop away from instability at 1.2 of it. A shorter node-A pole helps the function record a little.

The swing ratios here are taken 16 clocks after each step, over 64 clocks. They are well under the ratios that the swing testbench reads, because that testbench takes its peak 6 clocks after each step, while the loop still rings. The swing measurement must judge the settling from the codes before the two can be compared.

## The loop as built

You can fit the model to the unit_flip testbench with `--flips`, which takes its eight figures in mV and the ring's gain with `--kc`. The ELD response sets kd and the node-A pole, and the DAC1 response then sets k_int and the OTA lag. The unit_flip testbench drives one DAC1 and one ELD unit from real samplers on the buffered clock, with the bias block's own lines, so its time origin is the sampling clock edge and td is part of the response.

With the V-to-I of the design note "V-to-I lag", no node-A capacitor and the ELD unit at 1.09 uA, unit_flip at typ printed 9.91, 24.96, 25.14 and 25.13 mV for DAC1 and 22.15, 0.46, -0.02 and -0.02 mV for ELD. With Kc = 46.9 counts/V (vtoi_lag at typ), td = 0.07 Ts (glitch at typ) and a V-to-I lag of 0.1 Ts, the script fits these figures.

| Quantity | Fitted | Note |
|---|---|---|
| k_int | 1.20 | 25 mV a flip at 46.9 counts/V |
| OTA lag | 0.35 Ts | the first-order lag reaches the DAC1 response's second clock 1 mV low |
| kd | 1.06 | the script's own solution for this loop is 1.07 |
| node-A pole | 0.24 Ts | DAC drains and wire only |
| largest NTF pole radius | 0.62 / 0.65 / 0.74 at 0.8 / 1.0 / 1.2 of k_int | |
| median SINAD | 61.4 / 61.2 / 57.5 dB at 0.8 / 1.0 / 1.2 (24 phases) | 58.9 dB at the phase of the function testbench |
| swing ratio, 16 clocks after each step | 0.27 at g = 1, 0.42 at g = 0.97, 0.45 at g = 1.03 | over the 0.26 target |

Without the node-A capacitor the function record gains about 4 dB in the model, but the swing ratio misses its target once the assistant gain is off by 3%. The same loop with the first V-to-I (lag about 0.62 Ts at count 15.5) and the first node-A capacitor gave 52.6 dB in the model, where the transistors read 47.3 dB. The node-A pole and the assistant gain are therefore the two levers left for the swing row, and the next loop change is to hold g within 3% (attenuator) and then to choose the node-A pole again with the measured swing.

## Node-A pole with the fitted loop

With the fitted k_int, OTA lag and td above, and kd solved again for each pole, the script (`--scan 0.24 0.8 1.3`, 12 sine phases) printed these figures. The swing ratio is the worst over g from 0.97 to 1.03 and both polarities.

| Node-A pole (Ts) | kd | Median SINAD at 0.8 / 1.0 / 1.2 of k_int | Swing ratio at 0.95 / 1.0 / 1.05 / 1.2 of k_int |
|---|---|---|---|
| 0.24 | 1.07 | 59.6 / 60.6 / 59.6 dB | 0.43 / 0.45 / 0.45 / 0.53 |
| 0.8 | 1.36 | 56.3 / 54.5 / 52.0 dB | 0.42 / 0.45 / 0.49 / 0.51 |
| 1.3 | 1.50 | 54.9 / 53.5 / 50.7 dB | 0.33 / 0.36 / 0.41 / 0.60 |

No pole meets the 0.26 ratio while the integrator path lags by 0.35 Ts. A slower node A lowers the ratio only near the nominal coefficient, and it costs up to 9 dB of the function record. The solved kd rises to 1.5, not the 0.7 of the plan's table, because that table assumed an OTA lag of 0.07 Ts. The next loop change is therefore the OTA's loaded bandwidth (design note "OTA speed"), and only then the node-A pole, which stays at the DAC drains until then.
