# Sampler testbench traps

## Comparisons in the control section

The first run of the sampler testbench printed "ambiguous output redirect" once per strobe. In an ngspice control section `<` and `>` are output redirection, so `if va < 0` and `(va > half)` did not compare anything, and the error count of that run was worthless. Use `lt`, `gt`, `le` and `ne`.

## Operating point in power-down

At slow_cold the operating point with pd high and the clock held high did not converge ("Transient solution failed"), because the gated nodes float and their leakage is in the femtoampere range. The power-down runs now start from zero (`uic`) and measure the current over the last 1 us of 4 us.

## Operating point with the clock low

At ss, 1.32 V and -40 C the operating point of the running testbench failed ("Transient op failed, timestep too small") and every figure was lost. While the clock is low, the output stages of both flip-flops have no path to either rail, and at that crossing their leakage is too small to define them. A bare operating point of one sampler with its clock buffer fails there too, for the 39-transistor design with the phase low or high. The testbench now sets q1n of every sampler to vdd and q2 to 0 with `.ic`, which is the state after two low samples. A deck with many samplers needs the same initial conditions.

The sense-amplifier sampler has the same trap in its NAND latch and its phase memory, which are bistable while the clock is low. A lone sampler then found an operating point between the two states of the latch, with 48 uA through it. The subcircuit now carries a `.nodeset` at the code of zero, so every deck starts from a defined state, and the testbenches still set the same state with `.ic`.

## Net names

In ngspice `gnd` is ground. The first sampler check with four gate lines per sampler named the NMOS gate line of sampler D `gnd`, which tied it to ground. Sampler D never gave a 1, and its supply current was counted in sampler_uw. The gate lines are now named after the sampler, as in `d_bitn`.

## Strobe marker

The strobes start each reading at -1 and treat a negative reading as not measured. A low bit of the lean sampler settles a few microvolts below zero, which was counted as a failed strobe. The test is now against -0.5 V.

## Time step

With `tran 5p 140n` the run took 6.8 CPU minutes, because ngspice keeps the step below the print step. With `tran 50p 140n` it takes 80 to 100 CPU seconds per corner, and the figures moved by less than 2%. With the 29-transistor sampler it takes 53 to 57 CPU seconds.

The 50 ps step can overstate a fast dip. An intermediate version of the lean sampler read 8.0 mV with it and 4.8 mV with a 5 ps step. For the present sampler both steps give 0.45 mV at typ, so check a dip figure with a short fine-step run whenever the compare stage changes.

## Clock load

The testbench has four full samplers, and the clock gates of the other 48 are lumped into one PMOS and one NMOS. For the 39-transistor sampler a one-off run with 52 full samplers at typ gave clkbuf edges of 124 ps rising and 97 ps falling, and the lumped load gave 128 ps and 108 ps. The lean sampler has 2.4 um of NMOS on the clock against 2.0 um, so the lumped NMOS is now 150 um instead of 125 um. A run with 52 full lean samplers (bits on 26 fF, 20 ns) gave 132 ps and 106 ps, and the testbench gives 136 ps and 113 ps.

The sense-amplifier sampler loads the clock differently, because its comparator tail and precharge devices switch on the clock. A run at typ with the clock buffer and 52 full samplers (20 ns) gave clkbuf edges of 148 ps rising and 109 ps falling. No pair of lumped gates matches both edges, so the lumps are sized for the rising edge, which sets the sampling instant: 258 um of PMOS and 152 um of NMOS for 51 samplers give 147 ps rising and 124 ps falling. The falling edge only moves the phase memory, which has half a clock to settle.
