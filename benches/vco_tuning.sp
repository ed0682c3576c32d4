* Main ring tuning with the frequency-locked loop

* solver
* The replica pump nodes leave the operating point singular at slow_cold with
* pd low, and a 1 TOhm shunt on every node lets it converge. KLU is about 10%
* faster on this deck, which has no .noise.
.option klu rshunt=1e12

* supplies and references
vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 10k
vpds pds 0 0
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
* Rest until 110 ns, then +1.2, +0.4, +0.2, -0.2, -0.4 and -1.2 V. The
* falling steps come in one run down the curve, because the V-to-I settles
* slowest into the floor.
vap aps 0 pwl(0 0.6 110n 0.6 110.1n 1.2 140n 1.2 140.1n 0.8 165n 0.8 165.1n 0.7
+ 200n 0.7 200.1n 0.5 240n 0.5 240.1n 0.4 275n 0.4 275.1n 0)
van ans 0 pwl(0 0.6 110n 0.6 110.1n 0 140n 0 140.1n 0.4 165n 0.4 165.1n 0.5
+ 200n 0.5 200.1n 0.7 240n 0.7 240.1n 0.8 275n 0.8 275.1n 1.2)
rap aps ap 5k
ran ans an 5k

* main quantizer
xvtoi ap an startp startn ib_v31 pd vdd 0 vtoi
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 startp startn vtune pd vdd 0 ring31

* sampler inputs as the ring load
* With the clock held low a sampler switches only its input stage, so each
* phase carries that stage and the gate it drives. This load gives the rest
* count of the 31 whole samplers within 0.1 count and halves the run time.
.subckt sampler_input ph pd vdd vss
xmh vddg pd vdd vdd sg13_lv_pmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmp x1s ph vddg vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc x1 vss x1s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn x1 ph vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpre y1 vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmeval y1 x1 ys vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmfoot ys vss vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends sampler_input
xs0 ph0 pd vdd 0 sampler_input
xs1 ph1 pd vdd 0 sampler_input
xs2 ph2 pd vdd 0 sampler_input
xs3 ph3 pd vdd 0 sampler_input
xs4 ph4 pd vdd 0 sampler_input
xs5 ph5 pd vdd 0 sampler_input
xs6 ph6 pd vdd 0 sampler_input
xs7 ph7 pd vdd 0 sampler_input
xs8 ph8 pd vdd 0 sampler_input
xs9 ph9 pd vdd 0 sampler_input
xs10 ph10 pd vdd 0 sampler_input
xs11 ph11 pd vdd 0 sampler_input
xs12 ph12 pd vdd 0 sampler_input
xs13 ph13 pd vdd 0 sampler_input
xs14 ph14 pd vdd 0 sampler_input
xs15 ph15 pd vdd 0 sampler_input
xs16 ph16 pd vdd 0 sampler_input
xs17 ph17 pd vdd 0 sampler_input
xs18 ph18 pd vdd 0 sampler_input
xs19 ph19 pd vdd 0 sampler_input
xs20 ph20 pd vdd 0 sampler_input
xs21 ph21 pd vdd 0 sampler_input
xs22 ph22 pd vdd 0 sampler_input
xs23 ph23 pd vdd 0 sampler_input
xs24 ph24 pd vdd 0 sampler_input
xs25 ph25 pd vdd 0 sampler_input
xs26 ph26 pd vdd 0 sampler_input
xs27 ph27 pd vdd 0 sampler_input
xs28 ph28 pd vdd 0 sampler_input
xs29 ph29 pd vdd 0 sampler_input
xs30 ph30 pd vdd 0 sampler_input

* start both rings with one edge
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0 v(ph5)={vdd} v(ph6)=0 v(ph7)={vdd} v(ph8)=0 v(ph9)={vdd} v(ph10)=0 v(ph11)={vdd} v(ph12)=0 v(ph13)={vdd} v(ph14)=0 v(ph15)={vdd} v(ph16)=0 v(ph17)={vdd} v(ph18)=0 v(ph19)={vdd} v(ph20)=0 v(ph21)={vdd} v(ph22)=0 v(ph23)={vdd} v(ph24)=0 v(ph25)={vdd} v(ph26)=0 v(ph27)={vdd} v(ph28)=0 v(ph29)={vdd} v(ph30)=0
.ic v(xbias.rph0)=0 v(xbias.rph1)={vdd} v(xbias.rph2)=0 v(xbias.rph3)={vdd} v(xbias.rph4)=0 v(xbias.rph5)={vdd} v(xbias.rph6)=0

