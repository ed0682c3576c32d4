# Ring31 tuning testbench

The vco_tuning testbench runs ring31 with its V-to-I and the bias block with the frequency-locked loop, holds node A at rest and then at six differential levels, and measures the count at each. It must finish in about 12 CPU minutes per corner.

## Run time

The first version simulated 1.51 us from power-down with the 31 samplers as the ring load, and it did not finish within the 30-minute time-out at typ. A 30 ns window of that netlist took 144 CPU seconds with KLU and 160 s with the default solver, so the whole run needed over two CPU hours. Four changes bring it to 10.6 to 12.2 CPU minutes per corner under `signoff sim`:

- The run starts with pd low, so the operating point already holds the bias block and the V-to-I at their working point, and no start-up time is simulated.
- vtune and the pump node start at the lock of each corner (0.54 V at slow_cold, 0.41 V at typ, 0.39 V at fast_hot), chosen by the supply. From the 0.6 V preset the loop took over 300 ns to settle at typ. The wakeup bench covers the lock from power-down.
- Each phase is loaded by the part of a sampler that switches while the clock is held low: the power-down header, the input stage and the precharged stage's input device (7 transistors instead of 29). The same 30 ns window then takes 81 CPU seconds.
- The windows are cut to what one count needs. The rest window is 110 ns and the six levels take 200 ns.

The testbench keeps the configuration's gear integration and reltol of 1e-4. It adds KLU, which is about 10% faster, and `rshunt=1e12`.

## Operating point at slow_cold

With pd low the operating point failed at slow_cold (gmin and source stepping both failed, with a singular matrix at an internal node of a replica pump transistor). A 1 TOhm shunt on every node lets it converge at all three corners, and the bias currents then match those of a `.nodeset` from typ.

## Measure

A count is taken from one edge running through the ring. The first phase to cross after the window start holds the edge, and the phase two stages on gives the stage delay. The count is then the number of stages in the widest even span, up to 60, that ends inside the window, divided by that time and by fs. The rest window gives 60 stages, nearly one period of the ring, which averages the vtune ripple of the frequency-locked loop.

The first phase is found from the time points and not with a measure, because a measure on a phase that does not cross before the end of the run fails, and signoff then rejects every figure of the run.

The testbench withholds every figure if a window holds no edge or if the mean of vtune moved by more than 10 mV between 50 to 80 ns and 80 to 110 ns. The second check fires when the preset no longer matches the lock. At fast_hot, where the lock is near 0.395 V, a 0.45 V preset moved vtune by 12 mV and a 0.41 V preset by 9 mV, so the preset there is 0.39 V. The testbench prints `vtune_rest_v` and `vtune_drift_mv` so that you can see the margin.

## Settling of each level

The levels run +1.2, +0.4, +0.2, -0.2, -0.4 and -1.2 V after rest, so the V-to-I falls toward its floor only once. Each window starts after the count has settled in the runs below, taken from every phase crossing of scratch runs at the three corners.

| Level | Window (ns) | Measure from (ns) | Count settled after the step |
|---|---|---|---|
| rest | 0 to 110 | 80 | |
| +1.2 V | 110 to 140 | 128 | about 10 ns |
| +0.4 V | 140 to 165 | 152 | at the top already |
| +0.2 V | 165 to 200 | 190 | about 20 ns, 10 ns of which the n-side amplifier needs to leave saturation |
| -0.2 V | 200 to 240 | 227 | about 20 ns |
| -0.4 V | 240 to 275 | 262 | about 15 ns |
| -1.2 V | 275 to 310 | 297 | about 10 ns at typ, 20 ns at fast_hot |

## Sampler load

The 31 samplers were replaced by their input stages after a comparison at typ on the 300 ns form of the testbench. With the 31 whole samplers (clock held low) the run gave a rest count of 14.3075 and took 1,310 CPU seconds. With the input stages it gave 14.3078 in 710 CPU seconds, and every other count agreed within 0.02. The replica samplers in the bias block stay whole and clocked.

The held clock is an approximation of its own. In the macro the samplers are clocked, and their input stage is cut off from the supply while the clock is high, so the load on each phase differs slightly. That difference has not been measured.
