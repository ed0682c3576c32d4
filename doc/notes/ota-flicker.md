# OTA flicker noise

The noise testbench prints the thermal part (the noise row) and the flicker part apart. The flicker part is far above the 20 uVrms budget of the plan.

| Corner | Thermal in band (uVrms) | Flicker from 10 Hz (uVrms) | Total (uVrms) |
|---|---|---|---|
| typ | 24.3 | 56 | 61 |
| slow_cold | 22.2 | 50 | 54 |
| fast_hot | 29.1 | 70 | 76 |

## Cause

Runs of the same testbench without the DAC units changed the totals by less than 10%, so the flicker comes from the ota. Scratch runs at fast_hot that enlarged one device group at a time gave these in-band flicker figures:

| Change | Flicker (uVrms) |
|---|---|
| design (MPX 2/0.5, loads 90/0.5) | 67 |
| MPX 8/2 | 46 |
| loads 180/1 | 57 |
| both | 28 |

The CM injection devices MPXP and MPXN are the largest source. Their current goes straight into `x1`, so their noise is referred to the input through gm1 only. The weakly inverted PMOS loads come second, because weak inversion was needed for headroom and gives them a high gm.

## Status

Not fixed. Enlarging MPX slows the common-mode loop below its limit (see the CMFB note), so a different CM actuator is needed. The likely direction is to put the CM current where its noise is common to both sides, for example in the tail, which needs its own stability work. The model should take the flicker figure that the noise testbench prints.
