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
xr31 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 startp startn vtune pd vdd 0 ring31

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
xr7 pa0 pa1 pa2 pa3 pa4 pa5 pa6 astartp astartn vtune pd vdd 0 ring7
csa0 pa0 0 {csample}
csa1 pa1 0 {csample}
csa2 pa2 0 {csample}
csa3 pa3 0 {csample}
csa4 pa4 0 {csample}
csa5 pa5 0 {csample}
csa6 pa6 0 {csample}

* rings and vtune
* No .ic: the operating point with pd high holds every ring at its
* power-down preset and vtune at the bias block's preset.

* simulator accuracy
* The configuration's reltol of 1e-4 is relaxed to 1e-3 here, which halved
* the run time. trtol stays at its default, because trtol=20 spread the ring31
* period from 0.13% to 0.55%.
.option reltol=1e-3 klu

.control
set num_threads=1

* settle of each quantity from the power-down preset, in us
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

* The record runs on to 1.21 us after release for the ring edge count, and
* the settle judgement ignores the part after 1.15 us.
save v(vdd) v(pd) i(vib) v(outp) v(outn) i(vsp1) i(vsn1) i(vape) i(vane) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23) v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30) v(pa0) v(pa1) v(pa2) v(pa3) v(pa4) v(pa5) v(pa6) v(xbias.rph0) v(xbias.rph1) v(xbias.rph2) v(xbias.rph3) v(xbias.rph4) v(xbias.rph5) v(xbias.rph6)
tran 1n 1260n

* levels: bias current, integrator common mode, DAC unit currents
* The unit currents are read in the load units, so each gate line is
* judged by the current that it sets.
let ibias = i(vib)
let cm = (v(outp) + v(outn))/2
let ipush1 = i(vsn1)
let ipull1 = i(vsp1)
let ipushe = i(vane)
let ipulle = i(vape)
let after = (time gt trel)*(time le 1150e-9)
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
* record for measure.ring_edges, on the 1 ns grid of the tran step
linearize
let m0 = v(ph0)
let m1 = v(ph1)
let m2 = v(ph2)
let m3 = v(ph3)
let m4 = v(ph4)
let m5 = v(ph5)
let m6 = v(ph6)
let m7 = v(ph7)
let m8 = v(ph8)
let m9 = v(ph9)
let m10 = v(ph10)
let m11 = v(ph11)
let m12 = v(ph12)
let m13 = v(ph13)
let m14 = v(ph14)
let m15 = v(ph15)
let m16 = v(ph16)
let m17 = v(ph17)
let m18 = v(ph18)
let m19 = v(ph19)
let m20 = v(ph20)
let m21 = v(ph21)
let m22 = v(ph22)
let m23 = v(ph23)
let m24 = v(ph24)
let m25 = v(ph25)
let m26 = v(ph26)
let m27 = v(ph27)
let m28 = v(ph28)
let m29 = v(ph29)
let m30 = v(ph30)
let a0 = v(pa0)
let a1 = v(pa1)
let a2 = v(pa2)
let a3 = v(pa3)
let a4 = v(pa4)
let a5 = v(pa5)
let a6 = v(pa6)
let r0 = v(xbias.rph0)
let r1 = v(xbias.rph1)
let r2 = v(xbias.rph2)
let r3 = v(xbias.rph3)
let r4 = v(xbias.rph4)
let r5 = v(xbias.rph5)
let r6 = v(xbias.rph6)
let pdpin = v(pd)
set wr_singlescale
set wr_vecnames
wrdata wakeup_rings.txt vdd pdpin m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 a0 a1 a2 a3 a4 a5 a6 r0 r1 r2 r3 r4 r5 r6
.endc

.end
