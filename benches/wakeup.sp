* Wake-up from power-down

* supplies and references
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
vpds pds 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rpd pds pd 1k

* clock with 100 ps edges, through the sampler clock buffer
vclks clks 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clks clk 100
xclk clk clkb pd vdd 0 clock_buffer

* bias block
xbias vref clkb pd ib_ota ib_v31 ib_v7 vbp1 vbn1 vbpe vbne vcmref vtune vdd 0 bias

* vtune start
* The first run holds vtune at 0 V until release. The second leaves it at the
* preset that the bias block holds in power-down.
.param zon={vdd}
.model swm sw vt=0.5 vh=0.05 ron=10 roff=1e13
vzc zc 0 pwl(0 {zon} 100n {zon} 100.1n 0)
szero vtune 0 zc 0 swm

* integrator with the adder as its load, input at the 0.75 V common mode
vinps inps 0 0.75
vinns inns 0 0.75
rinp inps vinp 100
rinn inns vinn 100
vib ib_ota ibi 0
xint vinp vinn sump sumn outp outn vcmref ibi pd vdd 0 integrator
xadd outp outn nap nan 0 adder

* held clock for the ring samplers
* The samplers on the two rings load the phases only, so their clock is held
* low to save simulation time. The replica samplers in the bias block run.
vhold hold 0 0

* main quantizer, node A at rest from the bench
* Without the DACs the integrator has no differential DC feedback and its
* output drifts, so the main V-to-I sees a fixed node A through 5 kOhm.
vnap naps 0 0.6
vnan nans 0 0.6
rnap naps ap 5k
rnan nans an 5k
xv31 ap an startp startn ib_v31 pd vdd 0 vtoi
xr31 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 startp startn vtune vdd 0 ring31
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

* assistant quantizer
xatt vinp vinn attp attn 0 attenuator
xv7 attp attn astartp astartn ib_v7 pd vdd 0 vtoi fingers=5
xr7 pa0 pa1 pa2 pa3 pa4 pa5 pa6 astartp astartn vtune vdd 0 ring7
xsa0 pa0 hold abit0 pd vdd 0 sampler
xsa1 pa1 hold abit1 pd vdd 0 sampler
xsa2 pa2 hold abit2 pd vdd 0 sampler
xsa3 pa3 hold abit3 pd vdd 0 sampler
xsa4 pa4 hold abit4 pd vdd 0 sampler
xsa5 pa5 hold abit5 pd vdd 0 sampler
xsa6 pa6 hold abit6 pd vdd 0 sampler

* start every ring with one edge
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0 v(ph5)={vdd} v(ph6)=0 v(ph7)={vdd} v(ph8)=0 v(ph9)={vdd} v(ph10)=0 v(ph11)={vdd} v(ph12)=0 v(ph13)={vdd} v(ph14)=0 v(ph15)={vdd} v(ph16)=0 v(ph17)={vdd} v(ph18)=0 v(ph19)={vdd} v(ph20)=0 v(ph21)={vdd} v(ph22)=0 v(ph23)={vdd} v(ph24)=0 v(ph25)={vdd} v(ph26)=0 v(ph27)={vdd} v(ph28)=0 v(ph29)={vdd} v(ph30)=0
.ic v(pa0)=0 v(pa1)={vdd} v(pa2)=0 v(pa3)={vdd} v(pa4)=0 v(pa5)={vdd} v(pa6)=0
.ic v(xbias.rph0)=0 v(xbias.rph1)={vdd} v(xbias.rph2)=0 v(xbias.rph3)={vdd} v(xbias.rph4)=0 v(xbias.rph5)={vdd} v(xbias.rph6)=0

.control
set num_threads=1
set wbias = 0
set wcm = 0
set w31 = 0
set w7 = 0
set okflag = 1
foreach run 0 1
  if $run > 0
    alterparam zon = 0
    reset
  end
  save v(vdd) i(vib) v(outp) v(outn) v(ph0) v(pa0)
  tran 0.1n 1000n
  let vddv = v(vdd)[0]
  let vmid = vddv/2
  let after = time gt 100e-9

  * bias current, last exit from a 1% band around its final value
  let ib = -i(vib)
  meas tran fin avg ib from=900n to=1000n
  let out = abs(ib - fin) gt 0.01*abs(fin)
  let ts = (vecmax(out*after*time) - 100e-9)*1e6
  if ts > $wbias
    set wbias = $&ts
  end

  * integrator output common mode
  let cm = (v(outp) + v(outn))/2
  meas tran fin avg cm from=900n to=1000n
  let out = abs(cm - fin) gt 0.01*abs(fin)
  let ts = (vecmax(out*after*time) - 100e-9)*1e6
  if ts > $wcm
    set wcm = $&ts
  end

  * ring frequencies period by period after release
  * The rises are counted first, so every measure below has a crossing.
  let npt = length(time)
  let hi = (v(ph0) gt vmid)*after
  let nr31 = floor(mean(hi[1,npt-1] gt hi[0,npt-2])*(npt-1) + 0.5) - 1
  let hi = (v(pa0) gt vmid)*after
  let nr7 = floor(mean(hi[1,npt-1] gt hi[0,npt-2])*(npt-1) + 0.5) - 1
  if nr31 < 9
    set okflag = 0
  end
  if nr7 < 9
    set okflag = 0
  end
  if $okflag > 0
    let tr = vector(nr31)
    let k = 0
    while k < nr31
      let kk = k + 1
      meas tran tk when v(ph0)=$&vmid rise=$&kk td=100n
      let tr[k] = tk
      let k = k + 1
    end
    let fin = 4/(tr[nr31-1] - tr[nr31-5])
    let ts = 0
    let m = 1
    while m < nr31
      if abs(1/(tr[m] - tr[m-1]) - fin) > 0.01*fin
        let ts = (tr[m] - 100e-9)*1e6
      end
      let m = m + 1
    end
    if ts > $w31
      set w31 = $&ts
    end
    let tr = vector(nr7)
    let k = 0
    while k < nr7
      let kk = k + 1
      meas tran tk when v(pa0)=$&vmid rise=$&kk td=100n
      let tr[k] = tk
      let k = k + 1
    end
    let fin = 4/(tr[nr7-1] - tr[nr7-5])
    let ts = 0
    let m = 1
    while m < nr7
      if abs(1/(tr[m] - tr[m-1]) - fin) > 0.01*fin
        let ts = (tr[m] - 100e-9)*1e6
      end
      let m = m + 1
    end
    if ts > $w7
      set w7 = $&ts
    end
  end
end

if $okflag > 0
  let worst = $wbias
  foreach val $wcm $w31 $w7
    if $val > worst
      let worst = $val
    end
  end
  echo settle_bias_us = $wbias
  echo settle_cm_us = $wcm
  echo settle_ring31_us = $w31
  echo settle_ring7_us = $w7
  echo settle_us = $&worst
else
  echo a ring stopped after release, figures withheld
end
.endc

.end
