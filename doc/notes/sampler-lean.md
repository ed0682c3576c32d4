# Lean sampler

This note describes the 29-transistor sampler, which the sense-amplifier sampler of the note on DAC switch gate pairs has replaced. Its figures are kept for comparison.

The sampler has 29 transistors, down from 39, because device evaluation dominates the run time of the whole modulator and its 45 samplers hold most of the devices. Its function and ports are unchanged: `sampler ph clk bit pd vdd vss`, with bit = q(n) xor q(n-1) of two flip-flops in series on the rising clock edge, bit held low while pd is high.

## Design

Both flip-flops are true single-phase clock types (input stage, precharged stage, output stage). The first samples the ring phase and gives q1n. The second samples q1n and gives q2, which is the previous q1. On a bit that stays high the phase toggles every clock, so q1n and q2 then change in the same direction at the same moment, through identical output stages.

The compare node `diff` is q1n xnor q2, which equals q1 xor q2 and so has the polarity of bit.

| Sample state (q1n, q2) | diff | Driven by |
|---|---|---|
| 1, 0 or 0, 1 | 0 | pass pair XM31, XM32, which connects diff to the lower sample |
| 0, 0 | 1 | PMOS stack XM33, XM34 on q1n and q2, from the gated supply |
| 1, 1 | 1 | PMOS stack XM35, XM36 on y1 and y2 |

While the clock is high, y1 equals q1 and y2 equals q2n, so the y stack conducts only in the state 1, 1. While the clock is low both y nodes precharge and the stack is off, and diff holds through the pass pair. An inverter drives `same`, and the output inverter drives bit, eight DAC unit inputs and 10 fF of wire. The inverter between the compare and the output keeps the small coupling steps of diff out of bit and keeps the output gate load off the flip-flops.

The new q2 is always the old q1, so only four state changes can occur. Sampler A of the sampler check testbench covers all four, after clock edges 5 to 8.

| Clock edge | Change of (q1n, q2) | bit | Path |
|---|---|---|---|
| 5 | 1, 0 to 0, 0 | rises | q1n falls from the clock edge, XM33 and XM34 |
| 6 | 0, 0 to 0, 1 | falls | q2 rises after y2, XM32 |
| 7 | 0, 1 to 1, 1 | rises | y stack, once q1n has risen |
| 8 | 1, 1 to 1, 0 | falls | q2 falls from the clock edge, XM31 |

XM31, XM32, XM35 and XM36 are sized so that the two rising cases and the two falling cases have nearly the same delay. The ratio of XM41 to XM42 sets the mean fall delay against the mean rise delay.

In power-down the header XM01 removes the supply of both input stages, both slave pull-ups and the stack XM33, XM34, so a ring phase at any level draws no current. XM37 pulls diff low, so `same` sits at vdd, the output PMOS has zero gate drive and the output NMOS holds bit low.

| Group | Transistors |
|---|---|
| Power-down header | 1 |
| Flip-flops (shared evaluation foot XM02) | 17 |
| Compare with power-down pull-down | 7 |
| Inverter and output stage | 4 |
| Total | 29 |

The aim of 24 was not reached. A compare that uses q1n and q2 only, with PMOS pass devices, leaves diff near 0.6 V in one state, and every full-swing compare tried with an inverted copy of a sample glitched on a held one (see the note on the sampler compare stage). The y stack costs two devices, the inverter before the output two, and the power-down pull-down one.

## Results

All figures come from the sampler check testbench, run with plain ngspice and the kit's corner libraries, because the testbench is not listed in the signoff configuration. The old design was run through the same testbench for comparison. Delays are taken from the 50% point of clkbuf to the 50% point of bit.

