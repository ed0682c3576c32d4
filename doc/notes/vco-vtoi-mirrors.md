# V-to-I mirror ratios

The V-to-I holds each side of the degeneration resistor at its input with a local amplifier, so the resistor current is (inp - inn) / Rdeg whatever the gm of the devices. A copy of the n-side current is subtracted from a fixed 30 uA, which gives an output between zero and 30 uA for any input, plus a 2.5 uA floor that keeps the ring running.

## Narrow and unequal mirror devices

The first version sized its NMOS mirrors by width alone (2.5 um, 4 um and 6.5 um against a 2 um diode) and its output diode as 0.25 um fingers against 0.5 um starving fingers. At zero input the starving current was 64 uA where 41 uA was intended, and the top of the range was only 1.9 times the rest current. The sinks read 13.6, 23.5 and 43.2 uA against 12.5, 20 and 32.5 uA, so the error grew with width. Every mirror now uses fingers of one width (0.5 um for the NMOS sinks, 1 um for the PMOS), and the output diodes use the starving devices' own finger width.

## Floor not reached

With the subtracted current (43.2 uA after the width error) larger than the two sinks together (37.1 uA), the output never reached zero for a large negative input and the ring current stayed at 16.4 uA at -1.2 V instead of the floor. The fixed current is now 30 uA against sinks of 15 and 20 uA, so the floor is reached with 5 uA to spare for channel-length errors.
