# Whole-modulator solver settings

Every whole-modulator deck includes benches/pins.inc, which drives each pin through a source resistance, and sets its own solver options after it. With pd tied straight to its source the power and swing runs stopped at 5 ns with timestep too small at the clock buffer. Through 1 kOhm they passed that point.

## The failure

Every whole-modulator transient at typ still stops with timestep too small, after 6 to 540 ns, whichever options it runs with. The reported node is not the cause. ngspice names the first node in matrix order that fails its convergence test, which is vref in the function deck and clk in the power deck. With the pin sources moved below the modulator instance, the same function deck stopped at the same time point (113.126 ns) and named vinp instead.

`show all` after a stopped power run printed NaN for the current of every device, the 10 aF shunt capacitors included, so the last Newton iterate is NaN on every node. In the ngspice source that was read (the public repository, not the installed ngspice-45 build), an OSDI device (every MOS and resistor of the kit) is evaluated at the previous Newton iterate, and after a failed iteration the transient loop retries with a step eight times smaller without going back to the last accepted solution. Once an iterate is NaN, no step size can then recover, which fits the stop at every step size. The device that first returns NaN was not found. The last accepted point before a stop shows samplers switching (their precharge and phase-memory nodes), with every node voltage inside the rails.

These runs were made on the function and power decks at typ. "Stops at" is the time point of the timestep-too-small message.

| Deck, options | Stops at |
|---|---|
| function, gear, reltol=1e-3, trtol=20, KLU, rshunt=1e12 (the committed deck) | 181 ns (earlier run), 6 to 540 ns over earlier circuits |
| function, trapezoidal, reltol=1e-3, trtol=20, KLU | 113.1 ns |
| function, same with the pin sources below the modulator | 113.1 ns, reported at vinp |
| function, trapezoidal, plus cshunt=1e-17 | past 113 ns (stopped by hand) |
| function, trapezoidal, plus vntol=1e-5 abstol=1e-11 | 68.1 ns |
| function, gear, reltol=1e-3, trtol=20, Sparse 1.3 instead of KLU | 255.5 ns, after 48 CPU minutes |
| function, gear, reltol=2e-3, trtol=20, Sparse 1.3 | 275.6 ns |
| function, gear, reltol=2e-3, trtol=20, KLU, cshunt=1e-17 | 300.6 ns, after 26 CPU minutes |
| function, gear, reltol=2e-3, trtol=20, KLU, vntol=1e-5 abstol=1e-11 | 80.5 ns |
| power, gear, reltol=2e-3, trtol=20, Sparse 1.3 | 324.0 ns |
| power, gear, reltol=2e-3, trtol=20, KLU, cshunt=1e-17 | 70.7 ns |
| power, same with itl4 = 4, 5 or 7 | 70.7 ns in all three |
| power, gear, reltol=2e-3, trtol=20, KLU, itl4=5 | 305.6 ns |
| power, Backward Euler (`method=gear maxord=1`), reltol=2e-3, trtol=20, KLU, cshunt=1e-17 | 211.7 ns |

Earlier, 200 fF to 10 pF on vref, 1 pF on pd, an RC filter into the replica V-to-I, more Newton iterations and a larger gmin did not help either, and the V-to-I's Miller capacitors (design note "V-to-I lag") did not change the picture.

The iteration limit does not move the stop, so the first failing Newton iteration already diverges. Every change of integration method, tolerance or shunt moves the time steps and with them the stop, which is what a rare divergence at one point of the trajectory would do.

## Settings

The decks keep the options under which each last ran furthest, with a largest step of Ts/16. They are not a cure, and the rows that need a whole-modulator record (function_typical, power, swing_ratio, function_corners) stay pending.

| Deck | Options |
|---|---|
| function | `method=gear reltol=1e-3 trtol=20 klu rshunt=1e12` |
| power, swing | `method=gear reltol=1e-3 trtol=20 klu` |

The looser tolerance that the design review suggested for speed (reltol=2e-3) is not used, because it ran no further.

## Next steps

- Find the device that first returns NaN near a known stop (70.7 ns in the power deck with cshunt=1e-17), for example by driving each block alone from the node voltages saved at the last accepted point.
- Finish the power-deck run with a largest step of Ts/64, which passed the 70.7 ns stop but had not finished when these settings were chosen.

In the clean-clone CI run of the commit that added the ring presets, the function run at typ stopped at 812 ns and the power run at 309 ns, both with timestep too small (at pd and vref), against 181 and 93 ns before; the swing runs stopped at the slow_cold operating point and at 89 ns at fast_hot. Whether the presets moved these stops was not looked into.
