# Block interfaces

The modulator is built from the leaf subcircuits below, one file each under `circuits/`. Two level netlists, `quantizer_main.sp` and `quantizer_aux.sp`, and the top level `modulator.sp` connect them. You can simulate every leaf on its own with the kit's `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `cap_cmim`, and every file gives each MOS its junction areas and each long net an estimated wire load.

## Operating point

| Quantity | Value | Set by |
|---|---|---|
| Supply | 1.2 V (1.08 to 1.32 V) | pin vdd |
| Clock | 160 MHz, Ts = 6.25 ns | pin clk |
| Input common mode | 0.75 V | the driving source |
| Integrator output common mode | 0.6 V | ota CMFB, reference in the bias block |
| Node A common mode | 0.6 V | integrator output through Ra |
| Reference current | 10 uA = vref / 60 kOhm | bias reference amplifier |
| DAC1 unit current | 4.17 uA push and pull | bias lines vbp1, vbn1 |
| ELD unit current | 1.09 uA, kd about 1.06 at the ring's gain | bias lines vbpe, vbne |
| Main ring rest frequency | 40 MHz (count 15.5) | vtoi31 rest current, FLL |
| Assistant ring rest frequency | 40 MHz (count 3.5) | vtoi7 rest current, FLL |
| Main gain Kc | 47 to 53 counts/V at node A at typ | vtoi31 degeneration |
| Assistant gain | 6 counts/V at the macro input | attenuator and vtoi7 |

A count is the number of sampler bits that are 1 in one clock. A ring of N stages running at f gives 2 N f / fs transitions per clock, so both rings give 31 x 0.5 = 15.5 and 7 x 0.5 = 3.5 at 40 MHz.

## Bias convention

A pin named `ibias` takes a current from the bias block, which sources it from a cascoded PMOS mirror. The receiving block sinks it through its own diode-connected NMOS to vss. Every `ibias` carries 10 uA.

The DAC units receive gate voltages instead (`vbp`, `vbn`), because 118 units share them. The bias block makes each pair with diode-connected devices of exactly the unit's source sizes, so the unit current is a mirror ratio of Iref.

In power-down (`pd` high) every current is off, the gate lines park at their off rails (vbp at vdd, vbn at vss), the ota outputs park at vss, vtune is preset to mid-range, every ring holds its even phases low and its odd phases high, which leaves one edge to run at release, and every sampler bit is held low.

## Leaves

| Block | Ports | Function |
|---|---|---|
| ota | inp inn outp outn vcmref ibias pd vdd vss | Telescopic NMOS-input first stage, common-source second stage, Miller compensation, continuous-time CMFB to vcmref. outp rises with inp. |
| integrator | vinp vinn sump sumn outp outn vcmref ibias pd vdd vss | Rin from vinp to sump and vinn to sumn, Cint from sump to outn and sumn to outp, and the ota with inp = sump. The differential output outp - outn rises with vinp - vinn. |
| adder | vintp vintn ap an vss | Ra from each integrator output to node A. The node-A pole comes from the DAC drains on node A, with no capacitor of its own. |
| attenuator | vinp vinn outp outn vss | Differential rppd divider that keeps the 0.75 V common mode. |
| vtoi | inp inn startp startn ibias pd vdd vss | Degenerated V-to-I. startp and startn are the gate voltages of the ring's PMOS and NMOS starving devices. The ring frequency rises with inp - inn. ring31 can pass fs/2 at large node-A inputs, because its clamp is not built yet (signoff/pending). |
| vco_stage | in out bp bn vtune vdd vss | Current-starved inverter with a MOS varactor from out to vtune. |
| ring31, ring7 | ph0 ... phN-1 bp bn vtune pd vdd vss | N vco_stage cells in a ring. In power-down a minimum switch on each phase holds even phases low and odd phases high, so the ring starts with one edge, at the stage from phN-1 to ph0. |
| sampler | ph clk bit bitp bitpb bitn bitnb pd vdd vss | Decides ph xor s in a clocked comparator, where s is the previous phase sample, so bit = q(n) xor q(n-1). bit is the logic output for the d pin. bitp, bitpb drive the PMOS switches and bitn, bitnb the NMOS switches of its DAC units, each pair making before it breaks. Every output is at the code of zero in power-down. |
| dac_unit | bitp bitpb bitn bitnb outp outn vbp vbn vdd vss | Push-pull NRZ unit with its switch gates from the sampler. With the bit high it sources the unit current into outp and sinks it from outn, and the reverse with the bit low, so its common-mode current is zero. |
| bias | vref clk pd ib_ota ib_v31 ib_v7 vbp1 vbn1 vbpe vbne vcmref vtune vdd vss | Reference amplifier forcing vref across 60 kOhm, cascoded mirrors, power-down, and the frequency-locked loop. vcmref is the 0.6 V reference of the ota CMFB. |
| clock_buffer | clk clkbuf pd vdd vss | Tapered buffer for the samplers. clkbuf is low in power-down. |

## Loop wiring

The DAC units sit in the quantizer netlists beside their samplers, and each takes the four gate lines of its bit.

| Path | Units | From | Into |
|---|---|---|---|
| DAC1 | 31 dac_unit on vbp1, vbn1 | sampler k of quantizer_main | outp to sumn, outn to sump |
| DAC3 | 7 x 4 dac_unit on vbp1, vbn1 | sampler k of quantizer_aux | outp to sumn, outn to sump |
| ELD | 31 dac_unit on vbpe, vbne | sampler k of quantizer_main | outp to an, outn to ap |
| DAC2 | 7 x 4 dac_unit on vbpe, vbne | sampler k of quantizer_aux | outp to an, outn to ap |

A high bit therefore lowers node A, which lowers the ring frequency. That is the sign of negative feedback for every path.

## Frequency-locked loop

A replica ring7 in the bias block runs at the assistant's rest current, with its own seven samplers on the buffered clock. Each replica bit drives one charge-pump unit on vtune, against a reference of 3.5 units, so the replica's mean count settles at 3.5 (40 MHz) at typ and fast_hot. At slow_cold it runs to the top of the varactor range and has not settled 1 us after release. vtune drives the varactors of every ring. The ring frequency falls monotonically as the varactor capacitance rises, so the loop keeps one sign over the whole vtune range.
