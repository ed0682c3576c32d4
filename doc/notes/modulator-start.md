# Whole-modulator start

Every whole-modulator transient must reach regulation well inside its warm-up, because the function record is short and the sinc3 filter looks 24 clocks back. Three faults kept the first closed-loop runs from getting there.

## What failed

The first closed-loop runs at typ (scratch decks built from the function bench, 49 to 81 clocks, one ngspice thread) started from `uic` with the ring kicks and the loop-filter presets of the start file.

| Run | Input | What happened |
|---|---|---|
| committed cells | -3 dBFS sine from 200 ns | integrator outputs at vdd for 150 ns, then differential saturation at -1.05 V with node A at -0.96 V, and "timestep too small" at vinp at 199 ns |
| bias presets added | -3 dBFS sine from 0 | bias lines still settling until 180 ns, integrator swinging between +0.77 and -0.66 V, then held at +0.9 V |
| vtune forced to 0.6 or 0.8 V | -3 dBFS sine from 0 | limit cycle of about nine clocks, node A between -0.5 and +0.6 V, main count between 3 and 30 |
| bias presets, frequency lock running | zero, and -9 dBFS | settled into regulation after about 330 ns, node A within 0.1 V, main count 14 to 18 at zero input |

## Causes

1. An `.ic` on a node that only MOS gates and drains touch does nothing with `uic`. ngspice turns `.ic` values into initial conditions of capacitors, and the kit's MOS models take none, so the bias and ota presets were silently ignored. A cap_cmim to vdd even started its node at vdd plus the preset, because vdd had no `.ic` of its own. The bias block then restarted from zero: the reference amplifier, whose 2.3 pF compensation slews at about 3.5 V/us from an 8 uA tail, took about 150 ns.
2. The DAC1 and ELD gate lines hold the gates of 59 units each, about 6 pF on the PMOS line, and their masters were one unit wide. At 4.17 uA (DAC1) and 0.94 uA (ELD) they needed about 1 us after any start or power-down release, and the loop cannot regulate with its DACs at part current.
3. The sine started with the record, so the input stepped by 0.35 V at 200 ns. ngspice stopped on that step in one run, and the decimated samples that straddle a step do not fit a sine in any case.

## Fix

| Fault | Change |
|---|---|
| 1 | The whole-modulator decks no longer use `uic`. The start file pins the ring kicks, the integrator outputs and vtune with `.ic`, so ngspice solves the operating point of everything else with those nodes held, and releases them when the transient starts. The operating point converges with dynamic gmin stepping. |
| 2 | The DAC1 line masters are eight units wide with eight unit currents (33.3 uA), the ELD masters sixteen units wide with sixteen unit currents (15 uA). This costs about 0.1 mW. |
| 3 | The sine runs from t = 0, and the record starts after the warm-up. |
