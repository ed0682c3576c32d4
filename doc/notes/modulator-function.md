# Function record at typical

The row function_typical asks for at least 50 dB SINAD at typ after sinc3 decimation by 8. The record in CI is 128 clocks after a 48-clock warm-up, which gives 16 decimated samples.

## Attempt 1

`signoff sim signoff/adc.toml function --corner typ` with the pinned operating-point start (design note "Whole-modulator start"), the DAC line masters eight and sixteen units wide, and the V-to-I with equal 17.5 uA sinks and a 14.8 kOhm degeneration, printed these figures. The run took about 48 CPU minutes on a loaded machine.

| Figure | Value |
|---|---|
| sinad_db | 47.27 |
| record_mean_code | 31.6 |
| record_min_code, record_max_code | 16, 43 |

That is 2.7 dB short. A scratch run of the same deck, 81 clocks with node voltages saved, shows the loop regulating from about 110 ns with node A within 0.1 V and vtune locked near 0.41 V. The code still jumps by 4 to 9 from one clock to the next. Those jumps follow the assistant code: when d2 steps by two, d1 does not move the other way in the next clock, so the assistant's quantization error reaches Y with little shaping. DAC2 into node A is meant to cancel it, and the next step is to measure its weight against the main ring's gain (about 39 counts/V at typ) and against the node-A and V-to-I delays.

Two changes made for the tuning row also move the assistant. The degeneration of the shared V-to-I cell went from 21.7 to 14.8 kOhm, which raises ring7's counts per volt by about 1.22 while the attenuator stayed as it was, so the assistant code now overshoots the input. The frequency-locked loop also settles at a replica count of 3.58 to 3.8 instead of 3.5. The assist_gain run, which would show both, was not repeated after the change.

In that scratch run the per-clock error of Y against the input is about 3 codes rms. For one-code quantization shaped by (1 - z^-1)^2 the textbook figure is about 0.7 codes rms, so the excess points at the loop, not at the record. No ideal-loop run was made to confirm the figure the record could reach.

## Attempt 2

The loop was rebuilt for speed, as the sub-clock loop model asked (design note "Sub-clock loop model"):

| Change | Before | After |
|---|---|---|
| V-to-I lag near count 3.5 (vtoi_lag, typ) | 1.8 Ts | 0.10 Ts, before its Miller capacitors were added |
| Node-A pole | 0.76 Ts, 0.6 pF capacitor | 0.24 Ts, DAC drains only (fitted to unit_flip) |
| ELD unit, kd | 0.94 uA, 0.77 | 1.09 uA, 1.06 |
| DAC gates | one inverter in each unit | separate gate pairs from the sampler |

unit_flip at typ then printed 9.91, 24.96, 25.14 and 25.13 mV for a DAC1 flip and 22.15, 0.46, -0.02 and -0.02 mV for an ELD flip, which the loop model fits with a largest NTF pole radius of 0.65. The model predicts 58.9 dB for the function testbench's sine phase and a median of 61.2 dB over 24 phases. It read 52.6 dB for the first loop, where the transistors gave 47.3 dB.

No function figure came out of the transistors. Five runs of `signoff sim signoff/adc.toml function --corner typ` stopped with timestep too small, the last at 181 ns, before the warm-up ends (design note "Whole-modulator solver settings"). The row stays pending until a whole-modulator run completes.
