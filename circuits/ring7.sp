* Ring of 7 stages

.subckt ring7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 bp bn vtune vdd vss

* stages
xstage0 ph0 ph1 bp bn vtune vdd vss vco_stage
xstage1 ph1 ph2 bp bn vtune vdd vss vco_stage
xstage2 ph2 ph3 bp bn vtune vdd vss vco_stage
xstage3 ph3 ph4 bp bn vtune vdd vss vco_stage
xstage4 ph4 ph5 bp bn vtune vdd vss vco_stage
xstage5 ph5 ph6 bp bn vtune vdd vss vco_stage
xstage6 ph6 ph0 bp bn vtune vdd vss vco_stage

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
