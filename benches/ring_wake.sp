* Ring start from power-down
.include $ROOT/circuits/quantizer_main.sp

* ring31 and the replica ring7 start from the state that power-down leaves,
* with no .ic on any node. Each ring must release exactly one edge; more would
* run every phase at a multiple of the rate that the count assumes. At about
* 60 CPU minutes a corner this run is kept out of CI, and the edge rows read
* the wakeup testbench, which carries the sampler input loads on ring31.

* solver
* trtol=20 with a 0.5 ns largest step stopped with timestep too small.
.option klu reltol=2e-3

* supplies and references
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k

* pd high for the operating point, released at 10 ns with a 100 ps edge
.param trel=10n
vpds pds 0 pwl(0 {vdd} {trel} {vdd} {trel + 0.1n} 0)
rpd pds pd 1k

* clock with 100 ps edges, through the sampler clock buffer
vclks clks 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clks clk 100
xclk clk clkb pd vdd 0 clock_buffer

* bias block, the OTA and assistant bias inputs as its loads
xbias vref clkb pd ib_ota ib_v31 ib_v7 vbp1 vbn1 vbpe vbne vcmref vtune vdd 0 bias
xlota ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl7 ib_v7 ib_v7 0 0 sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u

* node A at 0.6 V through 5 kOhm per side
vnap naps 0 0.6
vnan nans 0 0.6
rnap naps ap 5k
rnan nans an 5k

* summing nodes at the 0.75 V common mode
vsum sums 0 0.75
rsump sums sump 100
rsumn sums sumn 100

* main quantizer with its DAC units
xqm ap an clkb pd b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13 b1_14 b1_15 b1_16 b1_17 b1_18 b1_19 b1_20 b1_21 b1_22 b1_23 b1_24 b1_25 b1_26 b1_27 b1_28 b1_29 b1_30
+ sumn sump an ap vbp1 vbn1 vbpe vbne ib_v31 vtune vdd 0 quantizer_main

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(vtune) v(xqm.ph0) v(xqm.ph1) v(xqm.ph2) v(xqm.ph3) v(xqm.ph4) v(xqm.ph5) v(xqm.ph6) v(xqm.ph7) v(xqm.ph8) v(xqm.ph9) v(xqm.ph10) v(xqm.ph11) v(xqm.ph12) v(xqm.ph13) v(xqm.ph14) v(xqm.ph15) v(xqm.ph16) v(xqm.ph17) v(xqm.ph18) v(xqm.ph19) v(xqm.ph20) v(xqm.ph21) v(xqm.ph22) v(xqm.ph23) v(xqm.ph24) v(xqm.ph25) v(xqm.ph26) v(xqm.ph27) v(xqm.ph28) v(xqm.ph29) v(xqm.ph30) v(xbias.rph0) v(xbias.rph1) v(xbias.rph2) v(xbias.rph3) v(xbias.rph4) v(xbias.rph5) v(xbias.rph6)
tran 0.1n 1230n
rusage cputime

* record for measure.ring_edges, on the 0.1 ns grid of the tran step
linearize
let m0 = v(xqm.ph0)
let m1 = v(xqm.ph1)
let m2 = v(xqm.ph2)
let m3 = v(xqm.ph3)
let m4 = v(xqm.ph4)
let m5 = v(xqm.ph5)
let m6 = v(xqm.ph6)
let m7 = v(xqm.ph7)
let m8 = v(xqm.ph8)
let m9 = v(xqm.ph9)
let m10 = v(xqm.ph10)
let m11 = v(xqm.ph11)
let m12 = v(xqm.ph12)
let m13 = v(xqm.ph13)
let m14 = v(xqm.ph14)
let m15 = v(xqm.ph15)
let m16 = v(xqm.ph16)
let m17 = v(xqm.ph17)
let m18 = v(xqm.ph18)
let m19 = v(xqm.ph19)
let m20 = v(xqm.ph20)
let m21 = v(xqm.ph21)
let m22 = v(xqm.ph22)
let m23 = v(xqm.ph23)
let m24 = v(xqm.ph24)
let m25 = v(xqm.ph25)
let m26 = v(xqm.ph26)
let m27 = v(xqm.ph27)
let m28 = v(xqm.ph28)
let m29 = v(xqm.ph29)
let m30 = v(xqm.ph30)
let r0 = v(xbias.rph0)
let r1 = v(xbias.rph1)
let r2 = v(xbias.rph2)
let r3 = v(xbias.rph3)
let r4 = v(xbias.rph4)
let r5 = v(xbias.rph5)
let r6 = v(xbias.rph6)
let pdpin = v(pd)
wrdata ring_wake.txt vdd pdpin vtune m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 r0 r1 r2 r3 r4 r5 r6
.endc

.end
