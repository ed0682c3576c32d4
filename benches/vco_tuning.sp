* Main ring tuning with the frequency-locked loop

* supplies and references
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
vpds pds 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pds pd 1k

* clock with 100 ps edges, through the sampler clock buffer
vclks clks 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clks clk 100
xclk clk clkb pd vdd 0 clock_buffer

* bias block and its other loads
xbias vref clkb pd ib_ota ib_v31 ib_v7 vbp1 vbn1 vbpe vbne vcmref vtune vdd 0 bias
xlota ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl7 ib_v7 ib_v7 0 0 sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u

* node A through the 5 kOhm of the adder, common mode 0.6 V
* Rest until 600 ns, then +0.2, +0.4 and +1.2 V for 100 ns each, -0.2 V for
* 150 ns, and -0.4 and -1.2 V for 230 ns each, because low counts need time.
vap aps 0 pwl(0 0.6 600n 0.6 600.1n 0.7 700n 0.7 700.1n 0.8 800n 0.8 800.1n 1.2 900n 1.2 900.1n 0.5 1050n 0.5 1050.1n 0.4 1280n 0.4 1280.1n 0 1510n 0)
van ans 0 pwl(0 0.6 600n 0.6 600.1n 0.5 700n 0.5 700.1n 0.4 800n 0.4 800.1n 0 900n 0 900.1n 0.7 1050n 0.7 1050.1n 0.8 1280n 0.8 1280.1n 1.2 1510n 1.2)
rap aps ap 5k
ran ans an 5k

* main quantizer
* The samplers load the phases only, so their clock is held low to save
* simulation time. The count comes from the ring itself.
vhold hold 0 0
xvtoi ap an startp startn ib_v31 pd vdd 0 vtoi
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 startp startn vtune vdd 0 ring31
xs0 ph0 hold bit0 pd vdd 0 sampler
xs1 ph1 hold bit1 pd vdd 0 sampler
xs2 ph2 hold bit2 pd vdd 0 sampler
xs3 ph3 hold bit3 pd vdd 0 sampler
xs4 ph4 hold bit4 pd vdd 0 sampler
xs5 ph5 hold bit5 pd vdd 0 sampler
xs6 ph6 hold bit6 pd vdd 0 sampler
xs7 ph7 hold bit7 pd vdd 0 sampler
xs8 ph8 hold bit8 pd vdd 0 sampler
xs9 ph9 hold bit9 pd vdd 0 sampler
xs10 ph10 hold bit10 pd vdd 0 sampler
xs11 ph11 hold bit11 pd vdd 0 sampler
xs12 ph12 hold bit12 pd vdd 0 sampler
xs13 ph13 hold bit13 pd vdd 0 sampler
xs14 ph14 hold bit14 pd vdd 0 sampler
xs15 ph15 hold bit15 pd vdd 0 sampler
xs16 ph16 hold bit16 pd vdd 0 sampler
xs17 ph17 hold bit17 pd vdd 0 sampler
xs18 ph18 hold bit18 pd vdd 0 sampler
xs19 ph19 hold bit19 pd vdd 0 sampler
xs20 ph20 hold bit20 pd vdd 0 sampler
xs21 ph21 hold bit21 pd vdd 0 sampler
xs22 ph22 hold bit22 pd vdd 0 sampler
xs23 ph23 hold bit23 pd vdd 0 sampler
xs24 ph24 hold bit24 pd vdd 0 sampler
xs25 ph25 hold bit25 pd vdd 0 sampler
xs26 ph26 hold bit26 pd vdd 0 sampler
xs27 ph27 hold bit27 pd vdd 0 sampler
xs28 ph28 hold bit28 pd vdd 0 sampler
xs29 ph29 hold bit29 pd vdd 0 sampler
xs30 ph30 hold bit30 pd vdd 0 sampler

