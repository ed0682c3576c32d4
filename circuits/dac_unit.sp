* DAC unit
.subckt dac_unit bitp bitpb bitn bitnb outp outn vbp vbn vdd vss

* The switch gates come from the sampler, one complementary pair for each
* switch pair. The PMOS gates cross low and the NMOS gates high, so neither
* half ever has both switches off.

* push half
* At 1.08 V and a 0.75 V output the source and its switch share 0.33 V, so the switch runs
* in triode with gate at vss and the source is sized for vdsat under 0.2 V.
XMPS ps vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 18 um2 for matching, vdsat 0.18 V slow and cold
XMPP outp bitpb ps vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ 35 mV drop at 4.17 uA
XMPN outn bitp ps vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ 35 mV drop at 4.17 uA

* pull half
XMNS ns vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ long and strongly inverted for noise and matching
XMNP outp bitnb ns vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ saturated, so it cascodes the sink
XMNN outn bitn ns vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ saturated, so it cascodes the sink
.ends
