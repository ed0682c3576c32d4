* Whole modulator, -3 dBFS sine, short record
.param warmup=48 record=128
.include $ROOT/benches/function_body.inc
.end
