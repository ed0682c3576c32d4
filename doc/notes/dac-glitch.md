# DAC charge error per bit pair

## Design

Each assistant bit d2[k] comes from a sampler (two flip-flops and an XOR) and drives eight dac_unit inputs, four DAC3 units into the summing nodes and four DAC2 units into node A. Successive ring7 codes use adjacent cells, so above mid-scale 2 d2 - 7 bits stay high for two clocks and below mid-scale none do. A bit that stays high is the case in which both flip-flops toggle in opposite directions, and the XOR can dip. Any charge error that a held 1 carries, and that a held 0 and the two transitions do not, therefore follows a half-wave rectified copy of the input. Because DAC3 feeds the summing nodes, the error is referred straight to the input and is not shaped by the loop.

The glitch testbench measures the charge that one DAC unit delivers in each clock for the four pairs of successive bits (00, 01, 10, 11). You run it with `signoff sim signoff/adc.toml glitch --corner typ` (and slow_cold, fast_hot). It contains the real clock_buffer loaded by one sampler and the clock gates of 51 more, a ring phase from a source with 300 ps edges through 1 kOhm, and the sampler bit driving eight dac_unit instances. The unit bias lines come from diode-connected devices of the unit's source sizes carrying 4.17 uA, with 7.3 pF and 3.4 pF for the gates of the other units on the lines. The measured unit's outputs are held at 0.75 V by voltage sources, whose currents are integrated from one buffered clock edge to the next. The ideal charge is plus or minus Iu Ts, with Iu taken from the last 3 ns of the settled clocks in the same run. The phase pattern gives 8 to 9 instances of each pair, which are averaged.

The pair errors add up over a ring code as 7 e00 + d(n) (e01 - e00) + d(n-1) (e10 - e00) + h g, where h is the number of held bits and g = e11 + e00 - e01 - e10. Only g is nonlinear, and the testbench prints it as glitch_error_pct. A dip of a held 1 enters g as the charge it loses. A difference between the rise and fall delays of the DAC current enters g as 2 (rise - fall) / Ts, because a held 1 saves one rising and one falling edge. A delay common to both edges cancels. The second harmonic at -3 dBFS (8.48 counts, h = 4.24 at the peak, 4 units per bit, one count per unit flipped) is then 20 log10(0.212 x 4.24 x 4 |g| / 200 / 8.48). A second harmonic of -74 dBc corresponds to |g| = 0.094%, or rise and fall delays within 2.9 ps of each other.

## Results

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| unit_current_ua | 4.148 | 4.078 | 4.180 |
| charge_error_00_pct | -0.002 | 0.000 | -0.005 |
| charge_error_01_pct | -14.60 | -21.10 | -11.53 |
| charge_error_10_pct | 15.48 | 22.44 | 12.99 |
| charge_error_11_pct | 0.002 | 0.000 | 0.005 |
| glitch_error_pct | -0.877 | -1.331 | -1.459 |
| delay_rise_ps | 456 | 659 | 360 |
| delay_fall_ps | 484 | 701 | 406 |
| hd2_estimate_dbc | -54.6 | -51.0 | -50.2 |
| held_one_dip_mv | 3.0 | 2.0 | 4.0 |
| CPU time of the run (s) | 71 | 74 | 86 |

The errors of the 01 and 10 pairs are mostly the clock-to-current delay, which the model applies as loop delay. Halving the time step at typ moved glitch_error_pct by 0.003%.

## Findings

The dip of a held 1 is not a problem. The bit dips by 2 to 4 mV and the 11 pair carries under 0.005% of a unit charge, which alone would give a second harmonic below -100 dBc.

The pair errors still give a second harmonic of -50 to -55 dBc, far above -74 dBc, because the falling edge of the DAC current comes 27 to 46 ps later than the rising edge. A short script outside the project, which ran a ring7 code sequence at -3 dBFS through the typ pair errors, gave -54.7 dBc and agrees with the formula above. The table below splits the difference between the sampler and the unit. The bit delays are taken at half supply from the buffered clock edge, and the current delay at the zero crossing of the unit's differential current.

| Corner | bit rise (ps) | bit fall (ps) | current rise (ps) | current fall (ps) | charge delay difference (ps) |
|---|---|---|---|---|---|
| typ | 328 | 350 | 404 | 418 | 27 |
| slow_cold | 539 | 568 | 655 | 670 | 41 |
| fast_hot | 236 | 257 | 292 | 310 | 46 |

The sampler accounts for 21 to 29 ps. The unit adds 5 ps at typ, 13 ps at slow_cold and 24 ps at fast_hot, which shows in the settling of the current after its zero crossing.

## Fix

Sizing cannot hold 2.9 ps at every corner. In a copy of the sampler, doubling the output pull-down XM43 to 4.4 um gave the results below.

| Corner | delay difference (ps) | glitch_error_pct | hd2_estimate_dbc |
|---|---|---|---|
| typ | 1.6 | -0.052 | -79.1 |
| slow_cold | 4.4 | -0.141 | -70.5 |
| fast_hot | 20.6 | -0.659 | -57.1 |

The smallest fix that removes the cause is a complementary drive with mirror symmetry. The sampler makes bitb with a twin of its own output path (an XNOR of the same structure as the XOR, its inverter and an output NOR), and the dac_unit takes bitb in place of its local inverter. A 10 transition is then the mirror image of a 01 transition with outp and outn swapped, so e01 = -e10 at every corner and g is left with the mismatch between the twin paths. This changes two port lists, to `sampler ph clk bit bitb pd vdd vss` and `dac_unit bit bitb outp outn vbp vbn vdd vss`. It adds about 14 transistors and one wire to each sampler and removes two transistors from each unit. With the output NOR gated by pd, bitb is low in power-down like bit, which leaves both PMOS switches on while the bias lines hold the current sources off. This fix has not been simulated. Until it is in place, the model must apply all four pair errors of each corner, not a delay alone.

## Limits of this run

The ring phase swings rail to rail and toggles in the middle of the clock, so phase edges close to the sampling edge are not covered. The clock gates of the other samplers are lumped, the bias-line loads are estimates, and the four DAC2 units sit on the DAC1 bias at 0.75 V instead of the ELD bias at node A. The summing nodes are ideal. No mismatch run was made.