* start vtune and the pump at the lock
* The loop takes over 300 ns to pull vtune in from the power-down preset, so
* both start at the lock measured at each corner, picked by the supply
* (0.54 V at slow_cold, 0.41 V at typ, 0.39 V at fast_hot). The loop then
* only trims during the rest window. The wakeup bench covers the lock from
* the preset.
.param vlock={vdd < 1.14 ? 0.54 : vdd > 1.26 ? 0.39 : 0.41}
.ic v(xbias.vpump)={vlock} v(vtune)={vlock}

.control
set num_threads=1
save v(vdd) v(vtune) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23) v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30)
tran 0.1n 310n

* measure windows, rest and the six node-A levels
* Each window starts once the V-to-I has settled and ends at the next step.
compose wbegin values 80n 128n 152n 190n 227n 262n 297n
compose wend values 110n 140n 165n 200n 240n 275n 310n
let count = vector(7)*0
let vmid = v(vdd)[0]/2
let okflag = 1

* count of each window from one edge running through the ring
* The phase that crosses first after the window start holds the edge. It is
* found on the time points, so that no measure runs on a phase that does not
* cross before the end. Two stages later gives the stage delay, then the count
* is taken over the widest even span of stages, up to 60, that ends inside the
* window.
let npt = length(time)
let tlate = time[1,npt-1]
let w = 0
while w < 7
  let tstart = wbegin[w]
  let tstop = wend[w]
  let tfirst = 1e99
  let k1 = 0
  let k = 0
  while k < 31
    set node = ph{$&k}
    let high = v($node) gt vmid
    let hit = abs(high[1,npt-1] - high[0,npt-2])*(tlate ge tstart)
    let tk = vecmin(hit*tlate + (1 - hit)*1e99)
    if tk < tfirst
      let tfirst = tk
      let k1 = k
    end
    let k = k + 1
  end
  let t1 = 1e99
  let t2 = 1e99
  if tfirst < tstop
    set node = ph{$&k1}
    meas tran t1 when v($node)=$&vmid cross=1 td=$&tstart > /dev/null
    let k = k1 + 2 - 31*floor((k1 + 2)/31)
    set node = ph{$&k}
    meas tran t2 when v($node)=$&vmid cross=1 td=$&t1 > /dev/null
  end
  if t2 > tstop
    let okflag = 0
  else
    let span = 2
    let tspan = t2
    let m = 2*floor(0.45*(tstop - t1)/((t2 - t1)/2))
    if m > 60
      let m = 60
    end
    if m > 2
      let k = k1 + m - 31*floor((k1 + m)/31)
      let crossing = 1 + floor(m/31)
      let tm = 1e99
      set node = ph{$&k}
      meas tran tm when v($node)=$&vmid cross=$&crossing td=$&t1 > /dev/null
      if tm < tstop
        let span = m
        let tspan = tm
      end
    end
    let count[w] = span/(tspan - t1)/160e6
  end
  let w = w + 1
end

* vtune settled over the rest window
meas tran vlate avg v(vtune) from=80n to=110n > /dev/null
meas tran vearly avg v(vtune) from=50n to=80n > /dev/null
let drift = 1e3*(vlate - vearly)
if abs(drift) > 10
  echo vtune moved $&drift mV during the rest window
  let okflag = 0
end

if okflag > 0
  let c0 = count[0]
  let cmax = count[1]
  let cp4 = count[2]
  let cp2 = count[3]
  let cm2 = count[4]
  let cm4 = count[5]
  let cmin = count[6]
  let kc = (cp2 - cm2)/0.4
  echo rest_count = $&c0
  echo kc_counts_per_v = $&kc
  echo count_m0p4 = $&cm4
  echo count_m0p2 = $&cm2
  echo count_0 = $&c0
  echo count_p0p2 = $&cp2
  echo count_p0p4 = $&cp4
  echo max_count = $&cmax
  echo min_count = $&cmin
  echo vtune_rest_v = $&vlate
  echo vtune_drift_mv = $&drift
else
  echo a count window did not measure or vtune had not settled, figures withheld
end
.endc

.end
