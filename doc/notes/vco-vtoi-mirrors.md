# V-to-I mirror ratios

The V-to-I holds each side of the degeneration resistor at its input with a local amplifier, so the resistor current is (inp - inn) / Rdeg whatever the gm of the devices. A copy of the n-side current is subtracted from a fixed 30 uA, which gives an output between zero and 30 uA for any input, plus a 2.5 uA floor that keeps the ring running.

## Narrow and unequal mirror devices

The first version sized its NMOS mirrors by width alone (2.5 um, 4 um and 6.5 um against a 2 um diode) and its output diode as 0.25 um fingers against 0.5 um starving fingers. At zero input the starving current was 64 uA where 41 uA was intended, and the top of the range was only 1.9 times the rest current. The sinks read 13.6, 23.5 and 43.2 uA against 12.5, 20 and 32.5 uA, so the error grew with width. Every mirror now uses fingers of one width (0.5 um for the NMOS sinks, 1 um for the PMOS), and the output diodes use the starving devices' own finger width.

## Floor not reached

With the subtracted current (43.2 uA after the width error) larger than the two sinks together (37.1 uA), the output never reached zero for a large negative input and the ring current stayed at 16.4 uA at -1.2 V instead of the floor. The fixed current is now 30 uA against two sinks of 17.5 uA, so the floor is reached with 5 uA to spare for channel-length errors.

## Rest current over the corners

The rest current is the difference of two mirrored currents (the fixed 30 uA less the 17.5 uA n-side copy), so a small error in either is about twice as large in the result. Operating points of the V-to-I with an ideal 10 uA bias gave these branch currents.

| Corner | Fixed 30 uA (xmk) | n-side sink (xmsn) | Its copy (xm8n) | Output with floor | Nominal |
|---|---|---|---|---|---|
| slow_cold | 30.3 uA | 18.1 uA | 18.2 uA | 14.2 uA | 15 uA |
| typ | 32.6 uA | 18.4 uA | 18.2 uA | 17.2 uA | 15 uA |
| fast_hot | 34.4 uA | 18.8 uA | 18.2 uA | 19.8 uA | 15 uA |

The largest error is in xmk. Its drain sits on the PMOS diode at about 0.7 V, the sinks sit near 0.6 V, and the bias diode sits at 0.43 V, and channel-length modulation at L = 1 um is the likely cause of the 1 to 15% that xmk gains over the corners. The frequency-locked loop takes out the effect on the rest count, but Kc falls as the rest current rises, and at slow_cold the range below rest ends near -0.2 V (see the note on count compression). Holding the drains of xmk and xm8n at the sinks' 0.6 V (a cascode, or a longer channel for the whole NMOS family) would remove most of the spread. It has not been tried.
