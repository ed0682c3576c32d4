# Ring count against starving current

The count of a current-starved ring is not proportional to its starving current. ring31 at typical with vtune at 0.59 V counted 15.5 at 42 uA per stage and 28.1 at 100 uA, so 2.38 times the current gave only 1.81 times the count. The fixed parts of each transition (switch resistance and the crossover of the two starved halves) take a larger share of a shorter stage delay.

Doubling the inverter switches (NMOS 1 um, PMOS 2 um) raised the count ratio for three times the current from 2.35 to 2.60. The starving devices' size made no difference.

## V-to-I range

The V-to-I sinks 17.5 uA on each side of the degeneration resistor and subtracts a copy of the n-side current from a fixed 30 uA, and a 2.5 uA floor is added. The nominal output is therefore 15 uA at rest, 32.5 uA at the top and 2.5 uA at the floor, so the rest point sits below the middle of the range, where the count curve is still steep. The degeneration is 14.8 kOhm.

The table gives the NMOS starving current per ring31 stage from operating points of the V-to-I alone, with an ideal 10 uA bias, node A driven through 5 kOhm per side and 31 starving pairs on its outputs.

| Node A | slow_cold | typ | fast_hot |
|---|---|---|---|
| -1.2 V (floor) | 7.7 uA | 9.0 uA | 12.0 uA |
| -0.2 V | 9.8 uA | 16.2 uA | 23.3 uA |
| 0 V (rest) | 41.5 uA | 51.5 uA | 60.6 uA |
| +0.2 V | 73.3 uA | 86.4 uA | 97.7 uA |
| +0.4 V and above (top) | 86.5 uA | 99.0 uA | 109.1 uA |

The rest current per stage is 45 uA nominally. Its spread over the corners comes from the mirrors of the subtraction (see the note on the V-to-I mirror ratios), and at slow_cold it leaves the -0.2 V point only 2 uA above the floor.

## Counts with the frequency-locked loop

These are the figures of the vco_tuning testbench with the present cell, from `signoff sim` at each corner.

| Figure | slow_cold | typ | fast_hot |
|---|---|---|---|
| rest_count | 13.42 | 14.31 | 15.61 |
| count_m0p4 | 3.05 | 2.94 | 3.89 |
| count_m0p2 | 3.34 | 5.22 | 7.48 |
| count_p0p2 | 20.75 | 20.82 | 21.95 |
| count_p0p4 | 22.45 | 22.82 | 24.50 |
| kc_counts_per_v | 43.5 | 39.0 | 36.2 |
| max_count | 22.42 | 22.85 | 24.59 |
| min_count | 3.06 | 2.93 | 3.35 |
| vtune_rest_v | 0.537 | 0.409 | 0.392 |

The count stays between 2.9 and 24.6 for any node-A voltage, inside the 1 to 28 that keeps ring31 below fs/2. kc_counts_per_v is the chord from -0.2 to +0.2 V. At slow_cold the -0.2 V point sits on the floor, so the chord there includes the clipped part of the curve. At typ the half chords are 32.5 counts/V from rest to +0.2 V and 45.5 counts/V from -0.2 V to rest.

Kc is therefore the slope of a curve, not a resistor ratio alone, and over the corners it falls as the rest current rises. vco_tuning prints the count at -0.4, -0.2, 0, +0.2 and +0.4 V so that the model can fit the polynomial.

## Kc with 18.1 kOhm

With 18.1 kOhm (and the same sinks) the chord at typ was 32.3 counts/V, with counts of 6.9, 14.3 and 19.8 at -0.2, 0 and +0.2 V. The earlier cell with sinks of 15 and 20 uA and 21.7 kOhm gave 32.4. Both came from scratch runs of an earlier form of the testbench (rest until 100 to 260 ns, 60 ns per level, reltol 1e-3). The loop holds the rest count, so Kc goes with the relative current step 0.2 V / (Rdeg I0), and the two cells had nearly the same product of resistor and actual rest current at typ (0.32 and 0.31 V, from the operating points above). 14.8 kOhm lowers it to 0.25 V and brings the chord to 39 at typ.

Note that the ring7 V-to-I is the same cell, so its counts per volt rise by the same ratio (18.1/14.8, or 21.7/14.8 against the cell with 15 and 20 uA sinks). The attenuator must be scaled to keep the assistant gain.

## Rest count below the row at slow_cold

The row needs a rest count between 13.5 and 17.5. slow_cold gives 13.42.

The frequency-locked loop fixes the replica ring7's stage delay td7, and ring31 runs at five times its current on the same vtune. With td = Q/I + t0, where t0 is the part of the stage delay that does not scale with current, ring31's stage delay is (td7 - t0)/5 + t0. The rest count therefore depends on the current ratio and on t0, and hardly on the rest current itself. At typ, 12.5 uA and 15 uA of nominal rest current gave 14.1 and 14.3 (scratch runs of the earlier testbench form), with vtune locking at 0.50 V and 0.41 V.

The loop also settles a little above its nominal count of 3.5. The replica's count taken from its period was 3.58 at slow_cold, 3.73 at typ (scratch runs with the 15 uA rest current) and 3.79 at fast_hot (scratch run with 12.5 uA), which raises every rest count by 2 to 9%. If the pump ratio of the bias block is corrected to 3.5, the rest counts fall by the same amount.

| Corner | Replica count | Rest count | t0 from the model |
|---|---|---|---|
| slow_cold | 3.58 | 13.42 | 0.15 ns |
| typ | 3.73 | 14.31 | 0.13 ns |
| fast_hot | about 3.8 | 15.61 | 0.09 ns |

With these t0 the model predicts rest counts of about 14.3, 15.3 and 16.8 for a current ratio of 5.5, which is inside the row at every corner with at least 0.7 count to spare. A ratio of 6 gives about 17.9 at fast_hot. A scratch run at typ with the replica's V-to-I at fingers=6 and the same rest current gave a rest count of 16.03, where the model gives 16.0 to 16.2, with vtune locking at 0.52 V.

The rest current alone cannot make up the difference, because the loop takes out its effect on both rings. It is also bounded by the lock range. At slow_cold the replica counted only 4.19 with vtune at vdd (replica_tuning run with the 15 uA rest current), so by proportion a rest current below about 13 uA nominal leaves the loop without a lock there.

The ratio is set by the fingers of the V-to-I output diodes (1 for ring31, 5 for the ring7 instances in the bias block and the assistant quantizer). A larger ratio with the same rest current slows the replica, so at slow_cold the rest current must rise with the ratio to keep ring7's current per finger and its lock. That change lies in the ring7 instances and has not been made. The V-to-I rest point was left at 15 uA.
