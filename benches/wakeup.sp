* Wake-up from power-down

* supplies and references
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
vpds pds 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rpd pds pd 1k

* clock with 100 ps edges, through the sampler clock buffer
* The quantizer samplers are replaced by their input load below, so their
* clock pins are lumped on clkb.
vclks clks 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clks clk 100
xclk clk clkb pd vdd 0 clock_buffer
cclkload clkb 0 350f $ clock pins of 38 samplers

* bias block
xbias vref clkb pd ib_ota ib_v31 ib_v7 vbp1 vbn1 vbpe vbne vcmref vtune vdd 0 bias

* DAC gate-line loads
* Each line pair holds 59 units, so one dac_unit with m=59 hangs on each.
* The bits are held low and the outputs sit at the summing node and node-A
* levels, so each source reads 59 times the push or pull current of a unit.
vbit bit 0 0
vsp1 sp1 0 0.75
vsn1 sn1 0 0.75
vape ape 0 0.6
vane ane 0 0.6
xdac1 bit vdd bit vdd sp1 sn1 vbp1 vbn1 vdd 0 dac_unit m=59
xdace bit vdd bit vdd ape ane vbpe vbne vdd 0 dac_unit m=59

* vtune start
* The first run holds vtune at 0 V until release. The second leaves it at the
* preset that the bias block holds in power-down.
.param zon=1
.model swm sw vt=0.5 vh=0.05 ron=10 roff=1e13
vzc zc 0 pwl(0 {zon} 50n {zon} 50.1n 0)
szero vtune 0 zc 0 swm

* integrator with the adder as its load, input at the 0.75 V common mode
vinps inps 0 0.75
vinns inns 0 0.75
rinp inps vinp 100
rinn inns vinn 100
vib ib_ota ibi 0
xint vinp vinn sump sumn outp outn vcmref ibi pd vdd 0 integrator
xadd outp outn nap nan 0 adder

* main quantizer, node A at rest from the bench
* Without the DACs the integrator has no differential DC feedback and its
* output drifts, so the main V-to-I sees a fixed node A through 5 kOhm.
vnap naps 0 0.6
vnan nans 0 0.6
rnap naps ap 5k
rnan nans an 5k
xv31 ap an startp startn ib_v31 pd vdd 0 vtoi
xr31 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 startp startn vtune vdd 0 ring31

* sampler input loads
* Each phase carries 2.1 fF in place of a sampler with its clock held, because
* the held samplers took two thirds of the run time. With the capacitors the
* ring ran within 0.5% of its frequency with samplers at typ (vtune 0.3 to
* 0.9 V), 0.8% slower at slow_cold and 1.3% faster at fast_hot (vtune 0.4 V).
* The samplers feed nothing back here, so only the absolute frequency moves.
.param csample=2.1f
cs0 ph0 0 {csample}
cs1 ph1 0 {csample}
cs2 ph2 0 {csample}
cs3 ph3 0 {csample}
cs4 ph4 0 {csample}
cs5 ph5 0 {csample}
cs6 ph6 0 {csample}
cs7 ph7 0 {csample}
cs8 ph8 0 {csample}
cs9 ph9 0 {csample}
cs10 ph10 0 {csample}
cs11 ph11 0 {csample}
cs12 ph12 0 {csample}
cs13 ph13 0 {csample}
cs14 ph14 0 {csample}
cs15 ph15 0 {csample}
cs16 ph16 0 {csample}
cs17 ph17 0 {csample}
cs18 ph18 0 {csample}
cs19 ph19 0 {csample}
cs20 ph20 0 {csample}
cs21 ph21 0 {csample}
cs22 ph22 0 {csample}
cs23 ph23 0 {csample}
cs24 ph24 0 {csample}
cs25 ph25 0 {csample}
cs26 ph26 0 {csample}
cs27 ph27 0 {csample}
cs28 ph28 0 {csample}
cs29 ph29 0 {csample}
cs30 ph30 0 {csample}

* assistant quantizer
xatt vinp vinn attp attn 0 attenuator
xv7 attp attn astartp astartn ib_v7 pd vdd 0 vtoi fingers=5
xr7 pa0 pa1 pa2 pa3 pa4 pa5 pa6 astartp astartn vtune vdd 0 ring7
csa0 pa0 0 {csample}
csa1 pa1 0 {csample}
csa2 pa2 0 {csample}
csa3 pa3 0 {csample}
csa4 pa4 0 {csample}
csa5 pa5 0 {csample}
csa6 pa6 0 {csample}

* start every ring with one edge
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0 v(ph5)={vdd} v(ph6)=0 v(ph7)={vdd} v(ph8)=0 v(ph9)={vdd} v(ph10)=0 v(ph11)={vdd} v(ph12)=0 v(ph13)={vdd} v(ph14)=0 v(ph15)={vdd} v(ph16)=0 v(ph17)={vdd} v(ph18)=0 v(ph19)={vdd} v(ph20)=0 v(ph21)={vdd} v(ph22)=0 v(ph23)={vdd} v(ph24)=0 v(ph25)={vdd} v(ph26)=0 v(ph27)={vdd} v(ph28)=0 v(ph29)={vdd} v(ph30)=0
.ic v(pa0)=0 v(pa1)={vdd} v(pa2)=0 v(pa3)={vdd} v(pa4)=0 v(pa5)={vdd} v(pa6)=0
.ic v(xbias.rph0)=0 v(xbias.rph1)={vdd} v(xbias.rph2)=0 v(xbias.rph3)={vdd} v(xbias.rph4)=0 v(xbias.rph5)={vdd} v(xbias.rph6)=0

