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

## Attempt 2

The second cut keeps the common-mode path of the committed ota, which injects the trim current into `x1` through a one-stage amplifier with no large gate on `vcmfb`, and keeps its replicas, start-up path and `o1` clamp. It speeds up both stages instead. Its integrator path lags by 0.17 Ts at typ, against 0.35 Ts for the present ota and 0.07 Ts in the plan. The cut was not taken into the modulator, because no slow_cold figure came out of it and its flicker misses the 20 uVrms budget.

| Change | Devices | Reason |
|---|---|---|
| Input pair 24/2.5 (60 um2) in moderate inversion, 14 tail units | M1P, M1N, MT | more gm1 per current than 14/4.3, 63 uA per side at typ |
| Loads of five units, cascodes 120 um wide | MPLP, MPLN, MNC, MPC, MBP | current for the wider pair, vdsat near the weak-inversion floor |
| Second stage at 1 mA per side | M6 64/0.3, M7 100 units | gm6 for the output pole |
| Miller 0.37 pF with about 1 kOhm | CCP, CCN, RZP, RZN | 55 degrees at fast_hot |
| Sense bypass 4 x 4 um | CSP, CSN | the bypass loads each output differentially, so 0.15 pF cost about 2 degrees |
| CM pair at two units into diodes 2/0.5 | MCT, MCD1, MCD2 | the `vcmfb` pole doubles at the same loop gain, about 5 degrees more CM margin |
| Cint 3.75 pF | integrator XCIP, XCIN | the faster ota leaks less of each DAC charge into Rin |

These figures came from `signoff sim` runs of the ota, noise, ota_startup and unit_flip testbenches on that cut (schematic). Its ota and noise testbenches took `ib_ota`, `vcmref`, `vbp1` and `vbn1` from the bias block's own instance, with vref and pd through 1 kOhm and the clock through the clock buffer. OTA power counts the ota's supply pin and its `ib_ota` current.

| Figure | typ | fast_hot | slow_cold |
|---|---|---|---|
| Loop unity gain (MHz) | 180.8 | 154.8 | no value |
| Phase margin (deg) | 62.4 | 58.2 | no value |
| DC gain (dB) | 67.7 | 65.2 | no value |
| Saturation margin (mV) | 56.3 | 55.1 | no value |
| CM loop margin (deg) / unity gain (MHz) / peaking (dB) | 52.7 / 36.8 / 1.6 | 50.2 / 36.7 / 2.0 | no value |
| OTA power (mW) | 3.09 | 3.95 | no value |
| Thermal noise in band (uVrms) | 20.6 | 23.2 | no value |
| Flicker in band, all / ota alone (uVrms) | 36.2 / 31.2 | 43.8 / 39.9 | no value |
| `startup_uic_ns` / `startup_release_ns` | 133.6 / 155.5 | none (10.4 / 11.1 mV at 190 ns) | 188.7 / 151.8 |
| `recovery_pos_ns` / `recovery_neg_ns` | 25 / 25 | 25 / 25 | 37.5 / 37.5 |
| unit_flip, DAC1 then ELD (mV) | 13.37 25.50 25.76 25.76, 21.74 0.65 0 -0.03 | 17.26 31.86 32.12 32.11, 23.14 0.45 -0.03 -0.05 | not run |
| Integrator-path lag fitted by the loop model (Ts) | 0.170 | 0.170 | not run |

The lag comes from `python3 -m scripts.loop_coefficients --flips ... --kc 46.9 --td 0.07 --tau-v 0.1 --quick`, with the typ ring gain at both corners. The start-up testbench took ideal bias currents, as the committed one does. At fast_hot the output common mode sits 10.4 mV (from `uic`) and 11.1 mV (from the release) off `vcmref` at 190 ns, just outside the testbench's 10 mV window, so it prints no start-up time there. That is the static offset of the CM loop at fast_hot (-13.8 mV in the ota testbench), not a slow start.

### What failed

