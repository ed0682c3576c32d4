# DAC switch gate pairs

The sampler drives the switches of its DAC units directly, with one complementary gate pair for the PMOS switches and another for the NMOS switches. The DAC unit has no inverter of its own. The sampler decides each phase sample once, in a sense amplifier, and a NAND latch turns that decision into the gate pairs through paths that are mirror images of each other, so a falling bit is the mirror of a rising bit with outp and outn swapped.

## Ports

| Block | Ports |
|---|---|
| sampler | ph clk bit bitp bitpb bitn bitnb pd vdd vss |
| dac_unit | bitp bitpb bitn bitnb outp outn vbp vbn vdd vss |

| Signal | Level while the bit is 1 | Drives | In power-down |
|---|---|---|---|
| bit | high | the d1 or d2 pin only | low |
| bitp | high | gate of the PMOS switch to outn | low |
| bitpb | low | gate of the PMOS switch to outp | high |
| bitn | high | gate of the NMOS switch to outn | low |
| bitnb | low | gate of the NMOS switch to outp | high |

A testbench that drives a dac_unit without a sampler gives it the four lines. A unit held at 1 gets `vdd 0 vdd 0`, one held at 0 gets `0 vdd 0 vdd`, and a unit driven by a source gets the source on bitp and bitn and a complementary source on bitpb and bitnb, each through its own resistance. Each d1 bit drives two units (DAC1 and ELD) and each d2 bit eight (four DAC3, four DAC2). The level netlists carry the gate lines as the nets dp, dpb, dn and dnb of each bit, and the d pins stay plain logic outputs.

## Design

| Stage | Function |
|---|---|
| Phase inverters | Two matched inverters give php and phn from the ring phase, on a supply gated by pd. |
| Input swap | Transmission gates pass (php, phn) or (phn, php) to the comparator, selected by the previous phase sample s. |
| Sense amplifier | Clocked comparator, precharged while the clock is low. oa falls when the phase differs from s, that is when the bit is 1. |
| NAND latch | Holds the decision through the low half of the clock and drives bitn and bitnb. |
| PMOS gate inverters | bitpb is the complement of bitn and bitp the complement of bitnb. |
| Phase memory | A flip-flop on the falling clock edge stores s xor bit, the phase sample just taken. |
| Logic output | An inverter on bitnb drives the pin, and its twin on bitn gives the complement for the phase memory. |

bit is the exclusive OR of two successive phase samples, as before, but the compare now happens before the decision: the comparator samples ph xor s, where s is held from the previous clock. The clock-to-DAC path is therefore the comparator, one latch gate and one inverter. Because the phase is decided exactly once per clock, and s is derived from the bits themselves, a metastable decision can only give a consistent sequence of samples, and its error is shaped like any other phase error.

The NAND latch makes the rising gate of the NMOS pair move first: on a rising bit bitn rises, and bitnb falls only after bitn has passed the threshold of its NAND. The NMOS gates therefore cross near 1 V, so both NMOS switches are on while the current moves. The inverters that make the PMOS gates follow the same order, so bitpb falls before bitp rises, and the PMOS gates cross near 0 V. At slow_cold with 0.75 V on the outputs the NMOS pair needs a crossing above about 0.7 V and the PMOS pair one below about 0.4 V, so a single pair with one crossing cannot serve both.

s changes only while the clock is low, when the comparator is precharged and the latch holds, so the swap never disturbs a decision. The phase memory takes its data from the pin inverter and its twin instead of the gate lines, because the mux load would otherwise sit on bitp or bitpb depending on s.

In power-down the header cuts the phase inverters, two pull-downs hold php and phn low, and XM35 pulls bitn low. The clock buffer holds the clock low, so the comparator outputs are high and the latch settles at the code of zero without a fight. XM36 is a dummy that gives bitnb the same load as XM35 gives bitn.

The latch and the phase memory are bistable while the clock is low. Without help the operating point of a lone sampler lands between the two states of the latch, with 48 uA through it, and the whole-modulator operating point fails. A `.nodeset` fixed the lone sampler but not the whole modulator, so the subcircuit carries an `.ic` at the code of zero, which every deck inherits.

## Level netlists

The DAC units now sit in the quantizer level netlists with the samplers that drive them: DAC1 and ELD in quantizer_main, DAC3 and DAC2 in quantizer_aux. Each quantizer takes the summing nodes, node A and the four bias lines as ports, and the modulator keeps its pins. With the four gate lines of every bit as quantizer ports, quantizer_main had 163 ports, and ngspice 45 then connected its vdd port to a new local node named after the vdd parameter instead of the supply, which left the whole quantizer floating near 0.97 V. A test deck showed the same above about 100 ports. Keep every subcircuit well below that.

## Stages removed

| Stage | Before | Now |
|---|---|---|
| Compare after the flip-flops | XOR of the two samples, in the clock-to-bit path | Swap of the comparator inputs, settled before the clock edge |
| Second flip-flop | Sampled q1 on the same edge | Phase memory on the falling edge, outside the path |
| Inverter between the compare and the output | In the path | Removed |
| Output buffer | In the path | Replaced by the latch gate that drives the NMOS pair |
| DAC unit inverter | Made bitb in every unit | Removed, the sampler drives both gates of each pair |

## What failed

