* Input attenuator

.subckt attenuator vinp vinn outp outn vss

* series arms, two units each
xrp1 vinp ap vss rppd w=1u l=38.8u b=0 $ 10 kOhm unit, same as the shunt units for ratio matching
xrp2 ap outp vss rppd w=1u l=38.8u b=0
xrn1 vinn an vss rppd w=1u l=38.8u b=0
xrn2 an outn vss rppd w=1u l=38.8u b=0

* shunt arm, five units
* The divider has no path to a supply, so the outputs keep the input common
* mode and the differential ratio is 50 / 90.
xrs1 outp s1 vss rppd w=1u l=38.8u b=0
xrs2 s1 s2 vss rppd w=1u l=38.8u b=0
xrs3 s2 s3 vss rppd w=1u l=38.8u b=0
xrs4 s3 s4 vss rppd w=1u l=38.8u b=0
xrs5 s4 outn vss rppd w=1u l=38.8u b=0

.ends attenuator
