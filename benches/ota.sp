* OTA loop gain in the integrator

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
* Until the bias block exists the lines come from diodes of the unit's own size fed by a
* bench current of 4.17 uA.
ibp1 vbp1 0 4.17u
xdbp1 vbp1 vbp1 vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
ibn1 vdd vbn1 4.17u
xdbn1 vbn1 vbn1 0 0 sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cbp1 vbp1 vdd 2p
cbn1 vbn1 0 2p

* integrator around the ota
* The integrator is rebuilt from its own devices so that the loop can be opened at the ota outputs.
xrip vinp sump 0 rppd w=2u l=19.1u b=0
xrin vinn sumn 0 rppd w=2u l=19.1u b=0
xcip sump olp_n cap_cmim w=49.1u l=49.1u
xcin sumn olp_p cap_cmim w=49.1u l=49.1u
* wire load estimate, as in the integrator
cwsp sump 0 30f
cwsn sumn 0 30f
cwop olp_p 0 20f
cwon olp_n 0 20f
xota sump sumn oap oan vcmref ibias pd vdd 0 ota

* loop break with series voltage and shunt current injection
vbrkp oap olp_p dc 0 ac 0.5
vbrkn oan olp_n dc 0 ac 0.5 180
ibrkp 0 olp_p dc 0 ac 0
ibrkn 0 olp_n dc 0 ac 0 180

* adder and node-A units
* The 59 ELD and DAC2 units on node A are their output capacitance, 5.5 fF per side each (the
* fast_hot value, the largest of the three corners).
xadd olp_p olp_n ap an 0 adder
cdap ap 0 325f
cdan an 0 325f

* summing-node DAC units
* 58 of the 59 units are transistors, 29 high and 29 low so that the operating point stays
* balanced. The 59th is its 5.5 fF output capacitance.
cdsp sump 0 5.5f
cdsn sumn 0 5.5f
xdh0 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl0 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh1 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl1 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh2 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl2 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh3 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl3 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh4 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl4 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh5 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl5 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh6 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl6 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh7 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl7 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh8 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl8 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh9 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl9 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh10 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl10 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh11 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl11 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh12 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl12 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh13 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl13 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh14 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl14 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh15 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl15 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh16 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl16 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh17 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl17 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh18 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl18 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh19 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl19 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh20 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl20 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh21 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl21 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh22 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl22 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh23 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl23 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh24 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl24 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh25 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl25 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh26 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl26 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh27 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl27 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh28 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl28 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit

.control
set num_threads=1
op

* stack margins from the operating point
let mst = abs(@n.xota.xmt.nsg13_lv_nmos[vds]) - abs(@n.xota.xmt.nsg13_lv_nmos[vdss])
let m1p = abs(@n.xota.xm1p.nsg13_lv_nmos[vds]) - abs(@n.xota.xm1p.nsg13_lv_nmos[vdss])
let m1n = abs(@n.xota.xm1n.nsg13_lv_nmos[vds]) - abs(@n.xota.xm1n.nsg13_lv_nmos[vdss])
let mncp = abs(@n.xota.xmncp.nsg13_lv_nmos[vds]) - abs(@n.xota.xmncp.nsg13_lv_nmos[vdss])
let mncn = abs(@n.xota.xmncn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmncn.nsg13_lv_nmos[vdss])
let mpcp = abs(@n.xota.xmpcp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpcp.nsg13_lv_pmos[vdss])
let mpcn = abs(@n.xota.xmpcn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpcn.nsg13_lv_pmos[vdss])
let mplp = abs(@n.xota.xmplp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmplp.nsg13_lv_pmos[vdss])
let mpln = abs(@n.xota.xmpln.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpln.nsg13_lv_pmos[vdss])
let margin = mst
if m1p lt margin
  let margin = m1p
end
if m1n lt margin
  let margin = m1n
end
if mncp lt margin
  let margin = mncp
end
if mncn lt margin
  let margin = mncn
end
if mpcp lt margin
  let margin = mpcp
end
if mpcn lt margin
  let margin = mpcn
end
if mplp lt margin
  let margin = mplp
end
if mpln lt margin
  let margin = mpln
end
let margin_mv = margin * 1000
let tail_mv = mst * 1000
let input_mv = m1p * 1000
let ncasc_mv = mncp * 1000
let pcasc_mv = mpcp * 1000
let load_mv = mplp * 1000
echo "stack margins in mV: tail $&tail_mv, input $&input_mv, NMOS cascode $&ncasc_mv, PMOS cascode $&pcasc_mv, load $&load_mv"
echo "output common mode $&v(oap) V"
echo "saturation_margin_mv = $&margin_mv"

* run 1: series voltage injection
ac dec 40 1 3g
let tv = -(v(oap) - v(oan)) / (v(olp_p) - v(olp_n))
let aota = (v(oap) - v(oan)) / (v(sump) - v(sumn))

* run 2: shunt current injection
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 0.5
alter @ibrkn[acmag] = 0.5
ac dec 40 1 3g
let ir = i(vbrkp) - i(vbrkn)
let ti = -ir / (ir + 1)

* combine the two injections
* Middlebrook's double injection gives the loop gain without a loading error:
* T = (Tv Ti - 1) / (Tv + Ti + 2).
let tvi = ac1.tv
let tloop = (tvi * ti - 1) / (tvi + ti + 2)
let tdb = db(tloop)
let tph = cph(tloop) * 180 / pi
let adb = db(ac1.aota)

* measure, with sentinels so that a failed measure prints nothing
let ugf = -1
let phu = 999
let gbw = -1
let a0 = -999
meas ac ugf when tdb=0 fall=last
meas ac phu find tph at=ugf
meas ac gbw when adb=0 fall=1
meas ac a0 find adb at=10

if ugf gt 0
  if phu lt 900
    let pm = 180 + phu
    echo "phase_margin_deg = $&pm"
    let ugf_mhz = ugf / 1e6
    echo "loop_ugf_mhz = $&ugf_mhz"
  end
end
if gbw gt 0
  let gbw_mhz = gbw / 1e6
  echo "gbw_mhz = $&gbw_mhz"
end
if a0 gt -900
  echo "dc_gain_db = $&a0"
end
.endc
.end
