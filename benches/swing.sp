* Node-A swing, DC input stepped 0, +0.5, -0.5 V
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/quantizer_main.sp
.include $ROOT/circuits/quantizer_aux.sp
.include $ROOT/circuits/modulator.sp
.include $ROOT/benches/modulator_noassist.sp

.param ts=6.25n vcm=0.75 step=0.25 edge=1n
.param warmup=32 dwell=20
.param t1='(warmup + dwell) * ts' t2='(warmup + 2 * dwell) * ts'
.param tstop='(warmup + 3 * dwell + 1) * ts'

.include $ROOT/benches/pins.inc

* solver
* See the design note on the whole-modulator solver settings before changing
* these.
.option method=gear reltol=1e-3 trtol=20 klu

* input steps, each side moves a quarter volt
vinp inpsrc 0 pwl(0 {vcm} {t1} {vcm} {t1 + edge} {vcm + step} {t2} {vcm + step} {t2 + edge} {vcm - step})
vinn innsrc 0 pwl(0 {vcm} {t1} {vcm} {t1 + edge} {vcm - step} {t2} {vcm - step} {t2 + edge} {vcm + step})
rinp inpsrc vinp 50
rinn innsrc vinn 50

$MODULATOR

.include $ROOT/benches/start.inc

.save v(xmod.ap) v(xmod.an) $BITS
.tran {ts/4} {tstop} 0 {ts/16}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage cputime
wrdata node_a.txt v(xmod.ap) v(xmod.an)
linearize
wrdata bits.txt $BITS
.endc
.end
