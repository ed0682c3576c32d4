# Power-down testbench operating point

The powerdown testbench starts each run from an operating point of the whole modulator in power-down. Before the V-to-I's Miller capacitors were added, dynamic gmin stepping completed at typ and 125 C and the run gave 2.75 uA in 19 minutes.

In both clean-clone CI runs of the compensated V-to-I, dynamic gmin stepping failed at typ and 125 C and ngspice went on to true gmin stepping. The first run hit the 30-minute time-out there. The second had 60 minutes. There true gmin stepping also failed, after about 55 minutes, and the run hit its time-out. slow_cold and fast_hot converged as before and gave 0.84 and 9.08 uA, the same as before the capacitors to four digits, so the circuit's power-down state did not change. A capacitor adds nothing to the operating point, so the likely cause is a different pivot order of the larger matrix, which sent the gmin stepping down another path. That was not checked.

A run of the same testbench with `.option rshunt=1e12` was started at typ but not finished. rshunt would add about 1 pA per volt at each of some 5,000 nodes, a few nA at most against the 10 uA row.

The row powerdown_current was met before and must stay met, so the next step is an operating point that converges at every corner without true gmin stepping (rshunt, or a bounded transient operating point as the loops testbench uses), confirmed by a CI run.

With the ring presets of the design note "Ring start from power-down", every ring phase sits at a rail in power-down, and the operating point at typ completes by dynamic gmin stepping again. `signoff sim powerdown` gave 2.67 uA at typ in about 7 minutes, 0.81 uA at slow_cold and 8.90 uA at fast_hot.
