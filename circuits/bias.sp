* Bias and frequency lock

.subckt bias vref clk pd ib_ota ib_v31 ib_v7 vbp1 vbn1 vbpe vbne vcmref vtune vdd vss

* power-down inverter
xmpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* amplifier tail from a resistor, so the loop needs no start-up circuit
xmth th pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrt th tb vss rppd w=0.5u l=175u b=0 $ about 8 uA
xmtd tb tb vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt tail tb vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reference amplifier
xm1 va vref tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion, tail room at 0.6 V
xm2 d2 rtop tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm3 d2 d2 vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4 va d2 vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcc va vdd cap_cmim w=34u l=34u $ dominant pole

* reference current
* The driver runs in strong inversion to keep the loop gain of the second
* stage low. Its short copy must see the same drain voltage, so xmcc, whose
* gate sits on nsrc, holds the copy's drain near rtop.
xmdrv rtop va vdd vdd sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ vov about 0.25 V
xrb rtop vss vss rppd w=1u l=233u b=0 $ 60 kOhm, Iref = vref / 60 kOhm
xmc cd va vdd vdd sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of xmdrv
xmcc nref nsrc cd cd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ own well, vsg near 0.45 V puts cd near 0.6 V
xmndc nref vnc nsrc vss sg13_lv_nmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xmnd nsrc nref vss vss sg13_lv_nmos w=12u l=2u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u $ 0.83 uA per finger in every nmos mirror

* common-mode reference
xrcm rtop vcmref vss rppd w=0.5u l=40u b=0 $ 20 kOhm
xccm vcmref vss cap_cmim w=25u l=25u $ keeps kickback from the CMFB pair off rtop

* pmos master, low-voltage cascode
xmnm snm nref vss vss sg13_lv_nmos w=12u l=2u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xmnmc vpm vnc snm vss sg13_lv_nmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xmpm vpmc vpm vdd vdd sg13_lv_pmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u $ 0.83 uA per 1 um finger in every pmos mirror, small for a fast vpm
xmpmc vpm vpc vpmc vdd sg13_lv_pmos w=12u l=0.25u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u

* cascode gates
xmncb sncb nref vss vss sg13_lv_nmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmncbc vpc vnc sncb vss sg13_lv_nmos w=6u l=0.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmcb vpc vpc vdd vdd sg13_lv_pmos w=6u l=8u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ weak diode at 5 uA sets about 0.27 V across the pmos masters
* The nmos cascode gate takes its current from the driver's gate, not from
* the cascoded masters, which could not start without it.
xmfn vnc va vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 5 uA
xmnc vnc vnc vss vss sg13_lv_nmos w=3u l=8u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ weak diode at 5 uA sets about 0.16 V across the nmos masters

* block currents, 10 uA each
xmo0 so0 vpm vdd vdd sg13_lv_pmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xmoc0 ib_ota vpc so0 vdd sg13_lv_pmos w=12u l=0.25u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xmo1 so1 vpm vdd vdd sg13_lv_pmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xmoc1 ib_v31 vpc so1 vdd sg13_lv_pmos w=12u l=0.25u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xmo2 so2 vpm vdd vdd sg13_lv_pmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xmoc2 ib_v7 vpc so2 vdd sg13_lv_pmos w=12u l=0.25u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xmo3 so3 vpm vdd vdd sg13_lv_pmos w=12u l=0.5u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u
xmoc3 ib_rep vpc so3 vdd sg13_lv_pmos w=12u l=0.25u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u

* DAC1 gate lines, eight units of 4.17 uA
* Each line holds the gates of 59 units, about 6 pF on the pmos line. A master
* of one unit took about 1 us to charge them after power-down, so each master
* is eight units wide and carries eight unit currents.
xmf1 sf1 vpm vdd vdd sg13_lv_pmos w=40u l=0.5u ng=40 ad=7.6p as=8.2p pd=55.2u ps=58.2u $ 33.3 uA
xmfc1 vbn1 vpc sf1 vdd sg13_lv_pmos w=40u l=0.25u ng=40 ad=7.6p as=8.2p pd=55.2u ps=58.2u
xmdn1 vbn1 vbn1 vss vss sg13_lv_nmos w=8u l=8u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ eight DAC unit sinks
xmsp1 ssp1 nref vss vss sg13_lv_nmos w=40u l=2u ng=40 ad=7.6p as=8.2p pd=55.2u ps=58.2u $ 33.3 uA
xmspc1 vbp1 vnc ssp1 vss sg13_lv_nmos w=40u l=0.5u ng=40 ad=7.6p as=8.2p pd=55.2u ps=58.2u
xmdp1 vbp1 vbp1 vdd vdd sg13_lv_pmos w=48u l=3u ng=8 ad=9.12p as=10.2p pd=57.52u ps=64.72u $ eight DAC unit sources

* ELD gate lines, sixteen units of 1.09 uA
* The same 59-unit load on a quarter of the current, so sixteen units. The
* unit current gives kd near 1.0 at the ring's 47 counts/V.
xmfe sfe vpm vdd vdd sg13_lv_pmos w=21u l=0.5u ng=21 ad=3.99p as=4.29p pd=28.98u ps=30.78u $ 17.5 uA
xmfce vbne vpc sfe vdd sg13_lv_pmos w=21u l=0.25u ng=21 ad=3.99p as=4.29p pd=28.98u ps=30.78u
xmdne vbne vbne vss vss sg13_lv_nmos w=16u l=8u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u $ sixteen DAC unit sinks
xmspe sspe nref vss vss sg13_lv_nmos w=21u l=2u ng=21 ad=3.99p as=4.29p pd=28.98u ps=30.78u $ 17.5 uA
xmspce vbpe vnc sspe vss sg13_lv_nmos w=21u l=0.5u ng=21 ad=3.99p as=4.29p pd=28.98u ps=30.78u
xmdpe vbpe vbpe vdd vdd sg13_lv_pmos w=96u l=3u ng=16 ad=18.24p as=19.32p pd=115.04u ps=124.04u $ sixteen DAC unit sources

