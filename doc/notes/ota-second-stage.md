# OTA second stage and telescopic headroom

The telescopic stack (tail, input pair, NMOS cascode, PMOS cascode, PMOS load) must keep every device at least 50 mV above its saturation voltage (PSP `vdss`) at the integrator's own operating point, with the summing nodes at the 0.75 V input common mode. The node that decides the split of the stack is the first-stage output `o1`, because the second stage fixes its DC level.

## What was run

You can repeat the check with an operating point of the ota inside the integrator (Rin, Cint, adder, 0.3 pF on each summing node, ideal 0.75 V input sources) at slow_cold and fast_hot. Three second stages were compared on the same first stage, with the common-mode loop closed in each case. The NMOS stage had an ideal 500 uA load, which only affects the output node.

| Second stage | Corner | `o1` (V) | Worst stack margin (mV) | Device |
|---|---|---|---|---|
| NMOS common source, W/L 40/0.3 | slow_cold | 0.51 | -86 | NMOS cascode |
| NMOS common source, W/L 40/0.3 | fast_hot | 0.35 | -252 | NMOS cascode |
| PMOS common source, W/L 60/0.3 | slow_cold | 0.38 | -160 | NMOS cascode |
| PMOS common source, W/L 60/0.3 | fast_hot | 0.76 | -51 | NMOS cascode |
| PMOS common source, W/L 120/0.3 | slow_cold | 0.46 | -116 | NMOS cascode |
| PMOS common source, W/L 120/0.3 | fast_hot | 0.86 | 39 | NMOS cascode |
| PMOS common source, W/L 400/0.13 | slow_cold | 0.53 | -77 | NMOS cascode |
| PMOS common source, W/L 400/0.13 | fast_hot | 1.04 | -157 | PMOS cascode |
| NMOS follower and PMOS common source (design) | slow_cold | 0.69 | 67 | NMOS cascode |
| NMOS follower and PMOS common source (design) | fast_hot | 0.87 | 57 | NMOS cascode |

The NMOS stage fails as the design review predicted (finding R4 and its second reading): at fast and hot `o1` sits at one Vgs, 0.35 V, below the point where the input and cascode devices can work.

## Why a plain PMOS stage is not enough

A PMOS stage puts `o1` at vdd - Vsg6, which moves in the right direction, but by too much. The stack needs `o1` about 0.69 V at slow_cold and no higher than about 0.88 V at fast_hot, a rise of 0.2 V. Vsg of a PMOS carrying a fixed current falls by 0.14 to 0.25 V between those corners while vdd rises by 0.24 V, so `o1` rises by 0.38 to 0.5 V. No size of M6 fits both corners: a narrow device starves the NMOS side at slow_cold, a wide one starves the PMOS side at fast_hot.

## Design

An NMOS source follower (MFP, MFN, weak inversion, 40 uA) drives the PMOS stage. The drop `vdd - o1` is then Vsg6 - Vgs(follower). Both fall with temperature and process, and the follower's falls faster, so the drop grows from 0.39 V at slow_cold to 0.45 V at fast_hot, which is what the PMOS cascode and load need as their vdsat grows with temperature. M6 runs in strong inversion (W/L 28/0.3 at 500 uA) to keep its own Vsg large enough.

The remaining nodes are placed by replicas, so that each device keeps its margin as vdsat changes:

| Node | Set by | Tracking |
|---|---|---|
| `x1` (input drain) | `vbnc` = tail + 60 mV + Vgs of a dense replica (MRN, RX) | follows the input common mode, PTAT part from the replica density |
| `p1` (load drain) | `vbpc` = vdd - 75 mV - Vsg of an 8x dense replica (MRP, RP) | PTAT part from the replica density |
| `o1` | follower and M6 | as above |

The common-mode feedback current is steered into `x1` through MPXP and MPXN, not into the PMOS loads, so it takes no room from the stack.

## Result

The ota testbench gives these margins with all 58 transistor DAC units and the adder in place.

| Corner | Tail | Input | NMOS cascode | PMOS cascode | Load | Row figure |
|---|---|---|---|---|---|---|
| typ | 111 | 82 | 73 | 94 | 77 | 73 mV |
| slow_cold | 118 | 94 | 68 | 109 | 80 | 68 mV |
| fast_hot | 82 | 61 | 58 | 61 | 65 | 58 mV |

The 80 mV budget at slow_cold is not met (68 mV). fast_hot is the tightest corner, because every weakly inverted device needs about 0.16 V there. With the input gate held at 0.75 V the four upper devices share 0.57 V + Vgs - vdsat of the input, about 0.23 V of margin in total at fast_hot, so about 58 mV each is the most this stack can give.
