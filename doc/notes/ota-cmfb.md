# OTA common-mode loop

The common-mode loop senses the outputs through 25 kOhm rppd resistors bypassed by 0.15 pF, compares the result with `vcmref` in the pair MC1, MC2 and steers a PMOS current (MPXP, MPXN, about 10.5 uA each) into the sources of the NMOS cascodes. More current there pulls less from `o1`, so `o1` rises and the outputs fall.

## What failed

With the common-mode current mirrored into the PMOS loads through a W/L 20/0.5 diode, the loop gain measured by a double injection between the outputs and the sense resistors (a scratch copy of the ota with the break inside) gave 18, 10 and 4 degrees at slow_cold, typ and fast_hot, at about 50 MHz. Two poles caused it: the gate load of the large mirror devices on `vcmfb`, and the integrating capacitors, which load the outputs in common mode through Rin (4.17 pF below 15 MHz).

## Fix

- Small mirror devices (MCD1 W/L 1/0.5, MPX 2.3/0.5), so the `vcmfb` pole moves to a few hundred MHz.
- The CM current goes into `x1`, outside the telescopic stack, so the small devices cost no headroom.
- A 0.15 pF bypass on each sense resistor.
- The PMOS load ratio trimmed to 2.55 units so that MPX sits near mid-range.

| Corner | CM loop phase margin (deg) | CM unity gain (MHz) | Output common mode (V) |
|---|---|---|---|
| slow_cold | 57 | 34 | 0.619 |
| typ | 54 | 34 | 0.616 |
| fast_hot | 51 | 31 | 0.613 |

These figures come from the scratch copy with ideal input sources and 0.3 pF for the DAC units, with MPX at 2/0.5. They were not measured again after MPX was widened to 2.3/0.5, which raises the loop gain by about 15%. They meet the 45 degree limit of the loop-stability row but not the 60 degree budget. Note that the sense network sits inside the ota on `outp` and `outn`, so a loop break at the integrator pins does not open this loop. The loops testbench has to break it inside a copy of the cell or use a closed-loop method.

## Balance of the pair

With MPX at twice MCD1 the pair balanced at 9.1 uA per side against the 10.5 uA that the stack needs, so the output common mode sat 13 to 19 mV above `vcmref`. MPX at 2.3/0.5 balances the pair at the needed current. The ota testbench now reads 0.6016, 0.6067 and 0.5962 V at typ, slow_cold and fast_hot. What is left follows the tail of MC1 and MC2, whose drain sits near 0.18 V at slow_cold and carries 8.5 uA there against 10.5 uA at fast_hot. See the start-up note for why a 10 mV window matters.

## Open trade

MPX and MCD1 are small, so their flicker noise is large (see the flicker note). Larger devices with long channels lowered the flicker but brought the loop back under 45 degrees or out of range in every variant tried (W/L 3/2 to 8/4 for MPX, a follower-buffered mirror, and steering the current into the tail).