| Figure | typ | slow_cold | fast_hot | old typ | old slow_cold | old fast_hot |
|---|---|---|---|---|---|---|
| bit_errors (of 80) | 0 | 0 | 0 | 0 | 0 | 0 |
| clk_to_bit_rise_ps, edge 5 | 346 | 541 | 255 | 326 | 535 | 232 |
| clk_to_bit_rise_phase_low_ps, edge 7 | 334 | 543 | 236 | 413 | 669 | 293 |
| clk_to_bit_fall_ps, edge 6 | 338 | 548 | 242 | 388 | 625 | 290 |
| clk_to_bit_fall_phase_low_ps, edge 8 | 323 | 542 | 230 | 347 | 564 | 253 |
| fall_minus_rise_ps (mean of two each) | -9.9 | 3.0 | -9.4 | -2.2 | -7.3 | 9.2 |
| bit_rise_ps (10 to 90%) | 100 | 129 | 88 | 98 | 138 | 79 |
| bit_fall_ps | 77 | 110 | 69 | 79 | 114 | 70 |
| toggle_dip_mv | 0.45 | 0.30 | 0.74 | 3.2 | 2.0 | 4.5 |
| sampler_uw | 9.1 | 7.0 | 12.6 | 8.8 | 6.9 | 12.0 |
| sampler_leak_clk_low_na | 1.2 | 0.2 | 54.5 | 1.1 | 0.3 | 53.4 |
| CPU time of the run (s) | 57 | 56 | 53 | 72 | 79 | 73 |

The old design has a mean fall-minus-rise difference close to zero, but its delays depend on the sample state by up to 134 ps at slow_cold. In the new design the two cases of each edge differ by at most 19 ps. The clkbuf edges with the new lumped clock load are 136 ps and 113 ps at typ.

Two crossings were run once, with the same testbench. At ff, 1.08 V and 125 C the delays were 327 to 356 ps, fall_minus_rise_ps -9.5, the edges 114 ps and 89 ps, the dip 0.56 mV and the leakage 47 nA. At ss, 1.32 V and -40 C the delays were 304 to 320 ps, fall_minus_rise_ps -7.2 and no bit was wrong. That second run needs the initial conditions described in the note on sampler testbench traps.

## DAC charge error

The DAC charge error testbench was run with plain ngspice on the deck that signoff wrote at typ, with the corner lines replaced for slow_cold and fast_hot and with its initial condition changed to q1n at vdd and q2 at 0, because the committed testbench sets a node q2n that the sampler no longer has, and ngspice stops with an .ic syntax error. The old figures are those of the note on DAC charge error per bit pair.

| Figure | typ | slow_cold | fast_hot | old typ | old slow_cold | old fast_hot |
|---|---|---|---|---|---|---|
| glitch_error_pct | 0.142 | -0.832 | -0.271 | -0.877 | -1.331 | -1.459 |
| delay_rise_ps | 457 | 641 | 366 | 456 | 659 | 360 |
| delay_fall_ps | 452 | 667 | 374 | 484 | 701 | 406 |
| hd2_estimate_dbc | -70.4 | -55.1 | -64.8 | -54.6 | -51.0 | -50.2 |
| held_one_dip_mv | 0.46 | 0.29 | 0.70 | 3.0 | 2.0 | 4.0 |

The second harmonic still misses -74 dBc at every corner. In the same runs the mean bit fall delay minus the mean bit rise delay (clkbuf to bit, nine edges each) is -18 ps at typ and 7 ps at slow_cold, while the same difference for the DAC current is -4 ps and 26 ps, so the DAC unit adds 13 ps to 19 ps of its own. A sampler skewed to cancel it would have to track the unit over corners.

## Simulation time

The timing deck holds the clock_buffer and 31 samplers on 31 ring-like phases (one 40 MHz pattern with 300 ps edges, shifted by 0.403 ns per phase and inverted on every other phase, each through 1 kOhm), with eight DAC unit input inverters on each bit. It runs 30 ns at typ with `.option method=gear reltol=1e-3 klu` on one thread, and `rusage all`. CPU time is the user time of the ngspice process.

| Sampler | MOS in the deck | Transient load time (s) | Total CPU (s) | Time points | Iterations |
|---|---|---|---|---|---|
| old, 39 transistors | 1717 | 126.4 | 153.8 | 1974 | 6130 |
| new, 29 transistors | 1407 | 103.3 | 120.6 | 1978 | 6199 |

The step count is unchanged, so the saving follows the device count. In the whole modulator the 45 samplers lose 450 devices.

## Not run

No mismatch run, no layout and no whole-modulator run was made with the new sampler. The clock load of the other samplers is lumped, as before.
