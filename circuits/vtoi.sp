* Degenerated V-to-I

.subckt vtoi inp inn startp startn ibias pd vdd vss fingers=1

* The parameter fingers sets the output diodes against the ring's starving
* devices. The default suits ring31. The ring7 instances take fingers=5.

* power-down inverter
xmpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bias diodes
xmb0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u $ 2.5 uA per 0.5 um finger in every nmos mirror
xmb1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ 2.5 uA per 1 um finger in every pmos mirror
xmb2 vbp ibias vss vss sg13_lv_nmos w=1u l=1u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u

* error amplifier, p side
xmtp tailp ibias vss vss sg13_lv_nmos w=1u l=1u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
xm3p op inp tailp vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion, tail room at 0.4 V input
xm4p mp xp tailp vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm7p mp mp vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm6p op mp vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlp op vbp vdd vdd sg13_lv_pmos w=0.4u l=4u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 0.25 uA holds op high when the pair starves
xccp op vdd cap_cmim w=7u l=7u $ dominant pole, 80 fF

* error amplifier, n side
xmtn tailn ibias vss vss sg13_lv_nmos w=1u l=1u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
xm3n on inn tailn vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion, tail room at 0.4 V input
xm4n mn xn tailn vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm7n mn mn vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm6n on mn vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmln on vbp vdd vdd sg13_lv_pmos w=0.4u l=4u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 0.25 uA holds on high when the pair starves
xccn on vdd cap_cmim w=7u l=7u $ dominant pole, 80 fF

* degeneration
* The loops hold xp at inp and xn at inn, so the resistor current is exactly
* (inp - inn) / Rdeg. The rest point sits below the middle of the range,
* because the ring count bends over at high current. The ring7 instances
* share the rest current, and the lock range at slow_cold keeps it near 15 uA.
xmsp xp ibias vss vss sg13_lv_nmos w=3.5u l=1u ng=7 ad=0.74p as=0.74p pd=6.96u ps=6.96u $ 17.5 uA, covers the range below rest with margin
xmsn xn ibias vss vss sg13_lv_nmos w=3.5u l=1u ng=7 ad=0.74p as=0.74p pd=6.96u ps=6.96u $ 17.5 uA, the range above rest
xm5p xp op vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm5n xn on vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xrdeg xp xn vss rppd w=0.5u l=28.8u b=0 $ 14.8 kOhm, 40 counts/V on ring31 at typ

* subtract from the full range
* A copy of the n-side current is taken from a fixed 30 uA, so the remainder
* rises with inp - inn and stays between zero and 30 uA whatever the input.
* The p-side sink exceeds 30 - 17.5 uA, so the floor is reached first.
xm8n tsub on vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ copy of xm5n
xmk tsub ibias vss vss sg13_lv_nmos w=6u l=1u ng=12 ad=1.14p as=1.29p pd=10.56u ps=12.16u $ 30 uA, top of the range
xmdt tsub tsub vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ same density as xm5n

* output diodes with the floor current
xmqt startn tsub vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmfl startn vbp vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2.5 uA keeps the ring above one count
xmdn startn startn vss vss sg13_lv_nmos w=0.5u l=0.25u m={fingers} ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one finger of the starving nmos
xmq3 startp startn vss vss sg13_lv_nmos w=0.5u l=0.25u m={3*fingers} ad=0.17p as=0.17p pd=1.68u ps=1.68u $ three times the diode current for a fast startp
xmdp startp startp vdd vdd sg13_lv_pmos w=1u l=0.25u m={4*fingers} ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one finger of the starving pmos

* power-down clamps
xmoff1 ibias pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff2 startn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff3 startp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff4 op pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff5 on pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff6 vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff7 tsub pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire load estimate
cwxp xp vss 5f
cwxn xn vss 5f
cwsn startn vss 10f
cwsp startp vss 10f

.ends vtoi
