* Phase sampler

.subckt sampler ph clk bit pd vdd vss

* power-down footer
* Every gated node floats high in power-down, so the output pull-up stack stays
* off and the ring phase may float without a current path.
XM01 pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, long for low leakage in power-down
XM02 pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM03 vssg pdb vss vss sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u $ carries the clock-edge discharge, leaks 7 nA/um at fast_hot

* first flip-flop, input stage
* Both flip-flops are true single-phase clock types. Their dynamic nodes need
* the running buffered clock with edges near 100 ps.
XM1A x1s ph vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pull-up centres the threshold for a reduced ring swing
XM1B x1 clk x1s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM1C x1 ph vssg vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small load on the ring phase

* first flip-flop, precharged stage
XM1D y1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM1E y1 x1 y1s vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast discharge sets the hold margin of the second flip-flop
XM1F y1s clk vssg vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* first flip-flop, output stage
XM1G q1n y1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM1H q1n clk q1s vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ weak pull-down limits the dip while y1 falls
XM1J q1s y1 vssg vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XM1K q1 q1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM1L q1 q1n vssg vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* second flip-flop, input stage
XM2A x2s q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as the first flip-flop to match clock-to-q
XM2B x2 clk x2s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2C x2 q1 vssg vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* second flip-flop, precharged stage
XM2D y2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM2E y2 x2 y2s vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM2F y2s clk vssg vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* second flip-flop, output stage
XM2G q2n y2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM2H q2n clk q2s vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XM2J q2s y2 vssg vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XM2K q2 q2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM2L q2 q2n vssg vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* compare the two samples
XM31 diff q1n dp vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM32 diff q2n dp vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM33 dp q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM34 dp q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM35 diff q1n dn1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM36 dn1 q2n vssg vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM37 diff q1 dn2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM38 dn2 q2 vssg vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM39 same diff vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2 ad=0.532p as=0.952p pd=3.56u ps=6.96u
XM3A same diff vssg vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u

* output gated by pd
XM41 bitp pd vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u $ stacked pair off in power-down cuts leakage
XM42 bit same bitp vdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u $ under 100 ps edges into eight DAC units
XM43 bit same vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u
XM44 bit pd vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u
C1 bit vss 10f $ wire load estimate

.ends sampler
