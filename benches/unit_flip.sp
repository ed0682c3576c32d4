* One DAC1 and one ELD unit flip

.param ts=6.25n
.param t1=20n
.param t2=70n

* supply and references
vdd vdd 0 {vdd}
vcr vcrsrc 0 0.6
rcr vcrsrc vcmref 1k
ib vdd ibias 10u
vpd pd 0 0

* input common mode through the source impedance
vip inpsrc 0 0.75
vin innsrc 0 0.75
rip inpsrc vinp 50
rin innsrc vinn 50

* DAC gate lines
* Until the bias block exists the lines come from diodes of the unit's own size fed by bench
* currents: 4.17 uA for DAC1 and 1 uA for the ELD units (kd near 0.8, before the coefficient
* script sets it).
ibp1 vbp1 0 4.17u
xdbp1 vbp1 vbp1 vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
ibn1 vdd vbn1 4.17u
xdbn1 vbn1 vbn1 0 0 sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
ibpe vbpe 0 1u
xdbpe vbpe vbpe vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
ibne vdd vbne 1u
xdbne vbne vbne 0 0 sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cbp1 vbp1 vdd 2p
cbn1 vbn1 0 2p
cbpe vbpe vdd 2p
cbne vbne 0 2p

* bit drive, one clock each, through the sampler's output resistance
vb1 b1src 0 pwl(0 0 {t1} 0 {t1 + 100p} {vdd} {t1 + ts} {vdd} {t1 + ts + 100p} 0)
rb1 b1src bit1 1k
vbe besrc 0 pwl(0 0 {t2} 0 {t2 + 100p} {vdd} {t2 + ts} {vdd} {t2 + ts + 100p} 0)
rbe besrc bite 1k

* integrator and adder
xint vinp vinn sump sumn vintp vintn vcmref ibias pd vdd 0 integrator
xadd vintp vintn ap an 0 adder

* DAC1 pair on the summing nodes
* Each flipping unit has a partner held high, so the currents start balanced. The other 57 units
* on each node are their output capacitance, 5.5 fF per side (the largest of the three corners).
xd1 bit1 sumn sump vbp1 vbn1 vdd 0 dac_unit
xd1s vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
cdsp sump 0 313f
cdsn sumn 0 313f

* ELD pair on node A
xde bite an ap vbpe vbne vdd 0 dac_unit
xdes vdd an ap vbpe vbne vdd 0 dac_unit
cdap ap 0 313f
cdan an 0 313f

.control
set num_threads=1
tran 10p 110n

* node A and integrator output, differential
let va = v(ap) - v(an)
let vi = v(vintp) - v(vintn)

* sentinels: a measure that fails leaves its sentinel and prints nothing
let a0 = 99
let a1 = 99
let a5 = 99
let i0 = 99
let i1 = 99
let e0 = 99
let e1 = 99
meas tran a0 find va at=19.9n
meas tran a1 find va at=26.25n
meas tran a5 find va at=56n
meas tran i0 find vi at=19.9n
meas tran i1 find vi at=26.25n
meas tran e0 find va at=69.9n
meas tran e1 find va at=76.25n

* A high bit lowers node A, so both changes must come out negative.
let dac1_settled = (a5 - a0) * 1000
let dac1_end = (a1 - a0) * 1000
let int_step = (i1 - i0) * 1000
let eld_end = (e1 - e0) * 1000
if a0 lt 9
  if a5 lt 9
    if dac1_settled lt 0
      let dac1_step_mv = -dac1_settled
      echo "dac1_step_mv = $&dac1_step_mv"
    end
  end
  if a1 lt 9
    let dac1_end_mv = -dac1_end
    echo "dac1_end_mv = $&dac1_end_mv"
  end
end
if i0 lt 9
  if i1 lt 9
    let int_step_mv = -int_step
    echo "int_step_mv = $&int_step_mv"
  end
end
if e0 lt 9
  if e1 lt 9
    if eld_end lt 0
      let eld_step_mv = -eld_end
      echo "eld_step_mv = $&eld_step_mv"
    end
  end
end
.endc
.end
