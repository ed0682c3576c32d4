# Sampler leakage in power-down

## Design

In power-down the header XM01 cuts the supply of both flip-flop input stages, both slave pull-ups and the both-low branch of the compare. The ring phase can then float at any level without a current path. The clock buffer holds clkbuf low, so the precharged stages sit at vdd with their evaluation feet off. XM37 pulls `diff` low, so `same` sits at vdd, the output PMOS XM43 has zero gate drive and the output NMOS holds bit low.

The two largest leakage paths at fast_hot are the output PMOS (6 um at 0.2 um, about 25 nA) and the header (6 um at 0.3 um, about 14 nA). At fast_hot an off PMOS leaks 15 nA/um at 0.13 um, 4.2 nA/um at 0.2 um and 2.4 nA/um at 0.3 um, while its drive at slow_cold falls to 0.68 and 0.51 of the 0.13 um value. An off NMOS leaks 7 nA/um at 0.13 um, and more at longer channels.

## What was measured

The leakage is taken from a 4 us transient of the sampler check testbench with pd high, the clock held low and then high, and every ring phase at 0.6 V. The current is averaged over the last 1 us.

## What failed

A first version of the lean sampler gated the output with a NOR whose pd PMOS was 14 um at 0.2 um. It drew 80.8 nA per sampler at fast_hot. The compare output floats in power-down, so the other PMOS of the stack was on and the pd device leaked alone.

A version with a plain output inverter and XM37 drew 84 nA with the slave pull-ups on vdd. The pass pair tied q2 to the low `diff`, so the second slave PMOS had the whole supply across it (about 22 nA), and the output PMOS was 6.6 um at 0.2 um.

## Fix

The slave pull-ups run from the gated supply, the header is 6 um at 0.3 um, the output PMOS is 6 um at 0.2 um and the inverter NMOS XM42 is 0.8 um.

| Corner | per sampler (nA) | 45 samplers (uA) | clock buffer (nA) |
|---|---|---|---|
| typ | 1.2 | 0.05 | 2.3 |
| slow_cold | 0.2 | 0.01 | 0.1 |
| fast_hot | 54.5 | 2.45 | 509 |

The clock level makes no difference, because the clock buffer holds clkbuf low in power-down. The bit stays below 0.01 mV. At fast_hot the samplers and the clock buffer together draw 3.0 uA, under a third of the specification's power-down limit of 10 uA. If the other blocks leave too little room, you can lengthen the output PMOS further, which slows the bit rise and moves the fall-minus-rise delay, so the compare sizes must then be balanced again.

## Sense-amplifier sampler

The sampler that drives the DAC switch gates keeps the header for its phase inverters only. In power-down two pull-downs hold both comparator inputs low, XM35 holds the latch at the code of zero, and every gate line sits at a rail. Its first version drew 84.7 nA per sampler at fast_hot. The largest paths were the PMOS of the phase-memory output stage (0.5 um at 0.13 um, 10 nA), an off transmission gate of the phase-memory mux between bitb and bit (7 nA), the stacked NAND pull-down of bitnb (9 nA) and the NAND and inverter devices on the low gate lines (7 nA to 9 nA each). Longer PMOS on the low lines and in the phase memory, narrower NAND stacks and PMOS-gate pull-downs, and minimum NMOS in the mux (a longer NMOS leaks more in this kit) brought it to the figures below, from the sampler check testbench with eight DAC units on each sampler.

| Corner | per sampler (nA) | 45 samplers (uA) | clock buffer (nA) |
|---|---|---|---|
| typ | 1.5 | 0.07 | 2.3 |
| slow_cold | 0.18 | 0.01 | 0.09 |
| fast_hot | 63.1 | 2.84 | 504 |

The per-sampler figure includes the junction leakage of the lumped clock gates, which sit on the sampler supply and were made larger for this sampler. Against the 29-transistor sampler the 45 samplers draw about 0.39 uA more at fast_hot. The DAC unit lost its inverter, and an operating point of one unit in power-down at fast_hot (outputs at 0.6 V) gives 2.1 nA against 4.2 nA before, 0.25 uA less over 118 units. The macro should therefore draw about 0.14 uA more than the 9.68 uA of the last powerdown run, which has not been repeated with this sampler.
