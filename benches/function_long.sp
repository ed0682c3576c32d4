* Whole modulator, -3 dBFS sine, 256-clock record
.param warmup=48 record=256
.include $ROOT/benches/function_body.inc
.end
