# OTA speed

The unit_flip testbench, fitted by the loop model (design note "Sub-clock loop model"), puts the integrator-path lag of the present ota at about 0.35 Ts at typ. The plan budgets 0.07 Ts. The loop model gives little SINAD for a faster ota once the V-to-I is fast, but no node-A pole meets the swing row's 0.26 ratio while the lag stays near 0.35 Ts, so a faster ota is the next loop change.

## Attempt 1

A faster cut ran its 60 um2 input pair (24/2.5) in moderate inversion at about 55 uA per side, drove 1 mA per side in the second stage with 0.35 pF of Miller capacitance and about 1 kOhm in series, and steered the common-mode trim into the tail so that its flicker is common mode. Its testbenches took their bias from the bias block's own instance. These figures came from `signoff sim` runs of the ota and noise testbenches on that cut (schematic).

| Corner | Loop unity gain (MHz) | Phase margin (deg) | Common-mode margin (deg) | DC gain (dB) | Saturation margin (mV) | OTA power (mW) |
|---|---|---|---|---|---|---|
| typ | 177.1 | 59.2 | 15.5 | 68.7 | 54.5 | 3.10 |
| fast_hot | 151.4 | 56.1 | about 16 | 65.5 | 51.1 | 3.96 |
| slow_cold | no value | no value | no value | no value | no value | no value |

The cut was not taken into the modulator, for three reasons.

- The common-mode loop had only about 15 degrees of margin, with 12.8 dB of peaking. Steering the trim into the tail made that loop slow and weak.
- The start-up from `uic` at typ left the output common mode 349 mV off at 190 ns, and a positive overload did not recover.
- At slow_cold the bias block's operating point failed in the ota testbench, so no figure came out there. The ota and noise testbenches therefore still take an ideal 10 uA, because the rows that they gate are met at every corner today.

The in-band flicker of the ota alone fell to 14.5 uVrms at typ and 17.7 uVrms at fast_hot, which shows that the long loads (240/1.6) and the trim in the tail meet the 20 uVrms budget. The next cut should keep those and give the common-mode loop its own fast path.
