* OTA start-up and overload recovery

* Keep these times in step with the control section.
.param ts=6.25n
.param trel=0 pdhigh=0 tref=200n tover1=262.5n tover2=425n
.param nover=15 nback=8

* supply and references
vdd vdd 0 {vdd}
vcr vcrsrc 0 0.6
rcr vcrsrc vcmref 1k

* power-down and bias currents from the release
* The bias block holds every current off and parks the DAC lines at their rails while pd is
* high, so the bench does the same and starts all of them at the release.
vpd pdsrc 0 pwl(0 {pdhigh*vdd} {trel+0.1n} {pdhigh*vdd} {trel+0.2n} 0)
rpd pdsrc pd 1k
vpdb pdbsrc 0 pwl(0 {(1-pdhigh)*vdd} {trel+0.1n} {(1-pdhigh)*vdd} {trel+0.2n} {vdd})
ib vdd ibias pwl(0 0 {trel+0.1n} 0 {trel+0.2n} 10u)

* input common mode through the source impedance
vip inpsrc 0 0.75
vin innsrc 0 0.75
rip inpsrc vinp 50
rin innsrc vinn 50

* DAC gate lines
* The diodes are ten units wide and carry ten unit currents. A diode of one unit takes about
* 1 us to charge the gates of 59 units, which would hide the ota's own start-up.
ibp1 vbp1 0 pwl(0 0 {trel+0.1n} 0 {trel+0.2n} 41.7u)
xdbp1 vbp1 vbp1 vdd vdd sg13_lv_pmos w=60u l=3u ng=10 ad=11.4p as=13.2p pd=63.8u ps=76.4u
ibn1 vdd vbn1 pwl(0 0 {trel+0.1n} 0 {trel+0.2n} 41.7u)
xdbn1 vbn1 vbn1 0 0 sg13_lv_nmos w=10u l=8u ng=10 ad=1.9p as=2.2p pd=13.8u ps=16.4u
cbp1 vbp1 vdd 2p
cbn1 vbn1 0 2p
xpbp1 vbp1 pdbsrc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpbn1 vbn1 pdsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* integrator and adder
xint vinp vinn sump sumn vintp vintn vcmref ibias pd vdd 0 integrator
xadd vintp vintn ap an 0 adder

* node-A units
* The 59 ELD and DAC2 units on node A are their output capacitance, 5.5 fF per side each (the
* fast_hot value, the largest of the three corners).
cdap ap 0 325f
cdan an 0 325f

* bit patterns, low in power-down
* In balance 29 units are high, 29 low and one toggles every clock. The reference step walks
* node A down and back with 4 units for 4 clocks each. Each overload flips 20 units the same
* way for nover clocks, then 4 units flip the other way for nback clocks and must walk node A
* back at 100 mV per clock once the integrator is linear again.
vfp fpsrc 0 pwl(0 0 {trel+0.1n} 0 {trel+0.2n} {vdd} {tover1} {vdd} {tover1+0.1n} 0
+ {tover1+nover*ts} 0 {tover1+nover*ts+0.1n} {vdd})
vfn fnsrc 0 pwl(0 0 {tover2} 0 {tover2+0.1n} {vdd} {tover2+nover*ts} {vdd} {tover2+nover*ts+0.1n} 0)
vrn rnsrc 0 pwl(0 0 {tref} 0 {tref+0.1n} {vdd} {tref+4*ts} {vdd} {tref+4*ts+0.1n} 0
+ {tover1+nover*ts} 0 {tover1+nover*ts+0.1n} {vdd}
+ {tover1+(nover+nback)*ts} {vdd} {tover1+(nover+nback)*ts+0.1n} 0)
vrp rpsrc 0 pwl(0 0 {trel+0.1n} 0 {trel+0.2n} {vdd} {tref+4*ts} {vdd} {tref+4*ts+0.1n} 0
+ {tref+8*ts} 0 {tref+8*ts+0.1n} {vdd}
+ {tover2+nover*ts} {vdd} {tover2+nover*ts+0.1n} 0
+ {tover2+(nover+nback)*ts} 0 {tover2+(nover+nback)*ts+0.1n} {vdd})
vsh shsrc 0 pwl(0 0 {trel+0.1n} 0 {trel+0.2n} {vdd})
vsl slsrc 0 0
vtg tgsrc 0 pulse(0 {vdd} {trel+ts} 0.1n 0.1n {ts-0.1n} {2*ts})

