* Loop gains of the CMFB, reference amplifier and frequency lock

* start values of the waveforms
* Every source takes its value at t = 0 in an operating point, so the control
* section sets these before each reset: pd low with vtune and the replica ring
* held for the reference and CMFB runs, pd high for the lock filter, and the
* power-down start for the transient.
.param pdstart={vdd} forcestart=0 trackstart=1 holdring=0

* supplies and references
vdd vdd 0 {vdd}
vrefs vrefs 0 dc 0.6 ac 0
rref vrefs vref 10k
vpds pds 0 pwl(0 {pdstart} 20n {pdstart} 20.1n 0)
rpd pds pd 1k

* clock with 100 ps edges, through the sampler clock buffer
vclks clks 0 dc 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clks clk 100
xclk clk clkb pd vdd 0 clock_buffer

* bias block
xbias vref clkb pd ib_ota ib_v31 ib_v7 vbp1 vbn1 vbpe vbne vcmref vtune vdd 0 bias
xl31 ib_v31 ib_v31 0 0 sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
xl7 ib_v7 ib_v7 0 0 sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
iinj 0 vtune dc 0 ac 0

* varactors of the main and assistant rings on vtune
* The 38 stages outside the replica stand as static varactors of the
* vco_stage size, half with the gate high and half low, which is about the
* mean load of a running ring.
xvarh vtune vdd vtune 0 sg13_lv_nmos w=3u l=1u m=19 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xvarl vtune 0 vtune 0 sg13_lv_nmos w=3u l=1u m=19 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* integrator at its operating point, CM reference from the bench for the CMFB run
vcm vcm 0 dc 0.6 ac 0
vinps inps 0 0.75
vinns inns 0 0.75
rinp inps vinp 100
rinn inns vinn 100
xint vinp vinn sump sumn outp outn vcm ib_ota pd vdd 0 integrator
xadd outp outn ap an 0 adder

* open the frequency lock after it has settled
* A buffered sample of vtune is held at 700 ns. From 705 ns vtune is forced
* 0.1 V below and then 0.1 V above it, and vim carries the pump current. In
* the reference and CMFB runs the same path holds vtune 0.1 V below vdd/2,
* with the bleed resistor setting the held value, so the pump current has a
* DC path.
.model swm sw vt=0.5 vh=0.05 ron=10 roff=1e13
vtrk trk 0 pwl(0 {trackstart} 700n {trackstart} 700.1n 0)
vfrc frc 0 pwl(0 {forcestart} 705n {forcestart} 705.1n 1)
vdl dl 0 pwl(0 0.1 900n 0.1 900.1n -0.1)
ebuf vbuf 0 vtune 0 1
strk vbuf vhold trk 0 swm
chold vhold 0 10p
vhalf half 0 {vdd/2}
rbleed vhold half 1g
efrc fa 0 vhold dl 1
vim fa fb 0
sfrc fb vtune frc 0 swm

* hold the replica ring for the reference and CMFB runs
* A free ring sits at its metastable point in an operating point, or keeps
* running in a transient operating point. With one phase held low it has a
* static state, which neither loop sees.
vring ring 0 {holdring}
sring xbias.rph0 0 ring 0 swm

* start the replica ring with one edge and vtune at its preset
.ic v(xbias.rph0)=0 v(xbias.rph1)={vdd} v(xbias.rph2)=0 v(xbias.rph3)={vdd} v(xbias.rph4)=0 v(xbias.rph5)={vdd} v(xbias.rph6)=0
.ic v(xbias.vpump)={vdd/2} v(vtune)={vdd/2}

.control
set num_threads=1
set okflag = 1

* operating point with pd low
* At slow_cold the plain, gmin-stepped and source-stepped operating points all
* fail, so a 1 us transient operating point with the sources at their start
* values completes it. The result is checked against the reference and the
* CM target, because a failed operating point would otherwise go unnoticed.
optran 1 1 1 10n 1u 0
alterparam pdstart=0
alterparam forcestart=1
alterparam trackstart=0
alterparam holdring=1
reset
op
let vddv = v(vdd)
set vddv = $&vddv
let referr = abs(v(xbias.rtop) - v(vref))
let cmerr = abs((v(outp) + v(outn))/2 - v(vcm))
if referr > 0.01
  echo operating point with the reference off by $&referr V
  set okflag = 0
end
if cmerr > 0.03
  echo operating point with the integrator CM off by $&cmerr V
  set okflag = 0
end