* start both rings with one edge and vtune at its preset
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0 v(ph5)={vdd} v(ph6)=0 v(ph7)={vdd} v(ph8)=0 v(ph9)={vdd} v(ph10)=0 v(ph11)={vdd} v(ph12)=0 v(ph13)={vdd} v(ph14)=0 v(ph15)={vdd} v(ph16)=0 v(ph17)={vdd} v(ph18)=0 v(ph19)={vdd} v(ph20)=0 v(ph21)={vdd} v(ph22)=0 v(ph23)={vdd} v(ph24)=0 v(ph25)={vdd} v(ph26)=0 v(ph27)={vdd} v(ph28)=0 v(ph29)={vdd} v(ph30)=0
.ic v(xbias.rph0)=0 v(xbias.rph1)={vdd} v(xbias.rph2)=0 v(xbias.rph3)={vdd} v(xbias.rph4)=0 v(xbias.rph5)={vdd} v(xbias.rph6)=0
.ic v(xbias.vpump)={vdd/2} v(vtune)={vdd/2}

.control
set num_threads=1
save v(vdd) v(ph0) v(ph30)
tran 0.1n 1510n

* count of each step from one edge running through 30 stages
* With the stage delay td the period is 62 td, so the count 62 f / fs is
* 30 / ((t30 - t0) fs). ph30 crossed last 31 td before the edge, so its first
* crossing after t0 is that edge.
let vmid = v(vdd)[0]/2
set okflag = 1
let t0 = 1e99
let t30 = 1e99
meas tran t0 when v(ph0)=$&vmid cross=1 td=500n
meas tran t30 when v(ph30)=$&vmid cross=1 td=$&t0
let c0 = 30/(t30 - t0)/160e6
if t30 > 1e98
  set okflag = 0
end
let t0 = 1e99
let t30 = 1e99
meas tran t0 when v(ph0)=$&vmid cross=1 td=650n
meas tran t30 when v(ph30)=$&vmid cross=1 td=$&t0
let cp2 = 30/(t30 - t0)/160e6
if t30 > 1e98
  set okflag = 0
end
let t0 = 1e99
let t30 = 1e99
meas tran t0 when v(ph0)=$&vmid cross=1 td=750n
meas tran t30 when v(ph30)=$&vmid cross=1 td=$&t0
let cp4 = 30/(t30 - t0)/160e6
if t30 > 1e98
  set okflag = 0
end
let t0 = 1e99
let t30 = 1e99
meas tran t0 when v(ph0)=$&vmid cross=1 td=850n
meas tran t30 when v(ph30)=$&vmid cross=1 td=$&t0
let cp12 = 30/(t30 - t0)/160e6
if t30 > 1e98
  set okflag = 0
end
let t0 = 1e99
let t30 = 1e99
meas tran t0 when v(ph0)=$&vmid cross=1 td=960n
meas tran t30 when v(ph30)=$&vmid cross=1 td=$&t0
let cm2 = 30/(t30 - t0)/160e6
if t30 > 1e98
  set okflag = 0
end
let t0 = 1e99
let t30 = 1e99
meas tran t0 when v(ph0)=$&vmid cross=1 td=1110n
meas tran t30 when v(ph30)=$&vmid cross=1 td=$&t0
let cm4 = 30/(t30 - t0)/160e6
if t30 > 1e98
  set okflag = 0
end
let t0 = 1e99
let t30 = 1e99
meas tran t0 when v(ph0)=$&vmid cross=1 td=1340n
meas tran t30 when v(ph30)=$&vmid cross=1 td=$&t0
let cm12 = 30/(t30 - t0)/160e6
if t30 > 1e98
  set okflag = 0
end

if $okflag > 0
  let kc = (cp2 - cm2)/0.4
  echo rest_count = $&c0
  echo kc_counts_per_v = $&kc
  echo count_m0p4 = $&cm4
  echo count_m0p2 = $&cm2
  echo count_0 = $&c0
  echo count_p0p2 = $&cp2
  echo count_p0p4 = $&cp4
  echo max_count = $&cp12
  echo min_count = $&cm12
else
  echo a count window did not measure, figures withheld
end
.endc

.end
