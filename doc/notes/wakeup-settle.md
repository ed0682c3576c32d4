# Wake-up settling

After pd falls, the reference amplifier starts from its tail resistor, the cascoded mirrors follow, and the frequency-locked loop pulls vtune from its power-down preset (or from 0 V) to the lock point. The wake-up testbench measures, from the falling edge of pd, when each of these quantities last leaves a band of 1% around its final value:

| Figure | Quantity |
|---|---|
| settle_bias_us | ota bias current (ib_ota) |
| settle_cm_us | integrator output common mode |
| settle_vbp1_us, settle_vbn1_us | push and pull current of a DAC1 unit, set by vbp1 and vbn1 |
| settle_vbpe_us, settle_vbne_us | push and pull current of an ELD unit, set by vbpe and vbne |
| settle_ring31_us, settle_ring7_us | ring31 and assistant ring7 frequency, period by period |
| settle_us | the worst of these over both vtune starts |

The gate lines are judged by the unit current that they set, because 1% of current is about 0.9 mV on vbp1, far less than 1% of its voltage (6 mV). Each line pair carries 59 DAC units, as in the modulator.

## Results

The table gives the printed figures in us, each the worst of the start from 0 V and the start from the preset. The runs used plain ngspice with the same model, corner and option lines as signoff, and the V-to-I with 14.8 kOhm of degeneration.

| Corner | bias | cm | vbp1 | vbn1 | vbpe | vbne | ring31 | ring7 | settle_us |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.284 | 0.247 | 0.326 | 0.259 | 0.388 | 0.305 | 0.597 | 0.723 | 0.723 |
| slow_cold | 0.388 | 0.348 | 0.414 | 0.364 | 0.484 | 0.358 | 0.758 | still moving | withheld |

At typ the figure is within the 1 us limit. At slow_cold the row is missed: the assistant ring7, started from 0 V, last left its band 0.96 us after release, but the mean of its last four periods was still 0.89% above the mean of the four before, so the testbench reports it as unsettled and prints no settle_us. The run at fast_hot was ended from outside during its second start. Its first start (from 0 V) gave 0.70 us for ring31 and 0.73 us for ring7, read from the rise times in its log by the same rules, and no figure for the other quantities.

With the new DAC gate-line masters, every unit current is within 1% 0.26 to 0.48 us after release, so the gate lines are not the slowest quantity at typ or slow_cold.

## Dead time after release

No block current flows for about 120 ns after release at typ (ib_ota is 0.7 uA 150 ns after release), then the bias current settles within 0.28 us. This dead time comes first in every settle figure.

## Assistant ring period ripple

In steady state the assistant ring7 period moves by about 1% from one period to the next (standard deviation 0.6%, 39.8 to 40.7 MHz at typ), while ring31 moves by 0.13% and the replica ring7 in the bias block by 0.2%. Its period-by-period frequency therefore touches the 1% band long after its mean has settled, and its settle figure is set by this ripple. The outputs of its V-to-I (astartp, astartn) carry about 9 mV of ripple. The cause was not isolated. The V-to-I inputs of the assistant come from the attenuator, a source of about 16 kOhm, where the replica sits on vref, so kickback from the V-to-I input pair into the attenuator is the first suspect. Charge-pump steps on the shared bias lines are the second.

## Replica frequency at lock

At typ the replica ring7 ran at 42.4 MHz after lock (a count of 3.7), against the 40 MHz (3.5) that the pump ratio should give. This was seen with the V-to-I degeneration of 18.1 kOhm and was not checked after it changed.

## Preset far from lock

With the V-to-I degeneration of 18.1 kOhm, vtune locked at 0.405 V at typ while the power-down preset holds it at 0.6 V. From the preset, vtune overshot to 0.72 V about 0.2 us after release and then crept down with a time constant of 100 to 150 ns. In that run (reltol=1e-4, 1.3 us window) ring31 settled in 0.85 us and ring7 in 1.05 us from the preset, against 0.60 us and 0.92 us from 0 V. With the later degeneration of 14.8 kOhm the preset start settled faster than the start from 0 V at typ (0.50 and 0.66 us). A preset near the lock point would shorten the start from the preset at every corner.
