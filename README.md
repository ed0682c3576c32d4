# iron-vane

iron-vane is a continuous-time VCO-assisted sigma-delta ADC macro on IHP SG13G2. An active-RC integrator drives a 31-cell ring-VCO quantizer, whose own phase integration adds the second order of noise shaping, so one integrator gives NTF = (1 - z^-1)^2. A 3-bit assistant quantizer, a 7-cell ring of the same cells, digitizes an attenuated copy of the input, and its code is fed back beside the main code, so the main ring sees only the residue. The macro targets 70 dB peak SNDR in 625 kHz at a 160 MHz clock (OSR 128), from 1.08 to 1.32 V and -40 to 125 C, with power-down and a defined wake-up.

```
 vinp/vinn --Rin--+--[ OTA + Cint ]-- vint --Ra--+-- node A -------[ vtoi ]--[ ring31 ]--[ 31 samplers ]-- d1[30:0]
                  |                              |                                              |
                  +<-- DAC1 (31 units) <---------|----------------------------------------------+
                  +<-- DAC3 (7 x 4 units) <------|---------------+                              |
                                                 +<-- ELD (31 units) <--------------------------+
                                                 +<-- DAC2 (7 x 4 units) <---+ d2[6:0]
 vinp/vinn --[ attenuator ]--[ vtoi ]--[ ring7 ]--[ 7 samplers ]-- d2[6:0]
 vref, clk, pd --[ bias: reference, mirrors, frequency-locked varactor control ]-- every block
```

The output word is Y = ones(d1) + 4 ones(d2), with d2 taken one clock earlier, in 0 to 59. The decimator that filters Y by sinc3 and decimates by 128 is not built yet. The block interfaces and the operating point are in doc/blocks.md, and the design review and its coverage in doc/design_review.rst.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | Differential input, 1.0 Vppd full scale, common mode 0.75 V |
| vref | in | 0.6 V reference from outside |
| clk | in | 160 MHz clock |
| pd | in | Power-down, active high |
| d1[30:0] | out | Main quantizer bits, one per ring phase |
| d2[6:0] | out | Assistant quantizer bits |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |

## Results

Every figure below comes from the schematic (no layout is drawn yet). Unless the row says otherwise, it comes from the clean-clone CI run (`signoff run`) of the commit that reworded the loops time-out, at the kit's typical, slow_cold and fast_hot corners. The power-down figures are at 125 C, as the specification states. signoff/pending lists every row that is not met yet, with its reason, and `make test` prints it.

| Row | Limit | typ | slow_cold | fast_hot | Bench | State |
|---|---|---|---|---|---|---|
| OTA phase margin | >= 55 deg | 72.2 | 76.4 | 69.4 | ota | met |
| Telescopic saturation margin | >= 50 mV | 72.9 | 67.8 | 58.0 with an ideal 10 uA bias; fails with the bias block's 11.6 uA | ota | met at typ and slow_cold with an ideal 10 uA bias, fails at fast_hot with the bias block |
| Telescopic saturation margin at 1.08/1.32 V and -40/125 C, ideal 10 uA | >= 50 mV | -149 | -144 | -149 | ota | fails at 1.08 V and 125 C with every process (worst crossing shown) |
| In-band thermal noise, estimate from .noise | <= 35 uVrms | 24.3 | 22.2 | 29.1 | noise | met |
| Power-down current at 125 C | <= 10 uA | 2.67 | 0.81 | 8.90 | powerdown | met (clean-clone CI run of the commit that added the ring presets) |
| Worst phase margin of CMFB, reference amplifier and frequency lock | >= 45 deg | 61.8 | 64.3 | 57.4 | loops | met |
| DAC pair second harmonic, estimate | <= -74 dBc | -91.9 | -88.0 | -90.1 | glitch | met |
| Ring31 rest count | 13.5 to 17.5 | no value, the testbench's vtune presets no longer match the lock | | | vco_tuning | open |
| Wake-up settle | <= 1.0 us | no value: the assistant ring7 was still moving at the end of the window | fails: the assistant ring7 was still moving 1 us after release | no value, as at typ | wakeup | open, fails at slow_cold (`signoff sim` runs and the clean-clone CI run of the one-start testbench) |
| Edges running after release, ring31 and replica ring7 | <= 1 | 1 and 1 | 1 and 1 | 1 and 1 | wakeup | met (clean-clone CI run of commit ca088da) |
| Edges running after release, assistant ring7 | <= 1 | 1 | 1 | 1 | wakeup | met (clean-clone CI run of the commit that added the ring presets) |
| SINAD after sinc3 by 8, -3 dBFS | >= 50 dB | no value, the run stops at 181 ns | | | function | open |
| Supply power, zero input, 100 clocks | <= 8.5 mW | no value, the run stops at 93 ns | | | power | open |
| Swing ratio and transfer error | see the specification | no value, a run stops at 93 ns | no value, a run stops at 47 ns | no value, a run stops at 311 ns | swing | open |
| Model rows (SNDR, model agreement) | see the specification | | | | model | not built |

Every whole-modulator transient stops with timestep too small on a NaN Newton iterate (design note "Whole-modulator solver settings" in doc/notes), so no whole-modulator figure comes from the present circuits. The loop model fitted to the unit_flip testbench at typ predicts 58.9 dB for the function record and a largest NTF pole radius of 0.65 (design note "Sub-clock loop model"). The OTA's integrator-path lag is about 0.35 Ts against the plan's 0.07 Ts, and its flicker noise is printed apart from the thermal row. A stopped function run simulated at about 86 CPU minutes per microsecond (design note "Simulation speed of the whole modulator").

## Commands

| Command | What it does |
|---|---|
| `make modulator` | Runs the whole modulator at typ and prints its figures |
| `make test` | Runs the pytest suite, prints signoff/pending, then `signoff run` on each configuration in signoff/ |

`make test` needs Python 3 with the packages of requirements.txt, ngspice with the IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`. The project needs `signoff` and does not contain it. Only a run whose last line is SIGNOFF PASS is signed off. Until every row of signoff/pending is closed, the verdict is SIGNOFF OPEN.

Other targets: `make levels` writes the level netlists from scripts/make_levels.py, and `make loop` prints the loop coefficients and NTF poles.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit per block, and the generated level netlists |
| benches/ | ngspice testbenches, one per figure group |
| measure/ | Python measurements that the benches call |
| scripts/ | Loop coefficients and the level netlist generator |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Block interfaces, design review and design notes |
| tests/ | pytest suite, with its own inputs in tests/cases/ |
