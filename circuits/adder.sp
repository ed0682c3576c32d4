* Resistor adder
.subckt adder vintp vintn ap an vss

* series resistors
XRAP vintp ap vss rppd w=1u l=19.2u b=0  $ 5 kOhm
XRAN vintn an vss rppd w=1u l=19.2u b=0  $ 5 kOhm

* node-A pole
* No capacitor is placed. The drains of the 59 ELD and DAC2 units, about
* 0.31 pF per side, already put the pole near 0.24 Ts (fitted to unit_flip), and the loop model
* gives its best function record with the pole that short.

* wire load estimate
CWAP ap vss 15f
CWAN an vss 15f
.ends
