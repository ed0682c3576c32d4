# Wake-up testbench run time

The wake-up testbench runs two transients per corner, one with vtune held at 0 V until release and one from the power-down preset. Each holds the bias block with its frequency-locked loop, the integrator with the adder, both V-to-I converters with their rings, and a 59-unit DAC load on each gate-line pair.

## What failed

The first version did not finish within the 30-minute time-out at typ. A shortened copy of it (100 ns of power-down and 150 ns after release) took 514 CPU seconds, so its two 1 us windows needed well over an hour.

## Cause

The 38 quantizer samplers, whose clock was held low, held 1,102 of the 1,800 PSP transistors. The same 250 ns window without them took 174 CPU seconds, so they cost two thirds of the run. Device evaluation takes about 90% of the time, at about 14 us per transistor and Newton iteration.

The step count is set by the clock. At reltol=1e-3, 68 of the 91 time points of each clock period fall within 1 ns after its two edges, where the clock buffer, the replica samplers and the charge pump switch. The rings themselves need only about 5 points per ns.

## Changes

| Change | Effect at typ |
|---|---|
| Each ring phase carries 2.1 fF in place of a held sampler | run time down to a third. No full testbench run with the held samplers was completed to compare the settle figures. The ring frequency with the capacitors was within 0.5% of the one with samplers at typ, 0.8% lower at slow_cold and 1.3% higher at fast_hot (vtune 0.4 V) |
| reltol=1e-3 in place of 1e-4 | 1,085 against 2,278 CPU seconds for one start from 0 V over a 1.35 us window. The settle figures of bias, common mode and DAC currents moved by under 0.004 us, the mean ring frequencies by under 0.1%, and the spread of the ring31 period stayed at 0.14% |
| KLU in place of the Sparse solver | factor and solve took 9% of the run, so at most that is saved. It was not timed on its own |
| Window of 1.1 us after release, 50 ns of power-down before it with a 1 ns maximum step | the longest settle that can be shown is 1.0 us, the limit of the specification |

The ring7 settle moved from 0.92 us to 0.70 us with the reltol change, because its last exit from the band is set by a period ripple of about 1% (see the note on wake-up settling), not by the accuracy of the run.

## Options that were tried and dropped

| Option | Result |
|---|---|
| trtol=20 with reltol=1e-3, as in the whole-modulator decks | 710 CPU seconds, but the ring31 period spread rose from 0.13% to 0.55% and its mean moved by 1%, so the ring31 settle read 1.11 us against 0.60 us |
| chgtol=1e-13 | 32% faster over 450 ns, but the ring31 frequency was up to 4% off during lock |
| clock from a smooth source without breakpoints | the run stopped with "timestep too small" at vref 37 ns after release |

## Result

| Corner | CPU seconds, both starts | Wall seconds |
|---|---|---|
| typ | 1,713 | 1,891 |
| slow_cold | 1,606 | 1,780 |
| fast_hot | not complete, ended from outside at 1,279 during the second start | |

The testbench is still more than twice the 12 CPU minutes per corner that the regression run allows it, and on a loaded machine its wall time passes the default 30-minute bench time-out. A run of the whole configuration on a fully loaded machine stopped all three corners at that time-out with no figure. If you run it in the regression, the wakeup entry needs a `minutes` key of about 45 until a faster testbench is found. The next candidates are a clock without breakpoints, started with a short maximum step so that the release does not fail, and a check of reltol=2e-3 against these figures. Neither was run.

## One start

The testbench now runs one start, from the power-down operating point, with no .ic on any ring: the rings hold one edge in power-down and vtune sits at the bias block's preset. The start that held vtune at 0 V until release used an ideal switch and stood for no state that power-down leaves, so it was dropped. The record runs on to 1.21 us after release for the ring edge count; the settle judgement still ends at 1.15 us. At typ the one start took about 21 minutes of wall time with seven other runs on the machine.
