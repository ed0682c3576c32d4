# Sampler testbench traps

## Comparisons in the control section

The first run of the sampler testbench printed "ambiguous output redirect" once per strobe. In an ngspice control section `<` and `>` are output redirection, so `if va < 0` and `(va > half)` did not compare anything, and the error count of that run was worthless. Use `lt`, `gt`, `le` and `ne`.

## Operating point in power-down

At slow_cold the operating point with pd high and the clock held high did not converge ("Transient solution failed"), because the gated nodes float and their leakage is in the femtoampere range. The power-down runs now start from zero (`uic`) and measure the current over the last 1 us of 4 us.

## Time step

With `tran 5p 140n` the run took 6.8 CPU minutes, because ngspice keeps the step below the print step. With `tran 50p 140n` it takes 80 to 100 CPU seconds per corner, and the figures moved by less than 2%.

## Clock load

The testbench has four full samplers, and the clock gates of the other 48 are lumped into one PMOS and one NMOS. A one-off run with 52 full samplers at typ gave clkbuf edges of 124 ps rising and 97 ps falling. The lumped load is scaled to be slightly heavier (128 ps and 108 ps).
