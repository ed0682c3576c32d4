* Whole modulator supply power, zero input
.include $ROOT/circuits/quantizer_main.sp
.include $ROOT/circuits/quantizer_aux.sp
.include $ROOT/circuits/modulator.sp

.param ts=6.25n vcm=0.75
.param warmup=32 clocks=100
.param tstop='(warmup + clocks) * ts'
.csparam window_start={warmup * ts}
.csparam window_stop={tstop}
.csparam supply={vdd}

.include $ROOT/benches/pins.inc

* solver
* See the design note on the whole-modulator solver settings before changing
* these.
.option method=gear reltol=1e-3 trtol=20 klu

* zero differential input
vinp inpsrc 0 {vcm}
vinn innsrc 0 {vcm}
rinp inpsrc vinp 50
rinn innsrc vinn 50

xmod vinp vinn vref clk pd
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11 d1_12 d1_13 d1_14 d1_15
+ d1_16 d1_17 d1_18 d1_19 d1_20 d1_21 d1_22 d1_23 d1_24 d1_25 d1_26 d1_27 d1_28 d1_29 d1_30
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 vdd 0 modulator

.include $ROOT/benches/start.inc

.save i(vdd)
.tran {ts/4} {tstop} 0 {ts/16}

.control
set num_threads=1
run
rusage cputime

* mean supply current over the last clocks
* A transient that stopped early still leaves a measure of zero, so the
* figure is printed only when the run reached the end of the window.
let tend = 0
let tend = time[length(time) - 1]
if tend ge window_stop * 0.999
  meas tran idd avg i(vdd) from=$&window_start to=$&window_stop
  let total_mw = -idd * supply * 1000
  print total_mw
else
  echo the transient stopped before the end of the window, no power figure
end
.endc
.end
