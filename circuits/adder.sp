* Resistor adder
.subckt adder vintp vintn ap an vss

* series resistors
XRAP vintp ap vss rppd w=1u l=19.2u b=0  $ 5 kOhm
XRAN vintn an vss rppd w=1u l=19.2u b=0  $ 5 kOhm

* node-A capacitors
XCAP ap vss cap_cmim w=20u l=20u  $ 0.6 pF, Ra CA near Ts/2
XCAN an vss cap_cmim w=20u l=20u  $ 0.6 pF, Ra CA near Ts/2

* wire load estimate
CWAP ap vss 15f
CWAN an vss 15f
.ends
