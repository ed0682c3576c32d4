# Loop-gain testbench at slow_cold

## Measurement

The loops testbench breaks no loop. It takes the reference-amplifier loop gain as T = H / (1 - H), with H the response from the vref pin to rtop, and the CMFB loop gain the same way from the CM reference of the ota to the output CM of the integrator. Both runs need the bias block powered, with vtune held through the force path of the testbench and the replica ring held by one phase. The frequency-locked loop is taken in two parts: the filter transimpedance from an AC run in power-down, and the control gain and pump unit from a transient that releases pd at 20 ns, holds vtune at 700 ns and forces it 0.1 V either side. The testbench prints each phase margin and the worst as `phase_margin_deg`, which the specification's loop-stability row holds to at least 45 degrees.

## What failed

At slow_cold the testbench found no operating point. The plain, gmin-stepped and source-stepped operating points all failed, and ngspice fell back silently to a transient operating point. That one takes every waveform at t = 0, where pd was high, so the AC runs linearized a powered-down bias block and the reference loop gain never reached 1. ngspice then crashed in a later measure (exit code -11). Once the powered runs were mended, the power-down operating point of the filter run still failed, with NaN on every node, and the crash came back.

The failure is tied to -40 C. The same testbench converges at ss, 1.08 V and 27 C, and fails at tt, 1.2 V and -40 C. Cutting the circuit down showed two hazards:

- With pd low, the bias block alone converged only with a higher iteration limit, and adding the replica ring7 broke it again. The ring has no stable DC state, and the samplers add dynamic nodes while the clock is held.
- With pd high, the gated nodes (ring phases, sampler stages, mirror internals) carry leakage far below gmin. In the powered case the KLU solver already reports a singular matrix at a PSP noise node and at an rppd internal node.

Raising the DC iteration limits, gmin stepping with 30 steps, source stepping with 50 steps, nodesets taken from the slow_cold solution, or a relaxed reltol did not get the whole testbench through.

## Fix

The testbench changes, and the circuits do not:

- Every waveform takes its start value from a parameter, which the control section sets before each reset, so a transient operating point sees the same pd and vtune hold as the small-signal run.
- For the reference and CMFB runs, one replica phase is held low through a switch that is open in the transient, and `optran 1 1 1 10n 1u 0` lets a 1 us transient operating point finish what the plain methods cannot. The testbench checks that rtop lies within 10 mV of vref and the integrator CM within 30 mV of its reference, and withholds every figure otherwise.
- For the power-down filter run only, `option rshunt=1e12` puts 1 TOhm from every node to ground. Its effect is negligible, because at typ the FLL figures agree to 0.001 degree with and without it. The reset before the transient removes it.
- vtune is now loaded with the varactors of all 45 ring stages. The 38 stages outside the replica stand as 19 varactors with the gate high and 19 with it low. At typ, with the control gain and pump unit kept at their unloaded values, this lowers the FLL unity-gain frequency from 1.82 MHz to 1.27 MHz, and the phase margin goes from 80.6 to 81.7 degrees.

The held vtune in the small-signal runs comes from the force path, where a 1 GOhm bleed to vdd/2 sets the held value with the track switch open. Over the 400 ns hold of the transient it moves the held value by less than 0.01% of its distance from vdd/2.

## Results

Figures of the testbench as it stands, from a run of the whole configuration (`signoff run`) with the same deck and cells. The times are wall-clock on a loaded machine. An earlier version of the deck, without the varactor load, took 1028 CPU seconds at typ, nearly all of it in the 1.1 us transient.

| Corner | Reference amplifier (deg, MHz) | CMFB (deg, MHz) | FLL (deg, MHz, ns) | phase_margin_deg | Time (min) |
|---|---|---|---|---|---|
| typ | 61.8 at 10.9 | 60.4 at 38.4 | 81.3 at 1.30, 122 | 60.4 | 19.0 |
| slow_cold | 64.3 at 10.4 | 63.9 at 37.4 | 81.4 at 1.05, 152 | 63.9 | 21.7 |
| fast_hot | 58.3 at 10.5 | 55.8 at 38.2 | 81.5 at 1.47, 108 | 55.8 | 18.2 |

The row is met at every corner. The CMFB at fast_hot is the worst loop. With the full varactor load the FLL time constant is 108 to 152 ns, above the 100 ns that the plan budgets for the wake-up.
