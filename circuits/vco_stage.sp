* VCO stage

.subckt vco_stage in out bp bn vtune vdd vss

* starved inverter
xmps sp bp vdd vdd sg13_lv_pmos w=4u l=0.25u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ four fingers of the vtoi diode, short for a light startp load
xmp out in sp vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ wide switch keeps count linear in current
xmn out in sn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ wide switch keeps count linear in current
xmns sn bn vss vss sg13_lv_nmos w=1.5u l=0.25u ng=3 ad=0.36p as=0.36p pd=3.44u ps=3.44u $ three fingers of the vtoi diode, short for a light startn load

* varactor
* Bulk stays on vss, so the device is an inversion-mode capacitor. With
* source, drain and bulk tied together the frequency folds near vtune = 0.8 V.
xmvar vtune out vtune vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3 um2 for about 2x tuning

.ends vco_stage
