# OTA start-up and overload recovery

The ota must reach its one operating point from a cold start with every node at 0 V and from a power-down release, and it must come back from a differential overload within a few clocks. The start-up testbench checks both on the integrator with its real loads.

## Testbench

The start-up testbench holds the integrator, the adder, 325 fF per side at node A for the 59 node-A units, and 59 dac_unit instances on the summing nodes. In balance 29 units are high, 29 are low and one toggles every clock. The DAC lines come from diodes ten units wide that carry ten unit currents, because a diode of one unit takes about 1 us to charge the gates of 59 units and would hide the ota's own start-up. All bias currents come from ideal sources, which are off in power-down. The bench parks the DAC lines at their rails while pd is high, as the bias block does.

| Run | Stimulus |
|---|---|
| 1 | `uic` from 0 V with pd low. A reference step at 200 ns walks node A down and back with 4 units for 4 clocks each. At 262.5 ns 20 units flip the same way for 15 clocks, then 4 units flip the other way for 8 clocks. The same follows at 425 ns with the other polarity. |
| 2 | `uic` from 0 V with pd high, released at 50 ns. Bias currents and bits start at the release. |

| Figure | Meaning |
|---|---|
| `startup_uic_ns`, `startup_release_ns` | Time from the start (run 1) or the release (run 2) after which the output common mode stays within 10 mV of vcmref, searched up to 190 ns. Nothing is printed if it is outside at 190 ns. |
| `startup_ns` | The larger of the two. The target is 150 ns. |
| `recovery_pos_ns`, `recovery_neg_ns` | First clock after an overload from which every two-clock change of node A is within 20% of 200 mV (8 unit-clocks). Two-clock changes cancel the toggling unit. Nothing is printed if the last window fails. The target is about 5 clocks (31 ns). |
| `recovery_ns` | The larger of the two. |
| `recovery_linear_ns` | The same measure on the reference step, which never saturates. It is the floor of the measure. |
| `overload_pos_mv`, `overload_neg_mv` | Node A at the end of each overload. |
| `park_mv` | The higher output 1 ns before the release. |

The bench is not yet listed in the configuration. It was run with plain ngspice, the kit's corner lines, `.param vdd`, `.temp` and the cell files, at typ, slow_cold and fast_hot. One corner takes about 3.5 CPU minutes. A time step of 100 ps gave the same figures as 50 ps within 0.1 ns.

## What failed

A closed-loop run of the whole modulator from `uic` (not repeated for this note) held both integrator outputs near 1.08 V for 170 ns. The integrator then saturated differentially and the loop did not pull it back. The integrator alone from `uic` reached a common mode of 0.616 V only after about 200 ns. On the start-up testbench the cell as it was gave these figures at typ. They come from a first version of the testbench whose DAC lines had diodes of one unit. The common-mode error of the `uic` start was repeated on the final testbench (15.0 mV). The final testbench was not completed on the old cell.

| Case | Result |
|---|---|
| `uic` start | outputs near 1.0 to 1.08 V for about 100 ns, common mode 15 mV from vcmref at 190 ns, so no `startup_uic_ns` |
| release after 50 ns of power-down | common mode still 217 mV from vcmref 190 ns after the release |
| power-down | outputs floating, 579 mV after 49 ns |

## Causes

Four faults added up.

1. The replicas could rest with no current. vbp is pulled down only through MBPK, whose gate is vbnc, and vbnc is fed only by MRNS, whose gate is vbp. Power-down parked exactly this state (vbp at vdd, vbnc at vss), so after a release only leakage could start the stack.
2. The loads lagged the tail. The tail, the follower sinks and M7 hang directly on ibias, while the loads wait for vbp and vbpc, which one-unit replicas (10 uA) slewed over about 1 pF. Until they arrived the tail pulled o1 down, M6 turned fully on and both outputs sat near vdd.
3. The common-mode pair balanced at the wrong current. MPX at twice MCD1 delivered 9.1 uA with MC1 and MC2 balanced, against the 10.5 uA that the stack needs, so the common mode sat 13 to 19 mV above vcmref at every corner. That alone fails a 10 mV window.
4. In an overload the whole tail (80 uA) flows into one side, against 27 uA of load and at most 21 uA of MPX. o1 of that side falls to about 80 mV, the input device and cascode go into triode, and the tail and vbnc collapse with it. Without a clamp the testbench printed no recovery at typ and slow_cold, because node A still lagged in the last return window.

