# OTA bandwidth

The plan budgets a loaded GBW near 300 MHz. The ota testbench measures the gain from the ota's input pins to its output pins with every load in place, and the unity-gain frequency of the loop.

| Corner | GBW (MHz) | Loop unity gain (MHz) | Phase margin (deg) | DC gain (dB) |
|---|---|---|---|---|
| typ | 107 | 90 | 74.5 | 67.1 |
| slow_cold | 126 | 108 | 78.2 | 67.3 |
| fast_hot | 85 | 70 | 72.0 | 64.2 |

The GBW budget is not met.

## Cause

The second stage must run in strong inversion (gm/Id about 4.6) to place the first-stage output for the headroom (see the second-stage note), so 500 uA per side gives only 2.5 mS. The load that the stage drives through Cint is the summing-node capacitance, about 0.8 pF (the 60 um2 input devices and 59 DAC units), plus the adder, the sense network and M7. The non-dominant pole therefore sits near 300 MHz, and 0.3 pF of Miller capacitance is needed for 55 degrees at fast_hot with the common-mode loop also above 50 degrees. With 0.25 pF the differential margin was 59 degrees at fast_hot but the common-mode loop fell to 46 degrees.

## Effect

A slower integrator leaks part of each DAC charge into Rin while the summing nodes swing (about 10 mV peak for one DAC1 flip). With Cint at the ideal 4.17 pF one DAC1 flip moved node A by 22.0 mV at typ instead of 25 mV. Cint was cut to 3.63 pF to restore 25 mV at typ (see the integrator coefficient note). A faster ota would shrink this loss and its spread over corners.

The OTA draws 1.37 mA at typ (1.65 mW, ibias included), inside the 1.8 mW budget. The o1 clamp of the start-up note costs 1 dB of dc gain at fast_hot. More second-stage current is the direct way to more bandwidth.
