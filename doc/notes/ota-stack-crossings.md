# OTA stack at the supply and temperature crossings

The row telescopic_headroom_crossings runs the ota testbench at 1.08 and 1.32 V and at -40 and 125 C at each corner, and asks for 50 mV of saturation margin (vds - vdss of PSP) on every device of the telescopic stack. The circuit misses it at 1.08 V and 125 C with every process, and three attempts to mend it failed. The row stays in signoff/pending.

## Figures of the present circuit

`signoff sim signoff/adc.toml ota --corner C --at vdd=1.08,1.32 --at temp=-40,125` on the schematic, ideal 10 uA bias. Margins in mV.

| Corner, crossing | Tail | Input | NMOS cascode | PMOS cascode | Load | Gain at 10 Hz (dB) |
|---|---|---|---|---|---|---|
| typ, 1.08 V, -40 C | 146 | 83 | 46 | 107 | 78 | 67.0 |
| typ, 1.08 V, 125 C | 47 | -14 | -149 | 115 | 69 | 24.6 |
| typ, 1.32 V, 125 C | 53 | 74 | 60 | 72 | 72 | 64.8 |
| slow, 1.08 V, 125 C | 21 | 4 | -144 | 123 | 73 | 28.3 |
| slow, 1.32 V, 125 C | 25 | 86 | 72 | 76 | 78 | 65.7 |
| fast, 1.08 V, -40 C | 173 | 72 | 35 | 101 | 74 | 66.6 |
| fast, 1.08 V, 125 C | 75 | -25 | -149 | 101 | 63 | 23.5 |
| fast, 1.32 V, 125 C | 82 | 61 | 58 | 61 | 65 | 64.2 |

The other four crossings hold at least 61 mV. An operating point of the bias block alone gives 10.0 to 10.3 uA on ib_ota at typ, 8.9 to 9.1 uA at slow (125 C; at -40 C its operating point does not converge) and 11.4 to 11.6 uA at fast. Fed with 10.2, 9.0 and 11.5 uA in place of the ideal 10 uA (scratch runs of the same deck), the testbench reads 30.8 mV at fast, 1.32 V and 125 C, and 9.3 mV at fast, 1.08 V and -40 C.

## Why the stack runs out of room at 1.08 V and 125 C

The five margins add up to vdd less the sum of the five vdss. At 125 C every vdss is larger: the tail and input pair run in strong inversion, where vdss grows as mobility falls, and the cascodes and loads sit near the weak-inversion floor of PSP, about 4.6 kT/q.

| Slow devices, 1.08 V | Tail | Input | NMOS cascode | PMOS cascode | Load | Sum |
|---|---|---|---|---|---|---|
| vdss at -40 C (mV) | 124 | 196 | 92 | 99 | 100 | 611 |
| vdss at 125 C (mV) | 201 | 324 | 165 | 156 | 157 | 1002 |

At 1.08 V and 125 C the margins therefore add up to 78 mV at slow, 69 at typ and 65 at fast, against the 250 mV that five margins of 50 mV need. The cascodes and loads are already at the floor, so wider devices gain little. The tail node is 0.75 V less Vgs of the input pair, so a lower vdss of the input pair raises the tail by more than it saves: in a test with the pair at 20/3 um (the same 60 um2) the input vdss fell by 65 mV at typ, 1.32 V and 125 C, and the tail node rose by 95 mV.

The first-stage output o1 moves 1.17 V per volt of supply, because the follower's Vgs rises with its source voltage (body effect, 33 mV from 1.08 to 1.32 V at slow and 125 C). The middle of the window between the NMOS and PMOS cascodes moves about 0.6 V per volt, so o1 placed for 1.08 V sits too high at 1.32 V.

## Attempt 1: raise o1 through the follower

A narrower follower raises o1 at every crossing. Worst margins at the bias block's currents:

| Follower width | 1.08 V, 125 C | 1.32 V (PMOS cascode) |
|---|---|---|
| 24 um (present) | -162 | 62 |
| 12 um | -135 | 6 |
| 6 um | -92 | -64 |

Every millivolt that o1 gains for the NMOS cascodes at 1.08 V it takes from the PMOS cascodes at 1.32 V.

## Attempt 2: cut the supply coefficient of o1

M6 at 46.7/0.5 um instead of 28/0.3 um, to remove its channel-length modulation from o1. At fast and -40 C with 11.5 uA, the NMOS cascode margin at 1.08 V plus the PMOS cascode margin at 1.32 V rose only from 75.9 to 78.6 mV, because the coefficient comes from the follower. At the bias block's currents the 1.08 V, 125 C margin was -157 mV.

## Attempt 3: shorter NMOS mirrors and a search over the stack

Every NMOS mirror device on ibias at 0.5 um instead of 1 um, which doubles W/L and lifts the tail margin to at least 51 mV at every crossing, followed by a coordinate search over the follower width, the RX and RP resistors, the input pair shape at 60 um2, M6 width and the MRN length (ideal 10 uA and the bias block's currents, op only). The best point (follower 15.4 um, RX 14.8 um, RP 21.9 um) held 41.3 mV at every crossing except 1.08 V and 125 C, where it read -147 mV. It also lowered the fast_hot corner itself at 10 uA from 58.0 to 48.5 mV (PMOS cascode), which would fail the telescopic_headroom row that the present circuit meets, so it was left out. A second search from that point, which added the length of the follower's current sinks and judged the eight other crossings and the typ corner at 10 uA and fast_hot at 11.5 uA, stopped at 49.1 mV: at fast_hot and 10 uA the input pair, the PMOS cascode and the load all sat between 49.1 and 50.6 mV, and the tail held the spare 103 mV, which the 0.75 V input common mode pins there.

## Status

The circuit is unchanged. A stack that holds 50 mV at 1.08 V and 125 C needs the sum of its vdss to fall by about 170 mV, which these attempts did not find, and the floor figures above leave little room for at a 0.75 V input common mode. The row stays in signoff/pending with -149 mV as its figure.