* bit source impedance of the sampler output
rfp fpsrc bfp 1k
rfn fnsrc bfn 1k
rrp rpsrc brp 1k
rrn rnsrc brn 1k
rsh shsrc bsh 1k
rsl slsrc bsl 1k
rtg tgsrc btg 1k
bfpc fpcsrc 0 v={vdd}-v(fpsrc)
bfnc fncsrc 0 v={vdd}-v(fnsrc)
brpc rpcsrc 0 v={vdd}-v(rpsrc)
brnc rncsrc 0 v={vdd}-v(rnsrc)
bshc shcsrc 0 v={vdd}-v(shsrc)
bslc slcsrc 0 v={vdd}-v(slsrc)
btgc tgcsrc 0 v={vdd}-v(tgsrc)
rfpc fpcsrc bfpc 1k
rfnc fncsrc bfnc 1k
rrpc rpcsrc brpc 1k
rrnc rncsrc brnc 1k
rshc shcsrc bshc 1k
rslc slcsrc bslc 1k
rtgc tgcsrc btgc 1k

* summing-node units, 31 DAC1 and 28 DAC3, all on the DAC1 lines
xfp0 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp1 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp2 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp3 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp4 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp5 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp6 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp7 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp8 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp9 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp10 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp11 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp12 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp13 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp14 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp15 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp16 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp17 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp18 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfp19 bfp bfpc bfp bfpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn0 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn1 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn2 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn3 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn4 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn5 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn6 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn7 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn8 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn9 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn10 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn11 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn12 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn13 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn14 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn15 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn16 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn17 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn18 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xfn19 bfn bfnc bfn bfnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xrp0 brp brpc brp brpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xrp1 brp brpc brp brpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xrp2 brp brpc brp brpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xrp3 brp brpc brp brpc sumn sump vbp1 vbn1 vdd 0 dac_unit
xrn0 brn brnc brn brnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xrn1 brn brnc brn brnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xrn2 brn brnc brn brnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xrn3 brn brnc brn brnc sumn sump vbp1 vbn1 vdd 0 dac_unit
xsh0 bsh bshc bsh bshc sumn sump vbp1 vbn1 vdd 0 dac_unit
xsh1 bsh bshc bsh bshc sumn sump vbp1 vbn1 vdd 0 dac_unit
xsh2 bsh bshc bsh bshc sumn sump vbp1 vbn1 vdd 0 dac_unit
xsh3 bsh bshc bsh bshc sumn sump vbp1 vbn1 vdd 0 dac_unit
xsh4 bsh bshc bsh bshc sumn sump vbp1 vbn1 vdd 0 dac_unit
xsl0 bsl bslc bsl bslc sumn sump vbp1 vbn1 vdd 0 dac_unit
xsl1 bsl bslc bsl bslc sumn sump vbp1 vbn1 vdd 0 dac_unit
xsl2 bsl bslc bsl bslc sumn sump vbp1 vbn1 vdd 0 dac_unit
xsl3 bsl bslc bsl bslc sumn sump vbp1 vbn1 vdd 0 dac_unit
xsl4 bsl bslc bsl bslc sumn sump vbp1 vbn1 vdd 0 dac_unit
xtg0 btg btgc btg btgc sumn sump vbp1 vbn1 vdd 0 dac_unit

.control
set num_threads=1
save vintp vintn ap an vcmref
let failed = 0

* run 1: uic from 0 V with pd low, then the reference step and both overloads
tran 100p 575n uic
let release = 0
let window = release + 190n
let ocm = (v(vintp) + v(vintn))/2
let cmerr = abs(ocm - v(vcmref)) - 10m
let tlast = -1
let cmend = 99
meas tran tlast when cmerr=0 cross=last from=$&release to=$&window > /dev/null
meas tran cmend find cmerr at=$&window > /dev/null
let startup_uic_ns = -1
if tlast gt 0
  if cmend lt 0
    let startup_uic_ns = (tlast - release) * 1e9
  end
end
let cm_error_mv = (cmend + 10m) * 1000
echo "ota_startup: from uic, output common mode within $&cm_error_mv mV of vcmref at 190 ns"

