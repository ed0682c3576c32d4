# Finger width and mirror ratios

## PMOS fingers wider than about 12 um

A PMOS of W/L 60/0.5 drawn as one finger carried 0.76 uA where six 10 um fingers carried 161 uA at the same bias (slow_cold, Vsg 0.6 V). A sweep of one-finger devices at typ showed the current per micron falling above 12 um (17% low at 20 um, 63% low at 30 um), while NMOS devices scaled normally up to 20 um. The kit's PMOS model is not valid for such fingers. Every device in these blocks therefore uses fingers of 10 um or less.

## Mirror ratios and finger width

When the tail (MT) and the second-stage sinks (M7P, M7N) were first redrawn with 9 um and 10 um fingers against the 4 um bias diode MB0, the tail carried 104 uA instead of 90 uA and M6 carried 819 uA instead of 500 uA. The operating point then settled in a false state with both outputs at 1.04 V, the CMFB current at its limit and the input devices out of saturation. Every NMOS mirror device is now built from 4 um fingers of the 10 uA unit (MT with 9 fingers, M7P and M7N with 50), and the operating point is back at 0.616 V output common mode at typ.

The false state shows that the common-mode loop has a second equilibrium once a current ratio is far off. The start-up testbench shows the integrator leaving a cold start and power-down into the right state, and the start-up note gives the faults that it found.