**Slow_cold in the ota and noise testbenches.** With the bias block in the testbench, every operating point method fails at slow_cold (gmin stepping, source stepping), and ngspice falls back to a transient operating point with the replica ring running. The bias block alone converges at slow_cold once `option rshunt=1e12` gives the gated nodes of its samplers and pump a path to ground, so both of that cut's testbenches set it. With the integrator, the ota and the DAC units attached it still fails, with the committed ota and with this one, and with the committed ota also when the DAC units are left out. With the committed ota, KLU named the internal noise node of the bias block's `xmoc0`, the cascode that sources `ib_ota`, as singular. A transient operating point bounded to 20 ns (`optran 1 1 1 1n 20n 0`) ends in the bias block's zero-current state, with rtop at 3 mV and no current on `ib_ota`, whether the ota's `vcmref` pin takes the bias block's line or an ideal 0.6 V. No slow_cold figure therefore comes from these two testbenches. With an ideal 10 uA and ideal 0.6 V (scratch copies, not in the tree), slow_cold gave 212.7 MHz, 66.2 degrees, 67.8 dB, 60.0 mV, a CM margin of 55.4 degrees with 1.3 dB of peaking, 2.67 mW, 19.6 uVrms thermal and 33.6 uVrms of flicker with the DAC units (the committed noise testbench, which prints no ota part).

**Saturation margin at fast_hot.** The bias block delivers 11.6 uA on `ib_ota` at fast_hot, where the ideal testbench had 10 uA, and the NMOS cascode fell to 28.7 mV. M6 was widened by 14% to lift `o1`, RX was cut to 6 um to give the cascode part of the input's room, and RP was cut to 21 um to give the PMOS cascode part of the load's room. The margin was then 55.1 mV.

**Recovery at the corners.** With Cint at 3.63 pF one DAC1 flip moved node A by 26.5 mV at typ, and at fast_hot the last two-clock step after a negative overload was 241.7 mV, 1.7 mV outside the testbench's 20% window. With 3.85 pF (25.1 mV at typ) slow_cold printed no recovery; in a run with the 2.2 um trim device below, its two-clock steps were still 25 to 40% short of 200 mV at the end of the window. 3.75 pF recovers within 6 clocks at every corner. The design note "Integrator coefficient" asks for Cint to be set again whenever the ota changes, and the unit_flip row above reads 25.8 mV with it.

**Common-mode loop.** The first sizing with 0.3 pF of Miller capacitance reached 211 MHz at typ but left 47.5 degrees differentially and 36.8 degrees with 4.6 dB of peaking on the CM loop (scratch testbench with an ideal 10 uA). 0.37 pF, the smaller sense bypass and the faster `vcmfb` node give 50 to 55 degrees at every corner, slow_cold with ideal bias. With Cint at 3.85 pF, a trim device of 2.2 um brought the fast_hot error at 190 ns within 6 mV but raised the slow_cold error from `uic` to 21.5 mV, so 2.3 um stays.

**Flicker.** The ota's own flicker is 31.2 uVrms at typ against the 20 uVrms aim. Per side, the loads give 16.5 uVrms, the trim devices 12.7 and the input pair 7.4 (a run with Cint at 3.63 pF, 31.2 uVrms in all). Loads of 300/1, which should cut their part by about half, took the CM margin to 39 degrees with 4.8 dB of peaking; their noise was not run. Each trim device feeds one side alone, so its flicker is differential, and a trim device long enough to be quiet slows `vcmfb`.

### Loop model with the new lag

With td = 0.07 Ts, a node-A pole of 0.26 Ts, a V-to-I lag of 0.1 Ts and an ota lag of 0.17 Ts, the script solves kd = 0.79 at the nominal coefficient and 0.93 for the fitted loop, against 1.05 as built, so the ELD unit current wants setting again. Its node-A pole scan (12 sine phases) still meets no swing ratio of 0.26: the worst ratio over the coefficients is 0.49 at 0.26 Ts, 0.51 at 0.8 Ts and 0.51 at 1.3 Ts. A lag of 0.17 Ts is therefore not enough for the swing row on its own.