* recovery after the reference step and after each overload
* The increments span two clocks, so the toggling unit cancels. Recovery is the first clock
* from which every later two-clock increment is within 20% of 8 unit-clocks (200 mV).
let ts = 6.25n
let va = v(ap) - v(an)
let start = vector(3)
let start[0] = 200n
let start[1] = 262.5n + 15*ts
let start[2] = 425n + 15*ts
let expected = vector(3)
let expected[0] = -0.2
let expected[1] = -0.2
let expected[2] = 0.2
let windows = vector(3)
let windows[0] = 3
let windows[1] = 7
let windows[2] = 7
let recovery = vector(3)
let peak = vector(3)
let trial = 0
while trial lt 3
  let sample = vector(9)
  let k = 0
  while k le windows[trial] + 1
    let at = start[trial] + k*ts
    let value = 99
    meas tran value find va at=$&at > /dev/null
    if value gt 9
      let failed = failed + 1
    end
    let sample[k] = value
    let k = k + 1
  end
  let peak[trial] = sample[0] * 1000
  let first = -1
  let k = windows[trial] - 1
  while k ge 0
    let step = sample[k+2] - sample[k]
    if abs(step - expected[trial]) le 0.2*abs(expected[trial])
      let first = k
      let k = k - 1
    else
      let k = -1
    end
  end
  let recovery[trial] = -1
  if first ge 0
    let recovery[trial] = first * ts * 1e9
  end
  let trial = trial + 1
end
let recovery_linear_ns = recovery[0]
let recovery_pos_ns = recovery[1]
let recovery_neg_ns = recovery[2]
let overload_pos_mv = peak[1]
let overload_neg_mv = peak[2]
echo "ota_startup: node A at the end of each overload $&overload_pos_mv mV and $&overload_neg_mv mV"

* keep the figures of run 1 across the reset
set run1 = ( $&startup_uic_ns $&recovery_linear_ns $&recovery_pos_ns $&recovery_neg_ns $&overload_pos_mv $&overload_neg_mv $&failed )

* run 2: pd high for 50 ns, then released
alterparam trel=50n
alterparam pdhigh=1
alterparam tref=9u
alterparam tover1=10u
alterparam tover2=11u
reset
save vintp vintn ap an vcmref
tran 100p 250n uic
let release = 50n
let window = release + 190n
let ocm = (v(vintp) + v(vintn))/2
let cmerr = abs(ocm - v(vcmref)) - 10m
let tlast = -1
let cmend = 99
let parkp = 99
let parkn = 99
meas tran tlast when cmerr=0 cross=last from=$&release to=$&window > /dev/null
meas tran cmend find cmerr at=$&window > /dev/null
meas tran parkp find v(vintp) at=49n > /dev/null
meas tran parkn find v(vintn) at=49n > /dev/null
let startup_release_ns = -1
if tlast gt 0
  if cmend lt 0
    let startup_release_ns = (tlast - release) * 1e9
  end
end
let cm_error_mv = (cmend + 10m) * 1000
echo "ota_startup: from release, output common mode within $&cm_error_mv mV of vcmref at 190 ns"

* figures, none printed for a trial that did not settle or recover
let startup_uic_ns = $run1[1]
let recovery_linear_ns = $run1[2]
let recovery_pos_ns = $run1[3]
let recovery_neg_ns = $run1[4]
let overload_pos_mv = $run1[5]
let overload_neg_mv = $run1[6]
let failed = $run1[7]
if parkp gt 9
  let failed = failed + 1
end
if parkn gt 9
  let failed = failed + 1
end
if failed eq 0
  let park_mv = abs(parkp) * 1000
  if abs(parkn) gt abs(parkp)
    let park_mv = abs(parkn) * 1000
  end
  echo "park_mv = $&park_mv"
  if startup_uic_ns ge 0
    echo "startup_uic_ns = $&startup_uic_ns"
  end
  if startup_release_ns ge 0
    echo "startup_release_ns = $&startup_release_ns"
  end
  if startup_uic_ns ge 0
    if startup_release_ns ge 0
      let startup_ns = startup_uic_ns
      if startup_release_ns gt startup_ns
        let startup_ns = startup_release_ns
      end
      echo "startup_ns = $&startup_ns"
    end
  end
  echo "overload_pos_mv = $&overload_pos_mv"
  echo "overload_neg_mv = $&overload_neg_mv"
  if recovery_linear_ns ge 0
    echo "recovery_linear_ns = $&recovery_linear_ns"
  end
  if recovery_pos_ns ge 0
    echo "recovery_pos_ns = $&recovery_pos_ns"
  end
  if recovery_neg_ns ge 0
    echo "recovery_neg_ns = $&recovery_neg_ns"
  end
  if recovery_pos_ns ge 0
    if recovery_neg_ns ge 0
      let recovery_ns = recovery_pos_ns
      if recovery_neg_ns gt recovery_ns
        let recovery_ns = recovery_neg_ns
      end
      echo "recovery_ns = $&recovery_ns"
    end
  end
else
  echo "ota_startup: $&failed samples did not measure"
end
rusage cputime
.endc
.end
