# Sampler output edges

## What failed

With the XNOR of the two samples driving a 4 um output NOR directly, the bit edges into eight DAC unit inputs and 10 fF of wire were 173 ps rising and 143 ps falling (10 to 90%, typ). Widening the NOR to 7 um only brought them to 132 ps and 111 ps.

## Cause

The XNOR, a stack of two devices in each branch, had to drive the gates of the wide NOR. Its own output (net `same`) took 240 ps from 10 to 90%, so the NOR followed a slow input whatever its size.

## Fix

The comparison is now an XOR followed by an inverter, so `same` is driven by a 2.8/1.6 um inverter, and the NOR pull-up stack is 9 um per device. The sampler has 39 transistors.

| Corner | bit rise (ps) | bit fall (ps) | clkbuf to bit, rise (ps) | clkbuf to bit, fall (ps) |
|---|---|---|---|---|
| typ | 98 | 79 | 323 | 385 |
| slow_cold | 138 | 113 | 530 | 621 |
| fast_hot | 79 | 70 | 231 | 289 |

The edges stay above 100 ps at slow_cold. A wider pull-up would add to the power-down leakage (see the note on sampler leakage), so the figure is left as it is and listed.
