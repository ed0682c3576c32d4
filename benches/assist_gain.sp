* Assistant gain against DC input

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
xl31 ib_v31 ib_v31 0 0 sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u

* macro input through 100 Ohm per side, common mode 0.75 V
* Zero until 600 ns, then +0.5 V for 150 ns and -0.5 V for 250 ns, because
* the low count needs time.
vinps inps 0 pwl(0 0.75 600n 0.75 600.1n 1.0 750n 1.0 750.1n 0.5 1000n 0.5)
vinns inns 0 pwl(0 0.75 600n 0.75 600.1n 0.5 750n 0.5 750.1n 1.0 1000n 1.0)
rinp inps inp 100
rinn inns inn 100

* assistant quantizer
* The samplers load the phases only, so their clock is held low to save
* simulation time. The count comes from the ring itself.
vhold hold 0 0
xatt inp inn attp attn 0 attenuator
xvtoi attp attn startp startn ib_v7 pd vdd 0 vtoi fingers=5
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 startp startn vtune pd vdd 0 ring7
xs0 ph0 hold bit0 gp0 gpb0 gn0 gnb0 pd vdd 0 sampler
xs1 ph1 hold bit1 gp1 gpb1 gn1 gnb1 pd vdd 0 sampler
xs2 ph2 hold bit2 gp2 gpb2 gn2 gnb2 pd vdd 0 sampler
xs3 ph3 hold bit3 gp3 gpb3 gn3 gnb3 pd vdd 0 sampler
xs4 ph4 hold bit4 gp4 gpb4 gn4 gnb4 pd vdd 0 sampler
xs5 ph5 hold bit5 gp5 gpb5 gn5 gnb5 pd vdd 0 sampler
xs6 ph6 hold bit6 gp6 gpb6 gn6 gnb6 pd vdd 0 sampler

* start both rings with one edge and vtune at its preset
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0 v(ph5)={vdd} v(ph6)=0
.ic v(xbias.rph0)=0 v(xbias.rph1)={vdd} v(xbias.rph2)=0 v(xbias.rph3)={vdd} v(xbias.rph4)=0 v(xbias.rph5)={vdd} v(xbias.rph6)=0
.ic v(xbias.vpump)={vdd/2} v(vtune)={vdd/2}

.control
set num_threads=1
save v(vdd) v(ph0) v(ph6)
tran 0.1n 1000n

* count of each step from one edge running through 6 stages
* With the stage delay td the period is 14 td, so the count 14 f / fs is
* 6 / ((t6 - t0) fs). ph6 crossed last 7 td before the edge, so its first
* crossing after t0 is that edge.
let vmid = v(vdd)[0]/2
set okflag = 1
let t0 = 1e99
let t6 = 1e99
meas tran t0 when v(ph0)=$&vmid cross=1 td=500n
meas tran t6 when v(ph6)=$&vmid cross=1 td=$&t0
let c0 = 6/(t6 - t0)/160e6
if t6 > 1e98
  set okflag = 0
end
let t0 = 1e99
let t6 = 1e99
meas tran t0 when v(ph0)=$&vmid cross=1 td=660n
meas tran t6 when v(ph6)=$&vmid cross=1 td=$&t0
let cp = 6/(t6 - t0)/160e6
if t6 > 1e98
  set okflag = 0
end
let t0 = 1e99
let t6 = 1e99
meas tran t0 when v(ph0)=$&vmid cross=1 td=820n
meas tran t6 when v(ph6)=$&vmid cross=1 td=$&t0
let cn = 6/(t6 - t0)/160e6
if t6 > 1e98
  set okflag = 0
end
if $okflag > 0
  let gp = (cp - c0)/3.0
  let gn = (c0 - cn)/3.0
  echo count_0 = $&c0
  echo count_p0p5 = $&cp
  echo count_m0p5 = $&cn
  echo g_pos = $&gp
  echo g_neg = $&gn
else
  echo a count window did not measure, figures withheld
end
.endc

.end
