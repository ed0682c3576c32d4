# Ring count against starving current

The count of a current-starved ring is not proportional to its starving current. ring31 at typical with vtune at 0.59 V counted 15.5 at 42 uA per stage and 28.1 at 100 uA, so 2.38 times the current gave only 1.81 times the count. The fixed parts of each transition (switch resistance and the crossover of the two starved halves) take a larger share of a shorter stage delay.

Doubling the inverter switches (NMOS 1 um, PMOS 2 um) raised the count ratio for three times the current from 2.35 to 2.60. The starving devices' size made no difference.

Two consequences are built into the V-to-I:

- The rest current sits low in the V-to-I range. The sinks are unequal (15 uA below rest, 20 uA above), so the range reaches 2.6 times the rest current at the top and 0.2 times at the bottom. A symmetric range would stop the count near 25 at the top.
- ring31 runs at five times the current of ring7 for a count ratio of 15.5 to 3.5 (4.4), because ring7's lower current is on the straighter part of the curve. The output diodes of the V-to-I set this ratio (fingers=1 for ring31, fingers=5 for ring7).

Kc is therefore the slope of a curve, not a resistor ratio alone. vco_tuning prints the count at -0.4, -0.2, 0, +0.2 and +0.4 V so that the model can fit the polynomial.