The DAC charge error per bit pair gave an estimated second harmonic of -55.1 dBc at slow_cold and -70.4 dBc at typ. The cause was the unit's own inverter: bitb lagged bit, so on a rising bit the PMOS pair broke and the NMOS pair overlapped, and on a falling bit the reverse. The two edges therefore differed in shape, and the sampler added 21 to 29 ps of its own between its rise and fall delays.

Three steps of the present design failed on the way, all at typ unless stated.

- NMOS pass gates as the input swap let the comparator inputs reach only about 0.6 V to 0.8 V, and floating inputs were pumped to 1.4 V by the precharge. The decision took 150 ps to 300 ps and depended on the state, which gave td of 0.49 ns to 0.86 ns. Full transmission gates fixed both.
- With ph itself on one comparator input and an inverted copy on the other, the kickback of the comparator recovered through 1 kOhm on one side and through the inverter on the other. The delay then depended on which side won by 10 ps at slow_cold (-71.0 dBc). Two matched inverters now drive both inputs.
- With the phase-memory mux on bitp and bitpb, its load moved with s and the delay by 4 ps at slow_cold. The mux now hangs on the logic output and its twin.

## Results

Every figure comes from the schematic. td runs from the 50% crossing of clkbuf at the sampler to the 50% point of the differential output current of one unit, worst of the rising and falling bits. The glitch testbench loads the sampler with eight units and the clock buffer with one sampler and the clock gates of 51 more.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| td_ns (limit 0.625 at typ) | 0.435 | 0.644 | 0.332 |
| td_rise_ns | 0.435 | 0.644 | 0.332 |
| td_fall_ns | 0.434 | 0.644 | 0.331 |
| charge_error_01_pct (rising bit) | -14.87 | -21.93 | -12.09 |
| charge_error_10_pct (falling bit) | 14.86 | 21.91 | 12.07 |
| charge_error_00_pct | -0.040 | -0.014 | 0.169 |
| charge_error_11_pct | 0.038 | 0.013 | -0.170 |
| glitch_error_pct | 0.012 | 0.019 | 0.015 |
| hd2_estimate_dbc (limit -74) | -91.9 | -88.0 | -90.1 |
| held_gate_glitch_mv | 32 | 21 | 36 |
| unit_current_ua | 4.149 | 4.078 | 4.190 |
| CPU time of the run (s) | 82 | 92 | 82 |

The runs were `signoff sim signoff/adc.toml glitch --corner CORNER` on the schematic, with measure.dac_pairs as the post script. Before the change the same testbench gave -70.4, -55.1 and -64.8 dBc. The committed design, rerun at typ with its own testbench and its waveforms measured by the same module, gave td of 0.43 ns for a rising bit and 0.40 ns for a falling one. The stages removed pay for the ordered gate edges and for the heavier clock load of the new sampler, so td stays near 0.43 ns at typ. The 1.1 ns quoted before this change is not what this definition gives for either design.

The held 00 and 11 pairs carry equal and opposite errors, as the mirror symmetry requires, so they cancel in the glitch error. The held-gate glitch is the dip of a high NMOS gate line while the comparator evaluates. It moves the on switch by a few millivolts at its source and is the same for a held 1 and a held 0.

The sampler check testbench (plain ngspice, the kit's corner libraries, eight units on each sampler) gives:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| bit_errors (of 80) | 0 | 0 | 0 |
| n_pair_cross_low_v (need above about 0.7 at slow_cold) | 1.00 | 0.95 | 1.06 |
| p_pair_cross_high_v (need below about 0.4 at slow_cold) | 0.01 | 0.00 | 0.03 |
| clk_to_n_pair_rise_ps | 367 | 559 | 279 |
| clk_to_p_pair_rise_ps | 480 | 772 | 359 |
| clk_to_bit_rise_ps (pin) | 606 | 943 | 460 |
| clk_to_bit_fall_ps (pin) | 372 | 591 | 271 |
| clkbuf_rise_ps | 148 | 195 | 119 |
| toggle_dip_mv (largest gate-line excursion on a held 1) | 29 | 21 | 32 |
| sampler_uw (gate lines of eight units included) | 16.2 | 12.6 | 23.3 |
| sampler_leak_clk_low_na | 1.5 | 0.18 | 63.1 |
| CPU time of the run (s) | 166 | 137 | 137 |

Each gate pair switches within 1.5 ps of the same delay on both edges at every corner. The pin rises late because it follows bitnb, which falls only after bitn has risen. That skew is harmless, because the pin only feeds the decimator, which samples it a clock later. The pin figures are not comparable with the 29-transistor sampler, whose bit drove the DAC units.

## Cost

The sampler has 59 transistors, up from 29, and the DAC unit 6, down from 8. The whole modulator gains 1114 transistors, which slows every whole-modulator run in proportion to its device count.

## Checks of the other testbenches

The power testbench at typ, with its transient cut to 8 ns, finds its operating point by dynamic gmin stepping, as the committed design did in an equivalent hand-made deck, and the first clock edge sets d1_0, d2_0 and their gate lines. That run took 162 CPU seconds. The ota, noise, unit_flip, ota_startup, wakeup, assist_gain, loops, replica_tuning and vco_tuning testbenches were run for 1 ns at typ with their control sections removed, and each parsed and found its operating point.

## Not run

No mismatch run, no whole-modulator transient beyond 8 ns and no layout. The powerdown, power, function, swing and wakeup benches were not run with the new sampler, so the power-down row at fast_hot is an estimate (see the note on sampler leakage in power-down).