## Fix

| Change | Devices | In normal operation |
|---|---|---|
| Start-up path between the replicas | MSU (gate vbpc), MSUS (switch, open in power-down) | off, 0.3 nA at fast_hot |
| Replicas for vbp and vbpc at three units | MBP, MBK, MBPK, MBPS, MRP, MRPK, MRPS, RP | same voltages, 36 uA more supply current |
| Common-mode pair balanced | MPX 2.3/0.5 instead of 2/0.5 | common mode +1.6, +6.7 and -3.8 mV from vcmref at typ, slow_cold and fast_hot |
| o1 clamp from vdd with its gate on vbnc | MCLP, MCLN (10/0.13) | 4 nA at fast_hot, 1 dB less dc gain there |
| Output park in power-down | MPKP, MPKN | off |

The clamp must hold o1 near 0.4 V against about 50 uA in an overload, yet it sits only 10 mV short of its gate at fast_hot. A clamp of 3/0.13 let o1 collapse at slow_cold, and clamps of 0.5 um length or longer with a similar width-to-length ratio cost 4 to 7 dB of dc gain at fast_hot. Minimum length leaks least at the low drain voltage of normal operation and is strongest at the high drain voltage of an overload, so 10/0.13 was kept. Note that a clamp with its gate on the output (a diode from each output to its o1) acts as feedback around the second stage and cut the dc gain by 4 dB.

Moving M7 to its own line, fed with four units from vbp so that the ibias line would charge faster, was tried and made the start worse. M7 then arrived after the tail and M6, the outputs rose to vdd, and their fall coupled through Cint into the summing nodes, pulled the input common mode below 0.45 V and starved the tail. The first stage then stopped, and at slow_cold the outputs stayed at 0 V for about 40 ns before Rin recharged the summing nodes. Keep every current of the ota on the one ibias line, so that all of them rise together.

## Results

| Corner | `startup_uic_ns` | `startup_release_ns` | `recovery_pos_ns` | `recovery_neg_ns` | `recovery_linear_ns` | `park_mv` |
|---|---|---|---|---|---|---|
| typ | 77.7 | 73.3 | 31.25 | 31.25 | 6.25 | 15 |
| slow_cold | 97.1 | 98.3 | 25 | 25 | 12.5 | 39 |
| fast_hot | 64.4 | 109.6 | 31.25 | 31.25 | 6.25 | 8 |

Every start-up is within 150 ns. Recovery is 5 clocks at typ and fast_hot and 4 at slow_cold, which meets "about 5 clocks" with no margin. The time left is mostly the summing nodes, which sit about 0.35 V from the input common mode at the end of the overload and return through Rin against the output that is still at its rail.

The ota alone in power-down draws 2.40 uA at fast_hot (operating point, pd high, inputs at 0.75 V) against 2.05 uA before, mostly from the wider replica devices. At typ the cell draws 1.372 mA from vdd (ibias included) against 1.336 mA before.

## Open points

- The bias block, not ideal sources, will drive ibias and the DAC lines in the modulator. Its own start-up order was not simulated here. Its DAC line diodes are the size of one unit, so at 4.17 uA they take about 1 us to charge 59 unit gates.
- The tail starvation in the fault above is a real latch of the common-mode loop, which ends only when Rin recharges the summing nodes. None of the final runs reached it, but any change that lets the outputs fall fast by more than about 0.3 V in common mode can.
