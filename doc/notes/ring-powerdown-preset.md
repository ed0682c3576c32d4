# Ring start from power-down

## What failed

In power-down the V-to-I turns off both starving devices of every ring stage, and nothing else held the ring phases. At the power-down operating point every phase of a ring sat at one level, so the ring had no edge to release. From that symmetric state ring31 at slow_cold settled into three edges after release and kept them: every phase then toggled at about three times the rate that the count 2 N f / fs assumes. Which mode won depended on what broke the symmetry, so the wake-up was not defined.

A run of the ring_wake testbench before the fix, in a version with the assistant quantizer and reltol=1e-3, run in ngspice directly without the time-out, held every phase of all three rings at 0.60 V at slow_cold until 0.27 us after release, so the edge count read 31 for ring31 and 7 for each ring7. In that run one edge ran after that; another start can settle into three. The operating point of that version failed at typ and fast_hot.

No bench showed it, because every bench that ran a ring started it from an .ic with one edge, or with a kick on two phases and pd low.

## Fix

ring31 and ring7 each hold their phases in power-down: a minimum NMOS from each even phase to vss, gated by pd, and a minimum PMOS from each odd phase to vdd, gated by pdb from an inverter in the ring. The phases then alternate all the way round except at the stage from phN-1 to ph0, where both are low, which is one edge. At release the switches open and that edge runs as soon as the starving currents rise. Both switch types have the same drain area (0.3 um by 0.13 um), so odd and even phases carry the same extra load, about 0.3 fF against the stage's own load of tens of fF.

The power-down operating point of the whole modulator at typ, which had fallen to true gmin stepping and timed out in two CI runs, now completes by dynamic gmin stepping, with the phases at the rails.

## Runs

Edge count (most edges that last 2 ns or more from 0.2 to 1.2 us after release) and the rate of ph0:

| Run | Corner | ring31 | assistant ring7 | replica ring7 |
|---|---|---|---|---|
| ring_wake with the assistant quantizer, reltol=2e-3 | typ | 1 (46.6 MHz) | 1 (40.9 MHz) | 1 (41.7 MHz) |
| ring_wake with the assistant quantizer, reltol=2e-3 | slow_cold | 1 (44.8 MHz) | 1 (35.3 MHz) | 1 (35.6 MHz) |
| wakeup, one start (`signoff sim`) | typ | 1 (55.1 MHz) | 1 (42.4 MHz) | 1 (41.8 MHz) |
| wakeup, one start (`signoff sim`) | slow_cold | 1 (45.6 MHz) | 1 (36.0 MHz) | 1 (35.7 MHz) |
| wakeup, one start (`signoff sim`) | fast_hot | 1 (54.4 MHz) | 1 (46.5 MHz) | 1 (43.5 MHz) |

The committed ring_wake testbench, without the assistant quantizer, read one edge in ring31 and in the replica ring7 at every corner in the clean-clone CI run of the commit that added the presets: ring31 at 46.8, 42.6 and 46.8 MHz and the replica at 41.5, 35.6 and 43.4 MHz at typ, slow_cold and fast_hot. It took about 60 CPU minutes per corner.

All figures are from the schematic. A single vdd/2 threshold read 3 for the replica at fast_hot in the wakeup run, at single samples where a falling phase and its rising neighbour were both just above vdd/2; measure.ring_edges therefore counts only what lasts 2 ns. A hysteresis of 30% and 70% of vdd was tried first and read 3 for every ring7, because the next phase passes 30% before its driver passes 70%.

Power-down current at 125 C with the presets (`signoff sim powerdown`): 2.67 uA at typ, 0.81 at slow_cold and 8.90 at fast_hot, against 0.84 and 9.08 before at slow_cold and fast_hot. The operating point at typ completed by dynamic gmin stepping.

The wakeup run (one start) settled every level within 0.37 us at typ, 0.46 us at slow_cold and 0.35 us at fast_hot, and ring31 within 0.30, 0.41 and 0.35 us, but the assistant ring7 was still moving at the end of the window at every corner, so no settle_us is printed.

## Testbench cost

The ring_wake testbench holds the bias block, the clock buffer and both quantizers with every sampler and DAC unit. Over 400 ns at typ (from the operating point, release at 10 ns) it took 1,597 CPU seconds at reltol=1e-3 with the assistant quantizer, and 1,043 at reltol=2e-3 without it. With trtol=20 and a 0.5 ns largest step it stopped at 247.5 ns with timestep too small at vref, as the whole-modulator runs do (design note "Whole-modulator solver settings"), so the testbench keeps reltol=2e-3, the default trtol and a 0.1 ns largest step.

To make room for it in the regression, the wakeup testbench now runs one start, from the power-down operating point, instead of two. The start that held vtune at 0 V until release did so through an ideal switch, and power-down never leaves vtune there: the bias block presets it. Its ring .ic lines are gone too, so it also starts every ring from the power-down preset.

The regression with ring_wake took 117.6 minutes of wall time, and the next one hit the 120-minute limit. signoff starts the runs in the order of the rows, so ring_wake started only after the whole-modulator runs and set the end of the run. A larger step was tried at typ with `signoff sim`: `tran 1n` stopped at 388.8 ns and `tran 0.5n` at 333.4 ns, both with timestep too small at vref. `tran 0.2n` ran through in 29 CPU minutes and read one edge in each ring (ring31 at 46.9 MHz, the replica at 41.5 MHz), as the 0.1 ns step does. It was not run at slow_cold or fast_hot, so the deck keeps 0.1 ns. ring_wake therefore runs outside CI with its 0.1 ns step, and the rows ring_start_edges and replica_start_edges read the wakeup testbench. Its ring31 carries 2.1 fF per phase in place of the samplers, and it reads one edge in every ring at every corner, as ring_wake did. The clean-clone regression of commit ca088da, which carries this change, took 47 minutes of wall time and read one edge in every ring at typ, slow_cold and fast_hot.