* replica of the assistant quantizer
* The replica inputs sit on the vref pin, which is valid before release, so
* the replica amplifiers never start with dead inputs.
xvrep vref vref rbp rbn ib_rep pd vdd vss vtoi fingers=5
xrrep rph0 rph1 rph2 rph3 rph4 rph5 rph6 rbp rbn vtune pd vdd vss ring7
xsrep0 rph0 clk rbit0 rgp0 rgpb0 rgn0 rgnb0 pd vdd vss sampler
xsrep1 rph1 clk rbit1 rgp1 rgpb1 rgn1 rgnb1 pd vdd vss sampler
xsrep2 rph2 clk rbit2 rgp2 rgpb2 rgn2 rgnb2 pd vdd vss sampler
xsrep3 rph3 clk rbit3 rgp3 rgpb3 rgn3 rgnb3 pd vdd vss sampler
xsrep4 rph4 clk rbit4 rgp4 rgpb4 rgn4 rgnb4 pd vdd vss sampler
xsrep5 rph5 clk rbit5 rgp5 rgpb5 rgn5 rgnb5 pd vdd vss sampler
xsrep6 rph6 clk rbit6 rgp6 rgpb6 rgn6 rgnb6 pd vdd vss sampler

* charge pump, one 5 uA unit per replica bit against 3.5 units
* A high bit sinks its unit from vpump, which lowers vtune and adds varactor
* capacitance, so a fast replica slows down.
xmr sr vpm vdd vdd sg13_lv_pmos w=21u l=0.5u ng=21 ad=4.14p as=4.14p pd=30.28u ps=30.28u
xmrc vpump vpc sr vdd sg13_lv_pmos w=21u l=0.25u ng=21 ad=4.14p as=4.14p pd=30.28u ps=30.28u
xmu0 su0 nref vss vss sg13_lv_nmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmuc0 cu0 vnc su0 vss sg13_lv_nmos w=6u l=0.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmua0 vpump rbit0 cu0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmub0 vdd rbitb0 cu0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip0 rbitb0 rbit0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmin0 rbitb0 rbit0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmu1 su1 nref vss vss sg13_lv_nmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmuc1 cu1 vnc su1 vss sg13_lv_nmos w=6u l=0.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmua1 vpump rbit1 cu1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmub1 vdd rbitb1 cu1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip1 rbitb1 rbit1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmin1 rbitb1 rbit1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmu2 su2 nref vss vss sg13_lv_nmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmuc2 cu2 vnc su2 vss sg13_lv_nmos w=6u l=0.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmua2 vpump rbit2 cu2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmub2 vdd rbitb2 cu2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip2 rbitb2 rbit2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmin2 rbitb2 rbit2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmu3 su3 nref vss vss sg13_lv_nmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmuc3 cu3 vnc su3 vss sg13_lv_nmos w=6u l=0.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmua3 vpump rbit3 cu3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmub3 vdd rbitb3 cu3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip3 rbitb3 rbit3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmin3 rbitb3 rbit3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmu4 su4 nref vss vss sg13_lv_nmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmuc4 cu4 vnc su4 vss sg13_lv_nmos w=6u l=0.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmua4 vpump rbit4 cu4 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmub4 vdd rbitb4 cu4 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip4 rbitb4 rbit4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmin4 rbitb4 rbit4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmu5 su5 nref vss vss sg13_lv_nmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmuc5 cu5 vnc su5 vss sg13_lv_nmos w=6u l=0.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmua5 vpump rbit5 cu5 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmub5 vdd rbitb5 cu5 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip5 rbitb5 rbit5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmin5 rbitb5 rbit5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmu6 su6 nref vss vss sg13_lv_nmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmuc6 cu6 vnc su6 vss sg13_lv_nmos w=6u l=0.5u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
xmua6 vpump rbit6 cu6 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmub6 vdd rbitb6 cu6 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmip6 rbitb6 rbit6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmin6 rbitb6 rbit6 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* loop filter
xcf vpump vss cap_cmim w=31u l=31u $ 1.5 pF, loop time constant near 60 ns
xrs vpump vtune vss rppd w=0.5u l=39u b=0 $ 20 kOhm with xc2 cuts the pump ripple at fs/2
xc2 vtune vss cap_cmim w=18u l=18u

* vtune preset in power-down
xmh h1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmd1 vpre vpre h1 h1 sg13_lv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ two equal diodes put vpre near vdd/2
xmd2 f1 f1 vpre vpre sg13_lv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmf f1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsw vpump pd vpre vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* power-down clamps
xmoff1 va pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff2 vpm pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff3 vpc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff4 vbp1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff5 vbpe pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff6 nref pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff10 vnc pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff7 vbn1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff8 vbne pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoff9 tb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire load estimate
cwvbp1 vbp1 vss 100f
cwvbn1 vbn1 vss 100f
cwvbpe vbpe vss 100f
cwvbne vbne vss 100f
cwvpm vpm vss 30f
cwnref nref vss 30f
cwvpc vpc vss 30f
cwclk clk vss 20f

.ends bias
