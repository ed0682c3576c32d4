# Sampler compare stage

The compare stage below belongs to the 29-transistor sampler. The present sampler compares the phase with the previous sample before the clock edge, as the note on DAC switch gate pairs describes.

The compare stage of the lean sampler turns the two samples into `diff` = q1 xor q2. It must reach both rails in every sample state and must not glitch while a bit stays high, when both samples change on the same clock edge. The design is described in the note on the lean sampler. The versions below failed on the way, all measured with the sampler check testbench at typ.

## PMOS pass compare

What failed: a four-device compare of q1n and q2 (two PMOS pass devices and an NMOS stack) with a weak restoring NMOS gave a clock-to-bit rise delay of 613 ps and a bit rise of 575 ps after clock edge 5.

Cause: with both samples low, the compare output is driven only by a PMOS passing a low level. It stopped at 0.6 V, above the threshold of the output stage, so the restoring device never turned on.

Fix: every state must have a full-swing path. The both-high state of the final compare gets its pull-up from the y nodes of the flip-flops.

## Inverted sample in a transmission-gate compare

What failed: a transmission-gate compare whose select pair was q1n and an inverted copy q1 gave toggle dips of 14 mV to 19 mV, against 3.2 mV for the 39-transistor design.

Cause: q1 lags q1n by one inverter delay. On a held one both samples rise together, and during the lag the transmission gate, still selected by the old q1, passes the rising q2 to the compare output.

Fix: no branch of the final compare depends on a signal that lags the samples.

## Output pull-up on the gated supply

What failed: with the power-down header shared by the input stages and the output pull-up, the toggle dip was 28 mV.

Cause: when the clock falls, the input stages recharge their nodes through the header, and the gated supply drops by 30 mV. A high bit follows it through the output PMOS.

Fix: the output stage runs from vdd. Power-down acts through XM37 and the header on the input side only.

## Second flip-flop fed from the inverted sample

What failed: feeding the second flip-flop from q1, so that the compare sees q1n and q2n, gave toggle dips of 7.6 mV to 12.8 mV, depending on the slave sizes.

Cause: on a held one, q1n and q2n then move in opposite directions. A slave output falls from the clock edge but rises only after its y node has discharged, so both samples are low for about 75 ps and the both-low branch pulls the compare output up.

Fix: the second flip-flop takes q1n, so both samples move in the same direction through identical slaves.

## Compare driving the output stage directly

What failed: with the same-direction samples but the compare output driving a NOR output stage directly, the toggle dip was 5.1 mV to 8.0 mV in the testbench (4.8 mV for the second version with a 5 ps time step).

Cause: the compare node moved by 60 mV to 100 mV when both samples switched, through the gate and junction capacitance of the compare devices, and the gate-drain capacitance of the wide output devices carried that step into bit.

Fix: an inverter between `diff` and the output stage. The dip is now 0.45 mV, and the same figure was obtained with a 5 ps step.
