# Sampler output edges

This note covers the output stage of the 29-transistor sampler. The present sampler drives the DAC switch gates itself, and its edges are given in the note on DAC switch gate pairs.

## What failed

With the XNOR of the two samples driving a 4 um output NOR directly, the bit edges into eight DAC unit inputs and 10 fF of wire were 173 ps rising and 143 ps falling (10 to 90%, typ). Widening the NOR to 7 um only brought them to 132 ps and 111 ps.

## Cause

The XNOR, a stack of two devices in each branch, had to drive the gates of the wide NOR. Its own output (net `same`) took 240 ps from 10 to 90%, so the NOR followed a slow input whatever its size.

## Fix

The 39-transistor sampler compared the samples with an XOR followed by a 2.8/1.6 um inverter, so `same` had a sharp edge, and its NOR pull-up stack was 9 um per device. That gave 98 ps and 79 ps at typ and 138 ps and 113 ps at slow_cold.

The lean sampler keeps the rule that the compare never drives the output devices directly. `diff` drives a 2/0.8 um inverter, and `same` drives a plain output inverter (PMOS 6 um at 0.2 um, NMOS 2.2 um). Because power-down now acts on `diff`, the output needs no pull-up stack.

| Corner | bit rise (ps) | bit fall (ps) |
|---|---|---|
| typ | 100 | 77 |
| slow_cold | 129 | 110 |
| fast_hot | 88 | 69 |

The rising edge stays above 100 ps at slow_cold. A wider or shorter output PMOS would add to the power-down leakage (see the note on sampler leakage in power-down), so the figure is left as it is and listed. The delays are in the note on the lean sampler.
