* Ring of 31 stages

.subckt ring31 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 bp bn vtune pd vdd vss

* stages
xstage0 ph0 ph1 bp bn vtune vdd vss vco_stage
xstage1 ph1 ph2 bp bn vtune vdd vss vco_stage
xstage2 ph2 ph3 bp bn vtune vdd vss vco_stage
xstage3 ph3 ph4 bp bn vtune vdd vss vco_stage
xstage4 ph4 ph5 bp bn vtune vdd vss vco_stage
xstage5 ph5 ph6 bp bn vtune vdd vss vco_stage
xstage6 ph6 ph7 bp bn vtune vdd vss vco_stage
xstage7 ph7 ph8 bp bn vtune vdd vss vco_stage
xstage8 ph8 ph9 bp bn vtune vdd vss vco_stage
xstage9 ph9 ph10 bp bn vtune vdd vss vco_stage
xstage10 ph10 ph11 bp bn vtune vdd vss vco_stage
xstage11 ph11 ph12 bp bn vtune vdd vss vco_stage
xstage12 ph12 ph13 bp bn vtune vdd vss vco_stage
xstage13 ph13 ph14 bp bn vtune vdd vss vco_stage
xstage14 ph14 ph15 bp bn vtune vdd vss vco_stage
xstage15 ph15 ph16 bp bn vtune vdd vss vco_stage
xstage16 ph16 ph17 bp bn vtune vdd vss vco_stage
xstage17 ph17 ph18 bp bn vtune vdd vss vco_stage
xstage18 ph18 ph19 bp bn vtune vdd vss vco_stage
xstage19 ph19 ph20 bp bn vtune vdd vss vco_stage
xstage20 ph20 ph21 bp bn vtune vdd vss vco_stage
xstage21 ph21 ph22 bp bn vtune vdd vss vco_stage
xstage22 ph22 ph23 bp bn vtune vdd vss vco_stage
xstage23 ph23 ph24 bp bn vtune vdd vss vco_stage
xstage24 ph24 ph25 bp bn vtune vdd vss vco_stage
xstage25 ph25 ph26 bp bn vtune vdd vss vco_stage
xstage26 ph26 ph27 bp bn vtune vdd vss vco_stage
xstage27 ph27 ph28 bp bn vtune vdd vss vco_stage
xstage28 ph28 ph29 bp bn vtune vdd vss vco_stage
xstage29 ph29 ph30 bp bn vtune vdd vss vco_stage
xstage30 ph30 ph0 bp bn vtune vdd vss vco_stage

* power-down preset
* With the starving devices off, the phases would drift to one level, from
* which a ring can start with three edges. In power-down even phases are
* held low and odd ones high, which leaves one edge, at the stage from
* ph30 to ph0. Both switches have the same drain area, so odd and even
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
xmset7 ph7 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset8 ph8 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset9 ph9 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset10 ph10 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset11 ph11 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset12 ph12 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset13 ph13 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset14 ph14 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset15 ph15 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset16 ph16 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset17 ph17 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset18 ph18 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset19 ph19 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset20 ph20 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset21 ph21 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset22 ph22 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset23 ph23 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset24 ph24 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset25 ph25 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset26 ph26 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset27 ph27 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset28 ph28 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset29 ph29 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmset30 ph30 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* phase wires
cwire0 ph0 vss 1.5f $ wire load estimate
cwire1 ph1 vss 1.5f $ wire load estimate
cwire2 ph2 vss 1.5f $ wire load estimate
cwire3 ph3 vss 1.5f $ wire load estimate
cwire4 ph4 vss 1.5f $ wire load estimate
cwire5 ph5 vss 1.5f $ wire load estimate
cwire6 ph6 vss 1.5f $ wire load estimate
cwire7 ph7 vss 1.5f $ wire load estimate
cwire8 ph8 vss 1.5f $ wire load estimate
cwire9 ph9 vss 1.5f $ wire load estimate
cwire10 ph10 vss 1.5f $ wire load estimate
cwire11 ph11 vss 1.5f $ wire load estimate
cwire12 ph12 vss 1.5f $ wire load estimate
cwire13 ph13 vss 1.5f $ wire load estimate
cwire14 ph14 vss 1.5f $ wire load estimate
cwire15 ph15 vss 1.5f $ wire load estimate
cwire16 ph16 vss 1.5f $ wire load estimate
cwire17 ph17 vss 1.5f $ wire load estimate
cwire18 ph18 vss 1.5f $ wire load estimate
cwire19 ph19 vss 1.5f $ wire load estimate
cwire20 ph20 vss 1.5f $ wire load estimate
cwire21 ph21 vss 1.5f $ wire load estimate
cwire22 ph22 vss 1.5f $ wire load estimate
cwire23 ph23 vss 1.5f $ wire load estimate
cwire24 ph24 vss 1.5f $ wire load estimate
cwire25 ph25 vss 1.5f $ wire load estimate
cwire26 ph26 vss 1.5f $ wire load estimate
cwire27 ph27 vss 1.5f $ wire load estimate
cwire28 ph28 vss 1.5f $ wire load estimate
cwire29 ph29 vss 1.5f $ wire load estimate
cwire30 ph30 vss 1.5f $ wire load estimate

* control lines
cwbp bp vss 20f $ wire load estimate
cwbn bn vss 20f $ wire load estimate
cwvt vtune vss 20f $ wire load estimate

.ends ring31
