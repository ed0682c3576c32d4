* Active-RC integrator
.subckt integrator vinp vinn sump sumn outp outn vcmref ibias pd vdd vss

* input resistors
XRIP vinp sump vss rppd w=2u l=19.1u b=0  $ 2.5 kOhm
XRIN vinn sumn vss rppd w=2u l=19.1u b=0  $ 2.5 kOhm

* integrating capacitors
* The ideal value is 4.17 pF. About 12% of each DAC charge leaks into Rin while the summing
* nodes swing, so the capacitors are cut to keep the 25 mV step of the coefficient rule.
XCIP sump outn cap_cmim w=49.1u l=49.1u  $ 3.63 pF, one DAC1 flip moves node A 25 mV at typ (measured)
XCIN sumn outp cap_cmim w=49.1u l=49.1u  $ 3.63 pF, one DAC1 flip moves node A 25 mV at typ (measured)

* amplifier
XOTA sump sumn outp outn vcmref ibias pd vdd vss ota

* wire load estimate
CWSP sump vss 30f
CWSN sumn vss 30f
CWOP outp vss 20f
CWON outn vss 20f
.ends
