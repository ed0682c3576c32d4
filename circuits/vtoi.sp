* Degenerated V-to-I

.subckt vtoi inp inn startp startn ibias pd vdd vss fingers=1

* sizes of the two rings
* fingers=5 selects the ring7 sizes: half the core current with twice the
* resistor, which keeps the counts per volt relative to rest, and output
* lines with about six times less current per stage than ring31. That ratio
* sets the ring31 rest count under the frequency lock.
.param ncore={fingers > 1 ? 8 : 16} nbleed={fingers > 1 ? 4 : 4} ntail={fingers > 1 ? 8 : 16} npass={fingers > 1 ? 4 : 8}
.param cn={fingers > 1 ? 3 : 18} dn={fingers > 1 ? 5 : 5} cp={fingers > 1 ? 4 : 18} dp={fingers > 1 ? 9 : 7}
.param nlim={fingers > 1 ? 4 : 9} lrdeg={fingers > 1 ? 50 : 25}
.param cmw={fingers > 1 ? 11u : 7.8u}
.param nfix={ncore+nbleed} nretn={cn*nbleed/npass} nretp={cp*nbleed/npass}
.param nlimp={2*npass} nlimc={2*cn} nlimq={2*cp}

* power-down inverter
xmpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, static
xmpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, static

* bias
xmb0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u $ 2.5 uA per 0.5 um finger in every nmos mirror
xmb2 vbp ibias vss vss sg13_lv_nmos w=1u l=1u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u $ 5 uA into the pmos diode
xmb1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ 2.5 uA per 1 um finger in every long pmos mirror
xmlr vlimp ibias foot vss sg13_lv_nmos w={nlim*0.5u} l=1u ng={nlim} ad={(nlim+1)*0.09p} as={(nlim+1)*0.09p} pd={(nlim+1)*0.86u} ps={(nlim+1)*0.86u} $ top of the range, 4.5 times rest for ring31 and 2 for ring7
xmld vlimp vlimp vdd vdd sg13_lv_pmos w=2u l=0.25u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two limiter fingers clamp one pass finger at 22.5 uA
xmlq vlimn vbp vdd vdd sg13_lv_pmos w={nlim*1u} l=1u ng={nlim} ad={(nlim+1)*0.18p} as={(nlim+1)*0.18p} pd={(nlim+1)*1.36u} ps={(nlim+1)*1.36u} $ same current as xmlr
xmle vlimn vlimn vss vss sg13_lv_nmos w=1u l=0.25u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u $ the same for the nmos pass fingers

* power-down footer
* The tails and the limiter reference leak through the footer in power-down
* instead of at full drain voltage. It was 0.3 uA of each instance at fast_hot.
xmft foot pdb vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=3.06p pd=21.4u ps=24.1u $ about 2 mV at 100 uA

* p side amplifier
xmtp tailp ibias foot vss sg13_lv_nmos w={ntail*0.5u} l=1u ng={ntail} ad={(ntail+1)*0.09p} as={(ntail+1)*0.09p} pd={(ntail+1)*0.86u} ps={(ntail+1)*0.86u} $ 40 uA for ring31, sets the loop speed at low count
xm3p op inp tailp vss sg13_lv_nmos w=4u l=0.25u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 4 um for tail room near 0.4 V input, 2 um made the loop ring at rest
xm4p mp xp tailp vss sg13_lv_nmos w=4u l=0.25u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ matches the input device
xm7p mp mp vdd vdd sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ short load, no compensation capacitor
xm6p op mp vdd vdd sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches the load diode

* n side amplifier
xmtn tailn ibias foot vss sg13_lv_nmos w={ntail*0.5u} l=1u ng={ntail} ad={(ntail+1)*0.09p} as={(ntail+1)*0.09p} pd={(ntail+1)*0.86u} ps={(ntail+1)*0.86u} $ as xmtp
xm3n on inn tailn vss sg13_lv_nmos w=4u l=0.25u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ as xm3p
xm4n mn xn tailn vss sg13_lv_nmos w=4u l=0.25u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ matches the input device
xm7n mn mn vdd vdd sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xm7p
xm6n on mn vdd vdd sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches the load diode

