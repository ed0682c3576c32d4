# DAC unit headroom

The PMOS half of a unit has 0.33 V at 1.08 V with the summing nodes at 0.75 V. The switch gate swings to vss, so the PMOS switch runs in triode and takes part of that room. The NMOS switch has its gate at vdd and its drain at 0.75 V or lower, so it is saturated and cascodes the sink.

## What failed

With 0.3 um PMOS switches the switch dropped 70 mV at 4.17 uA and the source (W/L 6/3) kept only 55 mV above its vdsat at slow_cold.

## Fix

The PMOS switches are 0.6 um wide and the NMOS switches 1 um. A bench with ideal 0.75 V outputs and gate lines from same-size diodes gives:

| Corner | Unit current (uA) | PMOS source margin (mV) | NMOS sink margin (mV) |
|---|---|---|---|
| typ | 4.14 | 199 | 244 |
| slow_cold | 4.08 | 97 | 135 |
| fast_hot | 4.18 | 289 | 250 |

At 1 uA (ELD lines) with node A at 0.76 V and 0.44 V the margins stay above 150 mV at slow_cold and fast_hot. The unit current is 2% low at slow_cold because the diode that makes `vbp` sees a larger Vsd than the source. The output switches from 10% to 90% of its swing in about 60 ps at typ (90 ps at slow_cold) with the bit driven through 2 kOhm. The output capacitance is 6.5 fF on the side that the PMOS half drives and 1.8 fF on the other at typ (4.2 fF at fast_hot), so the testbenches use 5.5 fF per side for units that are not transistors.
