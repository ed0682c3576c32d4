* Phase sampler

.subckt sampler ph clk bit bitp bitpb bitn bitnb pd vdd vss

* phase inverters on the gated supply
* Only these see the ring phase, so only they need the header, and a phase at
* mid-rail in power-down draws no current. Both comparator inputs come from
* matched inverters, so the kickback recovers alike on either side.
XM01 vddg pd vdd vdd sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long for 5 nA off at fast_hot, wide for the php high level at slow_cold
XM02 phn ph vddg vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1.5 um of gate on the ring phase
XM03 phn ph vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ threshold near mid-rail
XM04 php phn vddg vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twin of XM02
XM05 php phn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ twin of XM03
XM06 phn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, turns the input pair off in power-down
XM07 php pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twin of XM06

* swap the comparator inputs by the previous sample
* The comparator decides ph xor s, so the compare is out of the clock-to-DAC
* path and the phase is decided exactly once per clock.
XM08 ina sn php vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ full transmission gates, a lone NMOS left the input at 0.6 V
XM09 ina s php vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as the NMOS for equal kickback paths
XM10 ina s phn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XM08
XM11 ina sn phn vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XM09
XM12 inb s php vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XM08
XM13 inb sn php vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XM09
XM14 inb sn phn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XM08
XM15 inb s phn vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XM09

* sense amplifier
* oa falls when ina is above inb. Every node is precharged while the clock is
* low, so each decision starts from the same state and both sides time alike.
XM16 tail clk vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ decision in about 100 ps at typ
XM17 xa ina tail vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ rail inputs, sized for speed not offset
XM18 xb inb tail vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ twin of XM17
XM19 oa ob xa vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ regenerates into the NAND inputs
XM20 ob oa xb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twin of XM19
XM21 oa ob vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ restores the losing side to about 1 V
XM22 ob oa vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ twin of XM21
XM23 oa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge within the low half clock
XM24 ob clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ twin of XM23
XM25 xa clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, clears the previous decision
XM26 xb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twin of XM25

* NMOS switch gates, NAND latch
* bitn rises before bitnb falls on a rising bit and the reverse on a falling
* one, so both NMOS switches are on while the gates cross.
XM27 bitn oa vdd vdd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ long for 5 nA off at fast_hot with bitn low in power-down
XM28 bitn bitnb vdd vdd sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds only
XM29 bitn bitnb na vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ slow stacked fall keeps the crossing near 1 V
XM30 na oa vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as XM29
XM31 bitnb ob vdd vdd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ twin of XM27
XM32 bitnb bitn vdd vdd sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ twin of XM28
XM33 bitnb bitn nb vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ twin of XM29, 5 nA off at fast_hot in power-down
XM34 nb ob vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ twin of XM30

* hold the code of zero in power-down
* The clock buffer holds the clock low, so oa and ob are high and pulling
* bitn low sets the latch without a fight.
XM35 bitn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, nothing opposes it
XM36 bitnb vss vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ dummy, gives bitnb the load of XM35

* PMOS switch gates
* A fast fall and a slow rise put the crossing near 0 V, so both PMOS switches
* are on while the gates cross.
XM37 bitp bitnb vdd vdd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ long for 5 nA off at fast_hot with bitp low in power-down
XM38 bitp bitnb vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ faster than the PMOS into eight switch gates
XM39 bitpb bitn vdd vdd sg13_lv_pmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ twin of XM37
XM40 bitpb bitn vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ twin of XM38

* logic output and its complement
* The two inverters load bitnb and bitn alike and keep the mux below off the
* switch gates, where its load would move with s.
XM41 bit bitnb vdd vdd sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the pin wire and the mux only
XM42 bit bitnb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum
XM43 bitb bitn vdd vdd sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ twin of XM41
XM44 bitb bitn vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twin of XM42

* select the next phase sample, s xor bit
* The mux gives its complement, and the falling-edge flip-flop inverts it.
XM45 next s bit vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, a longer NMOS leaks more
XM46 next sn bit vdd sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, it leaks from bitb to bit in power-down
XM47 next sn bitb vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as XM45
XM48 next s bitb vdd sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as XM46

* store the phase sample on the falling clock edge
* s changes only while the clock is low, when the comparator is precharged
* and the latch holds, so the swap never disturbs a decision.
XM49 wx next vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, 3 ns to settle
XM50 wx clk wxs vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum
XM51 wxs next vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum
XM52 wy clk vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum
XM53 wy wx wys vdd sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, low leakage
XM54 wys clk vdd vdd sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, low leakage
XM55 s wy vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum
XM56 s wy ss vdd sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, 10 nA off at 0.5 um and 0.13 um
XM57 ss clk vdd vdd sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, low leakage
XM58 sn s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives four mux gates
XM59 sn s vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum

* wire load estimates
C1 bitp vss 10f
C2 bitpb vss 10f
C3 bitn vss 10f
C4 bitnb vss 10f

* start the operating point at the code of zero
* The latch and the phase memory are bistable while the clock is low. Without
* this the operating point of a lone sampler lands between the two states of
* the latch with 48 uA through it, and the whole-modulator operating point
* fails. A .nodeset was not enough for the whole modulator.
.ic v(bitn)=0 v(bitnb)=1 v(s)=0 v(wx)=0 v(wy)=1

.ends sampler
