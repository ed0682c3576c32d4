# Simulation speed of the whole modulator

The whole modulator holds about 3,000 PSP transistors: 45 samplers (38 in the quantizers and 7 in the frequency-locked loop), 118 DAC units, 45 ring stages, the ota and the bias. Every whole-modulator transient is sized from the CPU time measured here, one ngspice thread, at typ.

## First measurement

The first window was run before the V-to-I, the bias block and the attenuator existed, with scratch stand-ins for those three (ideal currents and a fixed vtune), so its figure is a lower bound for the finished netlist. It started from `uic` with the rings kicked.

| Options | CPU seconds for 30 ns | CPU minutes per us |
|---|---|---|
| method=gear reltol=1e-4, Sparse solver | over 600 (stopped) | over 330 |
| method=gear reltol=1e-4, KLU | 197 | 109 |
| method=gear reltol=1e-3, KLU | 80 | 44 |
| method=trap reltol=1e-3, KLU | 79 | 44 |
| method=gear reltol=2e-3, KLU | 70 | 39 |

Each figure includes about 15 s of netlist parsing and subcircuit expansion, so the transient itself runs at about 36 CPU minutes per us with gear, reltol=1e-3 and KLU. ngspice's `rusage all` for a 10 ns window shows where the time goes: 29 of 32 s are matrix load, that is device evaluation, at about 10 us per PSP device and Newton iteration, with 4.2 iterations per time point. The main quantizer alone (ring31, 31 samplers and the clock buffer) took 51 of the 80 s, so the samplers dominate.

The plan expected 6 to 8 CPU minutes per us. The measured rate is about five times that.

## With the real blocks

The same window with the real vtoi, bias and frequency-locked loop (attenuator still a scratch divider), closed loop with 0.2 V of differential input, gear, reltol=1e-3, trtol=20 and KLU, ran 250 ns in 504 CPU seconds: 2,158 accepted and 441 rejected time points, 13,547 Newton iterations and 459 s of device load. That is 34 CPU minutes per simulated us, about 0.2 CPU minutes per clock.

| Whole-modulator run | Clocks | CPU minutes at 34 per us |
|---|---|---|
| function, 32 warm-up and 256 recorded | 289 | 61 |
| power, 32 warm-up and 100 measured | 132 | 28 |
| swing, each of two per corner, 32 warm-up and 3 levels of 20 | 93 | 20 |

None of these fits the plan's 12 CPU minutes per run. The swing and power windows are cut to the least that their figures need. The function record keeps its 256 clocks, so the function bench is the longest single run of `signoff run` and sets its duration.

## Consequences

The whole-modulator decks set `.option method=gear reltol=1e-3 klu`, which overrides the configuration's tighter default for those decks only, because KLU breaks `.noise` and the block benches keep reltol=1e-4.

The operating point of the whole modulator does not converge (gmin and source stepping both fail, and ngspice falls back to a slow transient operating point), so every whole-modulator run starts with `uic` from `benches/start.inc`, which kicks both rings and presets the integrator, summing nodes, node A and vtune.

## With the gate-pair sampler

The sampler that drives separate gate pairs has 59 transistors instead of 29, so the whole modulator gained about 1,100 transistors. With `.option method=gear reltol=2e-3 trtol=20 klu` and a largest step of Ts/16, the power testbench at typ (132 clocks, 0.825 us) took about 51 CPU minutes on a machine with six other ngspice runs, about 60 CPU minutes per simulated microsecond including about one minute of parsing and operating point. That tolerance stopped most runs with timestep too small (design note "Whole-modulator solver settings"), so the decks now use reltol=1e-3 (benches/pins.inc), which costs more.

## Rates of the stopped runs

No whole-modulator run has completed with the present circuits (design note "Whole-modulator solver settings"), so these rates come from runs that stopped, one ngspice thread each, on a machine running six to eight other jobs. Each includes about one minute of parsing and operating point.

| Function deck options | Simulated before the stop | CPU minutes | CPU minutes per us |
|---|---|---|---|
| gear, reltol=2e-3, trtol=20, KLU, cshunt=1e-17 | 300.6 ns | 26.0 | 86 |
| gear, reltol=2e-3, trtol=20, Sparse 1.3 | 275.6 ns | 46.7 | 170 |
| gear, reltol=1e-3, trtol=20, Sparse 1.3 | 255.5 ns | 48.0 | 188 |

KLU is about twice as fast as Sparse 1.3 on this netlist. At 86 CPU minutes per microsecond the 177-clock function record (1.1 us) would take about 95 CPU minutes, more than the function testbench's 90-minute limit, so its windows must be cut once a run completes.
