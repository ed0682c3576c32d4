# V-to-I speed

The V-to-I sits inside the main loop between node A and ring31, so its delay adds to the loop's excess delay. It is measured alone, with an ideal 10 uA bias, node A driven through 5 kOhm per side, the 31 starving devices of each polarity on its outputs (drains held at 0.6 V) and 20 fF of wire per output. The differential input steps from 0 to +0.2 V at 20 ns and to -0.2 V at 60 ns, and the total NMOS starving current is recorded.

## Present cell

These figures are for the cell with 17.5 uA sinks, 14.8 kOhm and 80 fF at each amplifier output.

| Corner | Rest, +0.2 V, -0.2 V per stage | Rise, 10 to 90% | Overshoot | Fall to within 10% | Fall to within 1% | Undershoot |
|---|---|---|---|---|---|---|
| slow_cold | 41.5, 73.3, 9.8 uA | 3.8 ns | 0.7% | 9.7 ns | 18 ns | 0.2% |
| typ | 51.5, 86.4, 16.3 uA | 4.8 ns | 0.7% | 10.2 ns | 25 ns | 1.0% |
| fast_hot | 60.6, 97.7, 23.3 uA | 6.5 ns | 0.6% | 11.5 ns | 40 ns | 1.3% |

The same deck gives 3.0 ns of rise and 8.8 ns of fall to 10% at typ for the earlier cell (15 and 20 uA sinks, 21.7 kOhm), and 3.6 ns and 9.1 ns for 17.5 uA sinks with 18.1 kOhm. The lower resistor asks for a larger current step from the same amplifiers, and the fall toward the floor stays slow because the output diodes then carry little current. The fall to within 1% has a long tail at fast_hot.

In the vco_tuning testbench, with the real bias block, the count settles within about 10 ns of a rising step and within about 20 ns of a fall to -0.2 V or below. A step down from the top of the range takes about 10 ns more, while the n-side amplifier leaves saturation.

The delay is of the order of the node-A pole (Ra CA of 3 ns), so the loop-coefficient script should carry it as a second pole. No loop-gain run of the two local amplifiers has been made yet, only these steps.

## Compensation

On the earlier cell, at typ, the compensation at each amplifier output was chosen from two values.

| Compensation | Rise, 10 to 90% | Fall to within 10% | Undershoot |
|---|---|---|---|
| 0.25 pF | about 6.5 ns | about 35 ns | none |
| 80 fF | about 2.5 ns | about 6 ns | about 6% |

With 0.25 pF the fall toward the bottom of the range was slow, because the output diodes then carry little current. The cell uses 80 fF. These two rows were read from the waveforms by hand, and the script behind the table above gives 3.0 ns and 8.8 ns for the 80 fF case.