* simulator accuracy
* The configuration's reltol of 1e-4 is relaxed to 1e-3 here, which halved
* the run time. trtol stays at its default, because trtol=20 spread the ring31
* period from 0.13% to 0.55%.
.option reltol=1e-3 klu

.control
set num_threads=1

* worst settle of each quantity over both starts, in us
* A quantity counts as settled when it stays inside its 1% band over the last
* 100 ns and the mean of the last 100 ns is within 0.5% of the mean of the
* 100 ns before. Otherwise it is marked with 99. The window ends 1.1 us after
* release, so the longest settle that it can show is 1.0 us.
let worst = vector(8)*0
let final31 = 0
let final7 = 0
let trel = 50e-9
let tguard = 1050e-9
set measured = 1
set ringsran = 1

foreach hold 1 0
  alterparam zon = $hold
  reset
  save v(vdd) i(vib) v(outp) v(outn) i(vsp1) i(vsn1) i(vape) i(vane) v(ph0) v(pa0)
  tran 1n 1150n

  * levels: bias current, integrator common mode, DAC unit currents
  * The unit currents are read in the load units, so each gate line is
  * judged by the current that it sets.
  let ibias = i(vib)
  let cm = (v(outp) + v(outn))/2
  let ipush1 = i(vsn1)
  let ipull1 = i(vsp1)
  let ipushe = i(vane)
  let ipulle = i(vape)
  let after = time gt trel
  let k = 0
  foreach q ibias cm ipush1 ipull1 ipushe ipulle
    let y = $q
    let fin = 1e99
    let fprev = 1e99
    meas tran fin avg y from=1050n to=1150n
    meas tran fprev avg y from=950n to=1050n
    if abs(fin) > 1e98
      set measured = 0
    end
    if abs(fprev) > 1e98
      set measured = 0
    end
    let out = abs(y - fin) gt 0.01*abs(fin)
    let tlast = vecmax(out*after*time)
    let ts = (tlast - trel)*1e6
    if ts < 0
      let ts = 0
    end
    let moving = (tlast gt tguard) + (abs(fin - fprev) gt 0.005*abs(fin))
    if moving > 0
      let ts = 99
    end
    if ts > worst[k]
      let worst[k] = ts
    end
    let k = k + 1
  end

  * ring frequencies period by period
  * The rises are counted first, so every measure below has a crossing.
  let vmid = v(vdd)[0]/2
  let npt = length(time)
  foreach ph ph0 pa0
    let hi = (v($ph) gt vmid)*after
    let nr = floor(mean(hi[1,npt-1] gt hi[0,npt-2])*(npt-1) + 0.5) - 1
    if nr < 12
      set ringsran = 0
      let nr = 12
    end
    let tr = vector(nr)*0
    let m = 0
    while m < nr
      let tk = 0
      let rise = m + 1
      meas tran tk when v($ph)=$&vmid rise=$&rise td=50n
      let tr[m] = tk
      let m = m + 1
    end
    let period = tr[1,nr-1] - tr[0,nr-2]
    if vecmin(period) <= 0
      set measured = 0
      let period = period*0 + 1
    end
    if 1150e-9 - tr[nr-1] > 3*period[nr-2]
      set ringsran = 0
    end
    let f = 1/period
    let fin = 4/(tr[nr-1] - tr[nr-5])
    let fprev = 4/(tr[nr-5] - tr[nr-9])
    let out = abs(f - fin) gt 0.01*fin
    let tlast = vecmax(out*tr[1,nr-1])
    let ts = (tlast - trel)*1e6
    if ts < 0
      let ts = 0
    end
    let moving = (tlast gt tguard) + (abs(fin - fprev) gt 0.005*fin)
    if moving > 0
      let ts = 99
    end
    if ts > worst[k]
      let worst[k] = ts
    end
    if k = 6
      let final31 = fin/1e6
    else
      let final7 = fin/1e6
    end
    let k = k + 1
  end
end

* report
set names = ( bias cm vbp1 vbn1 vbpe vbne ring31 ring7 )
if $ringsran = 0
  echo a ring stopped after release so the figures are withheld
else
  if $measured = 0
    echo a measure did not run so the figures are withheld
  else
    set settled = 1
    let k = 0
    foreach name $names
      let ts = worst[k]
      if ts > 98
        echo $name was still moving at the end of the window so it has no figure
        set settled = 0
      else
        echo settle_{$name}_us = $&ts
      end
      let k = k + 1
    end
    echo ring31_mhz = $&final31
    echo ring7_mhz = $&final7
    if $settled > 0
      let ts = vecmax(worst)
      echo settle_us = $&ts
    else
      echo settle_us is withheld because a quantity had not settled
    end
  end
end
.endc

.end
