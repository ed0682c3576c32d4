* Phase sampler

.subckt sampler ph clk bit pd vdd vss

* power-down header
* The header feeds both input stages, both slave pull-ups and the both-low
* branch of the compare, so every node that could follow a floating ring phase
* loses its supply in power-down.
XM01 vddg pd vdd vdd sg13_lv_pmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ long, 14 nA off at fast_hot

* first flip-flop, input stage
XM1A x1s ph vddg vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pull-up centres the threshold for a reduced ring swing
XM1B x1 clk x1s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM1C x1 ph vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small load on the ring phase

* first flip-flop, precharged stage
XM1D y1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM1E y1 x1 ys vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast discharge sets the hold margin of the second flip-flop

* first flip-flop, output stage
XM1G q1n y1 vddg vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM1H q1n clk q1s vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM1J q1s y1 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* second flip-flop, input stage
XM2A x2s q1n vddg vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as the first flip-flop to match clock-to-q
XM2B x2 clk x2s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2C x2 q1n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* second flip-flop, precharged stage
XM2D y2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM2E y2 x2 ys vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* shared evaluation foot
XM02 ys clk vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* second flip-flop, output stage
XM2G q2 y2 vddg vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM2H q2 clk q2s vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM2J q2s y2 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* compare the two samples
* diff = q1n xnor q2 = q1 xor q2. The pass pair pulls diff to the lower of q1n
* and q2 when they differ. With the clock high, y1 is q1 and y2 is q2n, so the
* y stack pulls diff up only when q1n and q2 are both high, and it is off while
* y1 and y2 precharge. On a held one q1n and q2 move together, so no branch
* pulls diff low during the change.
XM31 diff q1n q2 vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ narrow, matches the falling-sample case to the rising one
XM32 diff q2 q1n vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM33 dp q1n vddg vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ wide against the header resistance
XM34 diff q2 dp vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM35 dy y1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ narrow, matches the rising-sample case to the falling one
XM36 diff y2 dy vdd sg13_lv_pmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
XM37 diff pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds same at vdd in power-down

* output buffer
XM41 same diff vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM42 same diff vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ sets the rise delay against the fall delay
XM43 bit same vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ long, 25 nA off at fast_hot, 100 ps edges into eight DAC units
XM44 bit same vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u
C1 bit vss 10f $ wire load estimate

.ends sampler