* degeneration
* The loops hold xp at inp and xn at inn, so the resistor carries
* (inp - inn) / Rdeg. Each pass device carries the rest current, the
* resistor current and a fixed bleed, which keeps its gm and the loop fast
* at low count. The output lines give the bleed back through fixed sources.
xmsp xp ibias vss vss sg13_lv_nmos w={nfix*0.5u} l=1u ng={nfix} ad={(nfix+1)*0.09p} as={(nfix+1)*0.09p} pd={(nfix+1)*0.86u} ps={(nfix+1)*0.86u} $ rest 40 uA plus 10 uA bleed
xmlp lp vlimp vdd vdd sg13_lv_pmos w={nlimp*1u} l=0.25u ng={nlimp} ad={(nlimp+1)*0.18p} as={(nlimp+1)*0.18p} pd={(nlimp+1)*1.36u} ps={(nlimp+1)*1.36u} $ limiter, two fingers per pass finger to save headroom
xm5p xp op lp vdd sg13_lv_pmos w={npass*1u} l=0.25u ng={npass} ad={(npass+1)*0.18p} as={(npass+1)*0.18p} pd={(npass+1)*1.36u} ps={(npass+1)*1.36u} $ 5 uA per finger at rest
xmsn xn vbp vdd vdd sg13_lv_pmos w={nfix*1u} l=1u ng={nfix} ad={(nfix+1)*0.18p} as={(nfix+1)*0.18p} pd={(nfix+1)*1.36u} ps={(nfix+1)*1.36u} $ same as xmsp
xm5n xn on ln vss sg13_lv_nmos w={npass*0.5u} l=0.25u ng={npass} ad={(npass+1)*0.09p} as={(npass+1)*0.09p} pd={(npass+1)*0.86u} ps={(npass+1)*0.86u} $ same density as xmcp
xmln ln vlimn vss vss sg13_lv_nmos w={nlimp*0.5u} l=0.25u ng={nlimp} ad={(nlimp+1)*0.09p} as={(nlimp+1)*0.09p} pd={(nlimp+1)*0.86u} ps={(nlimp+1)*0.86u} $ limiter, as xmlp
xrdeg xp xn vss rppd w=1u l={lrdeg*1u} b=0 $ 6.4 kOhm for ring31, near 45 counts/V at rest

* Miller compensation of both loops
* Without it each local loop peaked by 10 to 25 dB near 1 GHz. The ring7
* instances need twice the capacitor for their larger resistor.
xcmp op xp cap_cmim w={cmw} l={cmw}
xcmn on xn cap_cmim w={cmw} l={cmw}

* startn line
xmlc lc vlimp vdd vdd sg13_lv_pmos w={nlimc*1u} l=0.25u ng={nlimc} ad={(nlimc+1)*0.18p} as={(nlimc+1)*0.18p} pd={(nlimc+1)*1.36u} ps={(nlimc+1)*1.36u} $ limiter at the density of xmlp
xmcn startn op lc vdd sg13_lv_pmos w={cn*1u} l=0.25u ng={cn} ad={(cn+1)*0.18p} as={(cn+1)*0.18p} pd={(cn+1)*1.36u} ps={(cn+1)*1.36u} $ 18/8 of xm5p
xmdn startn startn vss vss sg13_lv_nmos w={dn*0.5u} l=0.25u ng={dn} ad={(dn+1)*0.09p} as={(dn+1)*0.09p} pd={(dn+1)*0.86u} ps={(dn+1)*0.86u} $ 90 uA at rest, 1.7 times a ring31 stage
xmrn startn ibias vss vss sg13_lv_nmos w={nretn*0.5u} l=1u ng={nretn} ad={(nretn+1)*0.09p} as={(nretn+1)*0.09p} pd={(nretn+1)*0.86u} ps={(nretn+1)*0.86u} $ takes back the copied bleed
xmfn startn vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ floor keeps the ring near one count

* startp line
* Driven from the n side in parallel with startn, so neither line waits
* for the other.
xmcp startp on lq vss sg13_lv_nmos w={cp*0.5u} l=0.25u ng={cp} ad={(cp+1)*0.09p} as={(cp+1)*0.09p} pd={(cp+1)*0.86u} ps={(cp+1)*0.86u} $ 18/8 of xm5n
xmlk lq vlimn vss vss sg13_lv_nmos w={nlimq*0.5u} l=0.25u ng={nlimq} ad={(nlimq+1)*0.09p} as={(nlimq+1)*0.09p} pd={(nlimq+1)*0.86u} ps={(nlimq+1)*0.86u} $ limiter at the density of xmln
xmdp startp startp vdd vdd sg13_lv_pmos w={dp*1u} l=0.25u ng={dp} ad={(dp+1)*0.18p} as={(dp+1)*0.18p} pd={(dp+1)*1.36u} ps={(dp+1)*1.36u} $ 90 uA at rest, 1.8 times a ring31 stage
xmrp startp vbp vdd vdd sg13_lv_pmos w={nretp*1u} l=1u ng={nretp} ad={(nretp+1)*0.18p} as={(nretp+1)*0.18p} pd={(nretp+1)*1.36u} ps={(nretp+1)*1.36u} $ takes back the copied bleed
xmfp startp ibias vss vss sg13_lv_nmos w=1u l=1u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u $ floor, as xmfn

* power-down clamps
* Minimum switches, each pulls its node to the rail that turns the device off.
xmoff1 ibias pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff2 startn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff3 startp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff4 op pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff5 on pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff6 vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff7 vlimp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff9 mp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ loads off, or xm6n mirrors the tail leak into the on clamp
xmoff10 mn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff8 vlimn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire load estimate
cwxp xp vss 5f
cwxn xn vss 5f
cwsn startn vss 10f
cwsp startp vss 10f

.ends vtoi
