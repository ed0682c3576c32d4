* probe
vdd vdd 0 {vdd}
.control
set num_threads=1
op
echo "x = 1"
.endc
.end
