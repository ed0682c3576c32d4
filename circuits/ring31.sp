* Ring of 31 stages

.subckt ring31 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 bp bn vtune vdd vss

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
