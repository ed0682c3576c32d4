# OTA common-mode loop

The common-mode loop senses the outputs through 25 kOhm rppd resistors bypassed by 0.15 pF, compares the result with `vcmref` in the pair MC1, MC2 and steers a PMOS current (MPXP, MPXN, 10 uA nominal each) into the sources of the NMOS cascodes. More current there pulls less from `o1`, so `o1` rises and the outputs fall.

## What failed

With the common-mode current mirrored into the PMOS loads through a W/L 20/0.5 diode, the loop gain measured by a double injection between the outputs and the sense resistors (a scratch copy of the ota with the break inside) gave 18, 10 and 4 degrees at slow_cold, typ and fast_hot, at about 50 MHz. Two poles caused it: the gate load of the large mirror devices on `vcmfb`, and the integrating capacitors, which load the outputs in common mode through Rin (4.17 pF below 15 MHz).

## Fix

- Small mirror devices (MCD1 W/L 1/0.5, MPX 2/0.5), so the `vcmfb` pole moves to a few hundred MHz.
- The CM current goes into `x1`, outside the telescopic stack, so the small devices cost no headroom.
- A 0.15 pF bypass on each sense resistor.
- The PMOS load ratio trimmed to 2.55 units so that MPX sits near mid-range and the common-mode error stays under 20 mV.

| Corner | CM loop phase margin (deg) | CM unity gain (MHz) | Output common mode (V) |
|---|---|---|---|
| slow_cold | 57 | 34 | 0.619 |
| typ | 54 | 34 | 0.616 |
| fast_hot | 51 | 31 | 0.613 |

These figures come from the scratch copy with ideal input sources and 0.3 pF for the DAC units. They meet the 45 degree limit of the loop-stability row but not the 60 degree budget. Note that the sense network sits inside the ota on `outp` and `outn`, so a loop break at the integrator pins does not open this loop. The loops testbench has to break it inside a copy of the cell or use a closed-loop method.

## Open trade

MPX and MCD1 are small, so their flicker noise is large (see the flicker note). Larger devices with long channels lowered the flicker but brought the loop back under 45 degrees or out of range in every variant tried (W/L 3/2 to 8/4 for MPX, a follower-buffered mirror, and steering the current into the tail).
