# Sampler leakage in power-down

## Design

In power-down a footer transistor cuts the sampler's logic from vss, so every gated node floats high. The ring phase can then float at any level without a current path, and the output NOR sees both of its stacked pull-up devices off (gate `pd` at vdd, gate `same` near vdd). The bit is held low by the `pd` pull-down.

## What was measured

The leakage was taken from a 4 us transient with pd high, the clock held low and then high, and every ring phase at 0.6 V. The first version drew 60.5 nA per sampler at fast_hot, so 52 samplers would draw 3.1 uA.

## Cause

The output pull-up stack is 9 um wide for its edge rate. Its middle node settles only 63 mV below vdd, so the stack cuts the leakage of one off device by about 3 (4.6 against 15 nA/um at fast_hot). The footer (2 um, 7 nA/um of NMOS leakage) and the `pd` inverter (0.3 um PMOS at minimum length) added the rest.

## Fix

The footer is now 1.4 um and the `pd` inverter PMOS is 0.5 um long. This costs about 10 ps of clock-to-bit delay.

| Corner | per sampler (nA) | 52 samplers (uA) | clock buffer (nA) |
|---|---|---|---|
| typ | 1.1 | 0.05 | 2.3 |
| slow_cold | 0.3 | 0.02 | 0.1 |
| fast_hot | 53.4 | 2.8 | 509 |

The clock makes no difference, because the clock buffer holds clkbuf low in power-down. At fast_hot the samplers and the clock buffer together draw 3.3 uA, a third of the specification's power-down limit of 10 uA. If the other blocks leave too little room, you can lengthen the output pull-up devices (0.15 um roughly halves their leakage for 22% less drive) or accept slower bit edges.
