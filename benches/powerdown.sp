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

* The gated nodes float in power-down and the operating point does not
* converge, so the run starts from uic and averages the last 0.5 us.
* pin loads of the bench sources
cvref vref 0 50f
cclk clk 0 20f
cvinp vinp 0 50f
cvinn vinn 0 50f
.ic v(vref)=0.6 v(vinp)=0.75 v(vinn)=0.75 v(pd)={vdd}

.save i(vdd)
.tran 10n 2u uic

.control
set num_threads=1

* clock held low
run
meas tran idd_low avg i(vdd) from=1.5u to=2u
let low_ua = -idd_low * 1e6
print low_ua
set held_low = "$&low_ua"

* clock held high
alterparam clocklevel=1
reset
run
meas tran idd_high avg i(vdd) from=1.5u to=2u
let high_ua = -idd_high * 1e6
print high_ua

let idd_ua = high_ua
if $held_low gt high_ua
  let idd_ua = $held_low
end
print idd_ua
rusage cputime
.endc
.end
