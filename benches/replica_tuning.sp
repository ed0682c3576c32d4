* Replica ring tuning against vtune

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

* bias block with the frequency-locked loop opened at vtune
* The staircase holds vtune for 125 ns per step, 0 to vdd in 12 steps, after
* 300 ns for the reference to start. The pump current flows into this source.
xbias vref clkb pd ib_ota ib_v31 ib_v7 vbp1 vbn1 vbpe vbne vcmref vtune vdd 0 bias
vtune vtune 0 pwl(0 0 300n 0
+ 425n 0 426n {1*vdd/12} 550n {1*vdd/12} 551n {2*vdd/12} 675n {2*vdd/12} 676n {3*vdd/12}
+ 800n {3*vdd/12} 801n {4*vdd/12} 925n {4*vdd/12} 926n {5*vdd/12} 1050n {5*vdd/12} 1051n {6*vdd/12}
+ 1175n {6*vdd/12} 1176n {7*vdd/12} 1300n {7*vdd/12} 1301n {8*vdd/12} 1425n {8*vdd/12} 1426n {9*vdd/12}
+ 1550n {9*vdd/12} 1551n {10*vdd/12} 1675n {10*vdd/12} 1676n {11*vdd/12} 1800n {11*vdd/12} 1801n {vdd})

* loads of the bias outputs
xlota ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl31 ib_v31 ib_v31 0 0 sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
xl7 ib_v7 ib_v7 0 0 sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u

* start the replica ring with one edge
.ic v(xbias.rph0)=0 v(xbias.rph1)={vdd} v(xbias.rph2)=0 v(xbias.rph3)={vdd} v(xbias.rph4)=0 v(xbias.rph5)={vdd} v(xbias.rph6)=0

.control
set num_threads=1
save v(xbias.rph0) v(vtune) v(vdd)
tran 0.1n 1925n

* measure the count of each step from one replica period
meas tran vddv avg v(vdd) from=300n to=400n
let vmid = vddv/2
let npt = 13
let vt = vector(npt)*vddv/12
let cnt = vector(npt)*0
let ok = 1
let k = 0
while k < npt
  let tstart = 300e-9 + k*125e-9 + 25e-9
  let ta = 1e99
  let tb = 1e99
  meas tran ta when v(xbias.rph0)=$&vmid rise=1 td=$&tstart
  meas tran tb when v(xbias.rph0)=$&vmid rise=2 td=$&tstart
  if tb > 1e98
    let ok = 0
  else
    if tb > tstart + 100e-9
      let ok = 0
    end
    let cnt[k] = 14/(tb - ta)/160e6
  end
  let vk = vt[k]
  let ck = cnt[k]
  echo step $&k vtune $&vk count $&ck
  let k = k + 1
end

* lock point where the count crosses 3.5
let klock = -1
let k = 0
while k < npt - 1
  if klock < 0
    if cnt[k] < 3.5
      if cnt[k+1] >= 3.5
        let klock = k
      end
    end
  end
  let k = k + 1
end

* monotonic range around the lock, steps of at least 0.05 counts
if klock >= 0
  let vlock = vt[klock] + (3.5 - cnt[klock])*(vt[klock+1] - vt[klock])/(cnt[klock+1] - cnt[klock])
  let klo = klock
  let go = 1
  while go > 0
    let go = 0
    if klo > 0
      if cnt[klo-1] < cnt[klo] - 0.05
        let klo = klo - 1
        let go = 1
      end
    end
  end
  let khi = klock + 1
  let go = 1
  while go > 0
    let go = 0
    if khi < npt - 1
      if cnt[khi+1] > cnt[khi] + 0.05
        let khi = khi + 1
        let go = 1
      end
    end
  end
  let mlo = vlock - vt[klo]
  let mhi = vt[khi] - vlock
  let margin = mlo
  if mhi < mlo
    let margin = mhi
  end
  if ok > 0
    echo vtune_lock_v = $&vlock
    echo vtune_margin_v = $&margin
    let c0 = cnt[0]
    let c12 = cnt[12]
    echo count_at_0v = $&c0
    echo count_at_vdd = $&c12
  else
    echo a step has no replica period, figures withheld
  end
else
  echo the replica count never crosses 3.5, figures withheld
end
.endc

.end
