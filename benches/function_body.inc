* Whole modulator, -3 dBFS sine, shared body
* The including deck sets warmup and record, in clocks.
.include $ROOT/circuits/quantizer_main.sp
.include $ROOT/circuits/quantizer_aux.sp
.include $ROOT/circuits/modulator.sp

.param ts=6.25n fin='160e6/256' amp=0.1768 vcm=0.75
.param tstop='(warmup + record + 1) * ts'
.csparam warmup_clocks={warmup}
.csparam record_clocks={record}

.include $ROOT/benches/pins.inc

* solver
* See the design note on the whole-modulator solver settings before changing
* these. rshunt puts 1 TOhm from every node to ground.
.option method=gear reltol=1e-3 trtol=20 klu rshunt=1e12

* input, sine from the start
* A sine that began with the record would step the input there, and the
* decimated samples that straddle the step would not fit a sine.
vinp inpsrc 0 sin({vcm} {amp} {fin})
vinn innsrc 0 sin({vcm} {-amp} {fin})
rinp inpsrc vinp 50
rinn innsrc vinn 50

xmod vinp vinn vref clk pd
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11 d1_12 d1_13 d1_14 d1_15
+ d1_16 d1_17 d1_18 d1_19 d1_20 d1_21 d1_22 d1_23 d1_24 d1_25 d1_26 d1_27 d1_28 d1_29 d1_30
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 vdd 0 modulator

.include $ROOT/benches/start.inc

.save v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7) v(d1_8) v(d1_9)
+ v(d1_10) v(d1_11) v(d1_12) v(d1_13) v(d1_14) v(d1_15) v(d1_16) v(d1_17) v(d1_18) v(d1_19)
+ v(d1_20) v(d1_21) v(d1_22) v(d1_23) v(d1_24) v(d1_25) v(d1_26) v(d1_27) v(d1_28) v(d1_29) v(d1_30)
+ v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6)

.tran {ts/4} {tstop} 0 {ts/16}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage cputime

* record lengths for the measurement
echo "warmup_clocks = $&warmup_clocks" > function_params.txt
echo "record_clocks = $&record_clocks" >> function_params.txt

* sample bits once a clock, mid-bit
linearize
wrdata function_bits.txt d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11 d1_12 d1_13 d1_14 d1_15 d1_16 d1_17 d1_18 d1_19 d1_20 d1_21 d1_22 d1_23 d1_24 d1_25 d1_26 d1_27 d1_28 d1_29 d1_30 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6
.endc
