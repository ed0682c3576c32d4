* Ring of 7 stages

.subckt ring7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 bp bn vtune pd vdd vss

* stages
xstage0 ph0 ph1 bp bn vtune vdd vss vco_stage
xstage1 ph1 ph2 bp bn vtune vdd vss vco_stage
xstage2 ph2 ph3 bp bn vtune vdd vss vco_stage
xstage3 ph3 ph4 bp bn vtune vdd vss vco_stage
xstage4 ph4 ph5 bp bn vtune vdd vss vco_stage
xstage5 ph5 ph6 bp bn vtune vdd vss vco_stage
xstage6 ph6 ph0 bp bn vtune vdd vss vco_stage

* power-down preset
* With the starving devices off, the phases would drift to one level, from
* which a ring can start with three edges. In power-down even phases are
* held low and odd ones high, which leaves one edge, at the stage from
* ph6 to ph0. Both switches have the same drain area, so odd and even
* phases load alike.
xmpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, static
xmpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, static
xmset0 ph0 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, low in power-down
xmset1 ph1 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, high in power-down
xmset2 ph2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset3 ph3 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset4 ph4 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset5 ph5 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset6 ph6 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* phase wires
cwire0 ph0 vss 1.5f $ wire load estimate
cwire1 ph1 vss 1.5f $ wire load estimate
cwire2 ph2 vss 1.5f $ wire load estimate
cwire3 ph3 vss 1.5f $ wire load estimate
cwire4 ph4 vss 1.5f $ wire load estimate
cwire5 ph5 vss 1.5f $ wire load estimate
cwire6 ph6 vss 1.5f $ wire load estimate

* control lines
cwbp bp vss 6f $ wire load estimate
cwbn bn vss 6f $ wire load estimate
cwvt vtune vss 6f $ wire load estimate

.ends ring7