* reference amplifier, T = H / (1 - H) with H from vref to rtop
alter vrefs ac = 1
ac dec 20 1e4 2e9
let h = v(xbias.rtop)/v(vref)
let t = h/(1 - h)
let tm = mag(t)
let tp = cph(t)*180/pi
let fref = 1e99
let pref = 1e99
meas ac fref when tm=1
meas ac pref find tp at=$&fref
set fref = $&fref
set pref = $&pref
alter vrefs ac = 0

* CMFB inside the integrator, T = H / (1 - H) with H from vcmref to the output CM
alter vcm ac = 1
ac dec 20 1e4 2e9
let h = (v(outp) + v(outn))/2/v(vcm)
let t = h/(1 - h)
let tm = mag(t)
let tp = cph(t)*180/pi
let fcm = 1e99
let pcm = 1e99
meas ac fcm when tm=1
meas ac pcm find tp at=$&fcm
set fcm = $&fcm
set pcm = $&pcm
alter vcm ac = 0

* lock filter from pump node to vtune, in power-down so the pump is off
* Injecting at vtune and reading vpump gives the same transimpedance. The
* preset diodes then load vpump with about 1 MOhm, a small error at crossover.
* At -40 C the gated nodes carry almost no leakage and the operating point
* fails on a singular matrix, so this run alone adds 1 TOhm from every node to
* ground, far above any impedance that it measures.
alterparam pdstart=$vddv
alterparam forcestart=0
alterparam trackstart=1
alterparam holdring=0
reset
option rshunt=1e12
alter iinj ac = 1
ac dec 20 1e4 2e9
set filterplot = $curplot

* lock gain and pump unit from the forced steps, starting in power-down
reset
tran 0.1n 1100n
let vmid = $vddv/2
let ta1 = 1e99
let tb1 = 1e99
let ta2 = 1e99
let tb2 = 1e99
let vt1 = 1e99
let vt2 = 1e99
let i1 = 1e99
let i2 = 1e99
meas tran ta1 when v(xbias.rph0)=$&vmid rise=1 td=800n
meas tran tb1 when v(xbias.rph0)=$&vmid rise=3 td=800n
meas tran ta2 when v(xbias.rph0)=$&vmid rise=1 td=1000n
meas tran tb2 when v(xbias.rph0)=$&vmid rise=3 td=1000n
meas tran vt1 avg v(vtune) from=800n to=900n
meas tran vt2 avg v(vtune) from=1000n to=1100n
meas tran i1 avg i(vim) from=800n to=900n
meas tran i2 avg i(vim) from=1000n to=1100n
foreach name ta1 tb1 ta2 tb2 vt1 vt2 i1 i2
  if $name > 1e98
    set okflag = 0
  end
end
foreach val $fref $pref $fcm $pcm
  if $val > 1e98
    set okflag = 0
  end
end
if $okflag > 0
  let c1 = 14*2/(tb1 - ta1)/160e6
  let c2 = 14*2/(tb2 - ta2)/160e6
  let kv = (c2 - c1)/(vt2 - vt1)
  let iu = (i2 - i1)/(c2 - c1)
  set kv = $&kv
  set iu = $&iu

  * loop gain of the lock, with 2 clocks of delay for the count average,
  * the two sampler flip-flops and the pump hold
  setplot $filterplot
  let td = 2*6.25e-9
  let fm = $kv*$iu*mag(v(xbias.vpump))
  let fp = cph(v(xbias.vpump))*180/pi - 360*frequency*td
  let ffl = 1e99
  let pfl = 1e99
  meas ac ffl when fm=1
  meas ac pfl find fp at=$&ffl
  if pfl > 1e98
    set okflag = 0
  end
end
if $okflag > 0
  let pmref = 180 + $pref
  let pmcm = 180 + $pcm
  let pmfl = 180 + pfl
  let kv = $kv
  let iu = $iu
  let fref = $fref
  let fcm = $fcm
  let worst = pmref
  if pmcm < worst
    let worst = pmcm
  end
  if pmfl < worst
    let worst = pmfl
  end
  let fl_mhz = ffl/1e6
  let ref_mhz = fref/1e6
  let cm_mhz = fcm/1e6
  let taus = 1/(2*pi*ffl)*1e9
  let iua = iu*1e6
  echo cmfb_pm_deg = $&pmcm
  echo cmfb_unity_mhz = $&cm_mhz
  echo refamp_pm_deg = $&pmref
  echo refamp_unity_mhz = $&ref_mhz
  echo fll_pm_deg = $&pmfl
  echo fll_unity_mhz = $&fl_mhz
  echo fll_tau_ns = $&taus
  echo fll_kv_counts_per_v = $&kv
  echo fll_unit_ua = $&iua
  echo phase_margin_deg = $&worst
else
  echo a loop measurement failed, figures withheld
end
.endc

.end
