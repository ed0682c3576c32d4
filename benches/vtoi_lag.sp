* Node A to ring31 lag

* solver
* As in the tuning testbench, the replica pump nodes need a 1 TOhm shunt for
* the operating point at slow_cold with pd low.
.option klu rshunt=1e12

* supplies and references
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
vpds pds 0 pwl(0 0 1n 0)
rpd pds pd 1k

* clock with 100 ps edges, through the sampler clock buffer
vclks clks 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clks clk 100
xclk clk clkb pd vdd 0 clock_buffer

* bias block and its other loads
xbias vref clkb pd ib_ota ib_v31 ib_v7 vbp1 vbn1 vbpe vbne vcmref vtune vdd 0 bias
xlota ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl7 ib_v7 ib_v7 0 0 sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u

* node-A levels of counts 3.5, 15.5 and 27.5, from the tuning curve of each corner
.param lev3={vdd < 1.14 ? -0.215 : vdd > 1.26 ? -0.45 : -0.26}
.param lev15={vdd < 1.14 ? 0.04 : vdd > 1.26 ? -0.035 : 0.01}
.param lev27={vdd < 1.14 ? 0.4 : vdd > 1.26 ? 0.34 : 0.55}
.param dlev=0.05

* node A through 100 Ohm per side, common mode 0.6 V, 100 ps edges
* Two counts up and back at 15.5, down and back at 27.5 and up and back at
* 3.5. The moves between points leave 40 to 60 ns to settle, the longest
* into the low count. The first step waits 80 ns, because the ring and the
* lock still move after the start from .ic. measure.lag finds the steps on
* node A itself.
.param t1=80n t2=110n t3=140n t4=180n t5=210n t6=240n t7=300n t8=340n
.param lva={lev15} lvb={lev15 + dlev} lvc={lev27} lvd={lev27 - dlev} lve={lev3} lvf={lev3 + dlev}
vap aps 0 pwl(0 {0.6 + lva/2} {t1} {0.6 + lva/2} {t1 + 0.1n} {0.6 + lvb/2} {t2} {0.6 + lvb/2} {t2 + 0.1n} {0.6 + lva/2}
+ {t3} {0.6 + lva/2} {t3 + 0.1n} {0.6 + lvc/2} {t4} {0.6 + lvc/2} {t4 + 0.1n} {0.6 + lvd/2} {t5} {0.6 + lvd/2} {t5 + 0.1n} {0.6 + lvc/2}
+ {t6} {0.6 + lvc/2} {t6 + 0.1n} {0.6 + lve/2} {t7} {0.6 + lve/2} {t7 + 0.1n} {0.6 + lvf/2} {t8} {0.6 + lvf/2} {t8 + 0.1n} {0.6 + lve/2})
van ans 0 pwl(0 {0.6 - lva/2} {t1} {0.6 - lva/2} {t1 + 0.1n} {0.6 - lvb/2} {t2} {0.6 - lvb/2} {t2 + 0.1n} {0.6 - lva/2}
+ {t3} {0.6 - lva/2} {t3 + 0.1n} {0.6 - lvc/2} {t4} {0.6 - lvc/2} {t4 + 0.1n} {0.6 - lvd/2} {t5} {0.6 - lvd/2} {t5 + 0.1n} {0.6 - lvc/2}
+ {t6} {0.6 - lvc/2} {t6 + 0.1n} {0.6 - lve/2} {t7} {0.6 - lve/2} {t7 + 0.1n} {0.6 - lvf/2} {t8} {0.6 - lvf/2} {t8 + 0.1n} {0.6 - lve/2})
rap aps ap 100
ran ans an 100

* main quantizer, with the V-to-I supply on its own ammeter
vivtoi vdd vddv 0
xvtoi ap an startp startn ib_v31 pd vddv 0 vtoi
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 startp startn vtune pd vdd 0 ring31

* sampler inputs as the ring load
* With the clock held low a sampler switches only its input stage, which the
* tuning testbench found to give the rest count of 31 whole samplers.
.subckt sampler_input ph pd vdd vss
xmh vddg pd vdd vdd sg13_lv_pmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmp x1s ph vddg vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc x1 vss x1s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn x1 ph vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpre y1 vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmeval y1 x1 ys vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmfoot ys vss vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends sampler_input
xs0 ph0 pd vdd 0 sampler_input
xs1 ph1 pd vdd 0 sampler_input
xs2 ph2 pd vdd 0 sampler_input
xs3 ph3 pd vdd 0 sampler_input
xs4 ph4 pd vdd 0 sampler_input
xs5 ph5 pd vdd 0 sampler_input
xs6 ph6 pd vdd 0 sampler_input
xs7 ph7 pd vdd 0 sampler_input
xs8 ph8 pd vdd 0 sampler_input
xs9 ph9 pd vdd 0 sampler_input
xs10 ph10 pd vdd 0 sampler_input
xs11 ph11 pd vdd 0 sampler_input
xs12 ph12 pd vdd 0 sampler_input
xs13 ph13 pd vdd 0 sampler_input
xs14 ph14 pd vdd 0 sampler_input
xs15 ph15 pd vdd 0 sampler_input
xs16 ph16 pd vdd 0 sampler_input
xs17 ph17 pd vdd 0 sampler_input
xs18 ph18 pd vdd 0 sampler_input
xs19 ph19 pd vdd 0 sampler_input
xs20 ph20 pd vdd 0 sampler_input
xs21 ph21 pd vdd 0 sampler_input
xs22 ph22 pd vdd 0 sampler_input
xs23 ph23 pd vdd 0 sampler_input
xs24 ph24 pd vdd 0 sampler_input
xs25 ph25 pd vdd 0 sampler_input
xs26 ph26 pd vdd 0 sampler_input
xs27 ph27 pd vdd 0 sampler_input
xs28 ph28 pd vdd 0 sampler_input
xs29 ph29 pd vdd 0 sampler_input
xs30 ph30 pd vdd 0 sampler_input

* start both rings with one edge
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0 v(ph5)={vdd} v(ph6)=0 v(ph7)={vdd} v(ph8)=0 v(ph9)={vdd} v(ph10)=0 v(ph11)={vdd} v(ph12)=0 v(ph13)={vdd} v(ph14)=0 v(ph15)={vdd} v(ph16)=0 v(ph17)={vdd} v(ph18)=0 v(ph19)={vdd} v(ph20)=0 v(ph21)={vdd} v(ph22)=0 v(ph23)={vdd} v(ph24)=0 v(ph25)={vdd} v(ph26)=0 v(ph27)={vdd} v(ph28)=0 v(ph29)={vdd} v(ph30)=0
.ic v(xbias.rph0)=0 v(xbias.rph1)={vdd} v(xbias.rph2)=0 v(xbias.rph3)={vdd} v(xbias.rph4)=0 v(xbias.rph5)={vdd} v(xbias.rph6)=0

* start vtune and the pump at the lock of each corner
* The presets come from scratch runs of this netlist and sit below those of
* the tuning testbench. measure.lag withholds the lags if vtune moves by more
* than 10 mV during the steps.
.param vlock={vdd < 1.14 ? 0.452 : vdd > 1.26 ? 0.415 : 0.37}
.ic v(xbias.vpump)={vlock} v(vtune)={vlock}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vtune) v(ap) v(an) i(vivtoi) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23) v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30)
tran 0.1n 385n
rusage cputime

* record for measure.lag
let vnode_a = v(ap) - v(an)
let ivtoi = i(vivtoi)
wrdata vtoi_lag.txt vnode_a vdd vtune ivtoi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30
.endc

.end
