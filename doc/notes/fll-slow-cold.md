# Frequency lock at slow_cold

The loops testbench holds vtune 0.1 V below and above the voltage where the frequency-locked loop settled and reads the replica count at each, which gives the lock's control gain. With the fast V-to-I and its Miller capacitors (design note "V-to-I lag"), `signoff sim signoff/adc.toml loops` printed these figures (schematic, runs loops2_typ, loops3_slow_cold and loops2_fast_hot).

| Corner | vtune held at (V) | Control gain as printed (counts/V) | Lock unity gain (MHz) | Lock time constant (ns) | Worst loop phase margin (deg) |
|---|---|---|---|---|---|
| typ | 0.59, 0.79 | 3.56 | 1.12 | 142 | 61.8 |
| slow_cold | 0.90, 1.10 | 0.16 | 1.31 | 121 | 64.3 |
| fast_hot | 0.49, 0.69 | 3.43 | 1.45 | 110 | 57.4 |

At slow_cold the lock settles near 1.0 V, close to where the NMOS varactor stops inverting and the frequency goes flat (design note "VCO stage varactor"). The two figures that the control gain comes from disagree there: the pump current moved by 5.0 uA between the two held voltages, which is one pump unit and so about one count, while the count reading moved by only 0.03. The loop gain that the testbench uses is their product, so the phase margin row does not depend on which one is wrong, but the control gain printed at slow_cold should not be trusted until the count reading is checked there.

Either way the slow_cold lock sits near the top of the varactor's useful range, so a slower die or a lower supply could leave the ring unlocked and slow. The fix belongs to the tuning range: the ring31 and replica rest currents must put the slow_cold lock well inside the varactor's range, with a margin of 25% of the replica's count range from either end. The loops testbench also took 31 minutes at slow_cold, most of it in its transient operating point, so its testbench entry now sets minutes = 60.
