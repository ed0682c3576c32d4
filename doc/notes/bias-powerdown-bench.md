# Power-down current testbench

## Measurement

The powerdown testbench holds pd high on the whole modulator and runs twice, once with the clock pin held low and once held high. Each run starts from the operating point with pd high and lasts 500 ns. The supply current is averaged over 100 to 300 ns and over 300 to 500 ns. The later average is the figure, and the testbench withholds every figure when a measure fails or the two averages differ by more than 1% plus 1 nA, because the current would then still be moving. It prints `idd_low_ua`, `idd_high_ua` and the worse of the two as `idd_ua`. The specification's limit is 10 uA at 125 C, so every corner runs at 125 C.

## What failed

At fast_hot the run with the clock held high stopped at its first time point with "timestep too small" at node vref. The testbench started from `uic`, with every node at 0 V except vref, the inputs and pd, while the supply and the clock source stood at full value from t = 0. The first step had to charge every node of the modulator at once and drive the clock pin through 50 Ohm into 20 fF. That start is not a state of the circuit. The run with the clock held low got through it and gave 9.81 uA.

The same start also left the figure unsettled. From a start with every source ramped from 0 V, vtune at fast_hot was still rising through 0.39 V at 1 us and 0.56 V at 2 us, against 0.67 V at the operating point, because only the two long preset diodes charge it. The bias block then drew 3.04 uA averaged over 1 to 2 us and 2.99 uA over 1.5 to 2 us, against 2.84 uA at the operating point.

## Fix

Each run now starts from the operating point with pd high. It converges at every corner at 125 C, with gmin stepping at typ and fast_hot and with source stepping at slow_cold. No circuit was changed.

## Results

Figures from `signoff sim` at 125 C, with the CPU time of each run, which includes both clock levels.

| Corner | Clock low (uA) | Clock high (uA) | idd_ua (uA) | CPU (s) |
|---|---|---|---|---|
| typ | 3.016 | 3.017 | 3.017 | 95 |
| slow_cold | 0.946 | 0.944 | 0.946 | 216 |
| fast_hot | 9.675 | 9.679 | 9.679 | 81 |

The row is met at every corner, with 0.32 uA to spare at fast_hot.

## Where the current goes at fast_hot

From the operating point with the clock low and each block on its own supply branch (a scratch copy of the modulator netlist):

| Block | Current (uA) |
|---|---|
| bias, with the replica ring, its samplers and V-to-I | 2.84 |
| integrator | 2.35 |
| main quantizer | 2.34 |
| assistant quantizer | 1.10 |
| clock buffer | 0.50 |
| ELD and DAC2 units | 0.30 |
| DAC1 and DAC3 units | 0.24 |
| total | 9.67 |

The largest single paths are these:

- In the ota, each clamp XMOFF4 and XMOFF5 holds g6 at vdd while the off follower sink XMFSP or XMFSN leaks 0.77 uA, so 1.54 uA in all.
- In the bias block, xmoff4 holds vbp1 at vdd across the off stack xmsp1 and xmspc1 of the DAC1 pmos-line master, which leaks 0.44 uA since the master grew to eight units. The ELD master (xmspe, xmspce) leaks 0.20 uA the same way. Scaled by width, the one-unit masters leaked about 0.07 uA together, so the wider masters cost about 0.57 uA of the margin.
- Each V-to-I leaks 0.28 uA through xmk against the tsub clamp.
- The clock buffer output pmos XM11 leaks 0.40 uA.
