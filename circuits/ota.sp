* Two-stage OTA
.subckt ota inp inn outp outn vcmref ibias pd vdd vss

* power-down complement
XMPDP pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum size, static
XMPDN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static

* bias diode, 10 uA unit
* Every NMOS mirror is built from 4 um fingers of this unit, so the ratios hold.
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ unit density for every NMOS mirror

* tail and input pair
XMT tail ibias vss vss sg13_lv_nmos w=36u l=1u ng=9 ad=7.44p as=7.44p pd=43.72u ps=43.72u  $ 9 units, 90 uA
XM1P x1p inp tail vss sg13_lv_nmos w=14u l=4.3u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u  $ 60 um2 for flicker, strong inversion lowers the tail
XM1N x1n inn tail vss sg13_lv_nmos w=14u l=4.3u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u  $ 60 um2 for flicker, strong inversion lowers the tail

* cascodes
XMNCP o1p vbnc x1p vss sg13_lv_nmos w=60u l=0.5u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u  $ weak inversion for low vdsat
XMNCN o1n vbnc x1n vss sg13_lv_nmos w=60u l=0.5u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u  $ weak inversion for low vdsat
XMPCP o1p vbpc p1p vdd sg13_lv_pmos w=60u l=0.3u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u  $ weak inversion for low vdsat
XMPCN o1n vbpc p1n vdd sg13_lv_pmos w=60u l=0.3u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u  $ weak inversion for low vdsat

* PMOS loads, 2.55 units
XMPLP p1p vbp vdd vdd sg13_lv_pmos w=76.5u l=0.5u ng=10 ad=14.54p as=16.83p pd=80.3u ps=96.2u  $ ratio trimmed so the CM current sits mid-range
XMPLN p1n vbp vdd vdd sg13_lv_pmos w=76.5u l=0.5u ng=10 ad=14.54p as=16.83p pd=80.3u ps=96.2u  $ ratio trimmed so the CM current sits mid-range

* common-mode current into the cascode sources
* The CMFB current is steered into x1 rather than into the PMOS loads, so it takes no room
* from the stack. Its devices are small to keep the vcmfb pole fast, at a cost in flicker noise.
XMPXP x1p vcmfb vdd vdd sg13_lv_pmos w=2.3u l=0.5u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u  $ 2.3x MCD1, balances MC1 and MC2 at the 10.5 uA needed
XMPXN x1n vcmfb vdd vdd sg13_lv_pmos w=2.3u l=0.5u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u  $ 2.3x MCD1, balances MC1 and MC2 at the 10.5 uA needed

* load bias with cascode replica
* Both replicas run at three units, so vbp and vbpc slew as fast as the ibias line at start-up
* and the loads never lag the tail.
XMBP bpd vbp vdd vdd sg13_lv_pmos w=90u l=0.5u ng=12 ad=17.1p as=19.35p pd=94.56u ps=110.2u  $ three load units
XMBK vbp vbpc bpd vdd sg13_lv_pmos w=45u l=0.3u ng=6 ad=8.55p as=10.8p pd=47.28u ps=62.88u  $ matches the load drain voltage
XMBPK vbp vbnc bpc vss sg13_lv_nmos w=6u l=0.5u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u  $ keeps MBPS near the diode vds
XMBPS bpc ibias vss vss sg13_lv_nmos w=12u l=1u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u  $ three units

* PMOS cascode bias
* The replica is 8x denser than MPC, so the load vds gains a PTAT part that follows its vdsat.
XRP vdd rpb vss rppd w=3u l=28.9u b=0  $ 75 mV of the load vds at 30 uA
XMRP vbpc vbpc rpb vdd sg13_lv_pmos w=7.5u l=0.3u ng=3 ad=1.8p as=1.8p pd=11.44u ps=11.44u  $ 8x MPC density
XMRPK vbpc vbnc rpc vss sg13_lv_nmos w=6u l=0.5u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u  $ same as MBPK
XMRPS rpc ibias vss vss sg13_lv_nmos w=12u l=1u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u  $ three units

* NMOS cascode bias referred to the tail
* vbnc rides on the tail node, so the input vds holds whatever the input common mode is.
XMRNS vbnc vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=4 ad=5.7p as=7.95p pd=31.52u ps=47.12u  $ 10 uA into the tail
XMRN vbnc vbnc rnb vss sg13_lv_nmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ strong inversion adds a PTAT part
XRX rnb tail vss rppd w=1u l=23.1u b=0  $ 60 mV of the input vds

