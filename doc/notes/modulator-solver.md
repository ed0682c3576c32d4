# Whole-modulator solver settings

Every whole-modulator deck includes benches/pins.inc, which drives each pin through a source resistance, and sets its own solver options after it.

## What failed

With pd tied straight to its source, the power and swing runs stopped at 5 ns with timestep too small at the clock buffer. Through 1 kOhm they passed that point.

With `method=gear reltol=2e-3 trtol=20 klu` and a largest step of Ts/16, every whole-modulator run at typ then stopped with timestep too small, reported at vref (once at pd), after 11 to 540 ns. It happened with the earlier sampler and V-to-I as well as with the new ones, so no single block caused it. These changes did not help:

| Change | Result |
|---|---|
| 200 fF, 1 pF, then 10 pF on vref, and 1 pF on pd | stopped at vref after 5.6 to 542 ns, at typ, slow_cold and fast_hot |
| vref to the replica V-to-I through an RC filter | stopped at vref at 72 ns |
| rshunt of 1 TOhm on every node | stopped at vref at 21 ns |
| no largest step | stopped at the same time point, 20.96 ns |

The V-to-I's own local loops were near oscillation for part of these runs (see the design note "V-to-I lag"). Compensating them did not remove the failures.

## Fix

On the function deck that stopped at 20.96 ns, the same deck with `reltol=1e-3` ran past 40 ns, with and without the largest step and with trtol at its default. On the power deck, `reltol=1e-3` with rshunt stopped at 7.59 ns. More Newton iterations (itl4=100) or a larger gmin stopped at the same time point, while the same deck without rshunt, or with trapezoidal integration, ran past 30 ns. A failure at one exact time point that only a change of the time steps moves suggests a point where the Newton iteration cannot converge, rather than a node that needs help. vref and pd are the first free nodes of each deck, which would fit a report of the first node that fails the convergence test. That reading was not checked in the ngspice source.

The decks therefore use these options, each with a largest step of Ts/16.

| Deck | Options |
|---|---|
| function | `method=gear reltol=1e-3 trtol=20 klu rshunt=1e12` |
| power, swing | `method=gear reltol=1e-3 trtol=20 klu` |

These are the settings under which each deck was last seen to run, not a cure. The looser tolerance that the design review suggested for speed is not used.
