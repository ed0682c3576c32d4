* Whole modulator in power-down, clock held
.include $ROOT/circuits/quantizer_main.sp
.include $ROOT/circuits/quantizer_aux.sp
.include $ROOT/circuits/modulator.sp

.param vcm=0.75 clocklevel=0

* supply, reference and held clock
vdd vdd 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 1k
vclk clksrc 0 {clocklevel * vdd}
rclk clksrc clk 50
vpd pdsrc 0 {vdd}
rpd pdsrc pd 50

vinp inpsrc 0 {vcm}
vinn innsrc 0 {vcm}
rinp inpsrc vinp 50
rinn innsrc vinn 50

xmod vinp vinn vref clk pd
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11 d1_12 d1_13 d1_14 d1_15
+ d1_16 d1_17 d1_18 d1_19 d1_20 d1_21 d1_22 d1_23 d1_24 d1_25 d1_26 d1_27 d1_28 d1_29 d1_30
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 vdd 0 modulator

* pin loads of the bench sources
cvref vref 0 50f
cclk clk 0 20f
cvinp vinp 0 50f
cvinn vinn 0 50f

* Start each run from the power-down operating point, not from uic. With
* every node at 0 V and the sources at full value the first time point
* failed at fast_hot, and the weak vtune preset needs several us to settle.
.save i(vdd)
.tran 5n 500n

.control
set num_threads=1
set okflag = 1

* run with the clock held low, then held high
foreach level 0 1
  alterparam clocklevel=$level
  reset
  run
  let early = 1e99
  let late = 1e99
  meas tran early avg i(vdd) from=100n to=300n
  meas tran late avg i(vdd) from=300n to=500n
  if late > 1e98
    set okflag = 0
  end
  if early > 1e98
    set okflag = 0
  end

  * check that the current has settled
  if abs(late - early) > 0.01 * abs(late) + 1e-9
    echo power-down current still moving with the clock at level $level
    set okflag = 0
  end
  let microamps = -late * 1e6
  if $level > 0
    set idd_high = "$&microamps"
  else
    set idd_low = "$&microamps"
  end
end

* report both levels and the worse
if $okflag > 0
  let low = $idd_low
  let high = $idd_high
  let worst = low
  if high > worst
    let worst = high
  end
  echo idd_low_ua = $&low
  echo idd_high_ua = $&high
  echo idd_ua = $&worst
else
  echo a power-down measurement failed, figures withheld
end
rusage cputime
.endc
.end
