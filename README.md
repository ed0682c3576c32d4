# iron-vane

iron-vane is a continuous-time VCO-assisted sigma-delta ADC macro on IHP SG13G2. A first-order active-RC loop around a 31-cell ring-VCO quantizer gives second-order noise shaping, and a 3-bit assistant ring quantizer digitizes the input directly so that the main ring sees only the residue. It targets 70 dB peak SNDR in 625 kHz at a 160 MHz clock, from 1.08 to 1.32 V and -40 to 125 C, with power-down and a defined wake-up.

The blocks are being built on transistors. Their interfaces are in doc/blocks.md, and rows that are not met yet stand in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make modulator` | Runs the whole modulator at typ and prints its figures |
| `make test` | Runs the pytest suite, prints signoff/pending, then `signoff run` on each configuration in signoff/ |

`make test` needs the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off.