* replica start-up
* vbp needs vbnc through MBPK and vbnc needs vbp through MRNS, so all three replicas can rest
* with no current, and power-down parks them in exactly that state. MSU conducts only while
* vbpc sits above vbnc, which never happens once biased. MSUS opens the path in power-down.
XMSU vbp vbpc su vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pulls vbnc up and vbp down after release
XMSUS su pdb vbnc vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ switch, long for low leakage in power-down

* first-stage output clamp
* In an overload the whole tail flows into one side, and without the clamp o1 falls to about
* 80 mV, dragging the tail and vbnc down with it. MCL holds o1 near 0.4 V so that the stack
* stays biased and comes back within a few clocks. It sits at the edge of conduction at fast_hot,
* so it has minimum length, which leaks least here at low drain voltage and is strongest at high.
XMCLP vdd vbnc o1p vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ 3 um lets o1 collapse at slow_cold, 10 um costs 1 dB of gain at fast_hot
XMCLN vdd vbnc o1n vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ 3 um lets o1 collapse at slow_cold, 10 um costs 1 dB of gain at fast_hot

* level shift to the second stage
* The follower drop falls with temperature faster than M6's Vsg, so the first-stage output
* moves up at fast and hot together with the tail node.
XMFP vdd o1p g6p vss sg13_lv_nmos w=24u l=0.3u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ weak inversion, about 40 uA
XMFN vdd o1n g6n vss sg13_lv_nmos w=24u l=0.3u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ weak inversion, about 40 uA
XMFSP g6p ibias vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 4 units
XMFSN g6n ibias vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 4 units

* PMOS common-source stage
XM6P outp g6p vdd vdd sg13_lv_pmos w=28u l=0.3u ng=8 ad=5.32p as=6.37p pd=31.04u ps=38.64u  $ strong inversion sets the first-stage output
XM6N outn g6n vdd vdd sg13_lv_pmos w=28u l=0.3u ng=8 ad=5.32p as=6.37p pd=31.04u ps=38.64u  $ strong inversion sets the first-stage output
XM7P outp ibias vss vss sg13_lv_nmos w=200u l=1u ng=50 ad=38p as=39.2p pd=219u ps=227.6u  $ 50 units, 500 uA
XM7N outn ibias vss vss sg13_lv_nmos w=200u l=1u ng=50 ad=38p as=39.2p pd=219u ps=227.6u  $ 50 units, 500 uA

* Miller compensation
XRZP o1p zp vss rppd w=1u l=9.46u b=0  $ zero above the unity-gain frequency
XRZN o1n zn vss rppd w=1u l=9.46u b=0  $ zero above the unity-gain frequency
XCCP zp outp cap_cmim w=14.1u l=14.1u  $ 0.3 pF for 55 degrees at fast_hot with the CM loop above 50
XCCN zn outn cap_cmim w=14.1u l=14.1u  $ 0.3 pF for 55 degrees at fast_hot with the CM loop above 50

* common-mode sense
XRSP outp cm vss rppd w=1u l=97u b=0  $ 25 kOhm, light load on the outputs
XRSN outn cm vss rppd w=1u l=97u b=0  $ 25 kOhm, light load on the outputs
XCSP outp cm cap_cmim w=10u l=10u  $ bypass for the CM loop
XCSN outn cm cap_cmim w=10u l=10u  $ bypass for the CM loop

* common-mode amplifier
XMCT cmt ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ one unit
XMC1 vcmfb cm cmt vss sg13_lv_nmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  $ near weak inversion for tail room at 0.6 V
XMC2 cmr vcmref cmt vss sg13_lv_nmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  $ near weak inversion for tail room at 0.6 V
XMCD1 vcmfb vcmfb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small gate load for a fast CM loop
XMCD2 cmr cmr vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ same as MCD1 to balance the pair

* power-down clamps
XMBOFF ibias pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static clamp
XMOFF1 vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static clamp
XMOFF2 vcmfb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static clamp
XMOFF3 cmr pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static clamp
XMOFF4 g6p pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static clamp
XMOFF5 g6n pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static clamp
XMOFF6 vbpc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static clamp
XMOFF7 vbnc pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static clamp

* output park
XMPKP outp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static clamp
XMPKN outn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum size, static clamp

* wire load estimate
CWOP outp vss 10f
CWON outn vss 10f
CW1P o1p vss 3f
CW1N o1n vss 3f
CWB ibias vss 20f
.ends
