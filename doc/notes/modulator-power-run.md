# Power run after the pinned start

With the pinned operating-point start, the power run at typ (zero input, 32 warm-up and 100 measured clocks) finds its operating point and then stops at 4.996 ns with "timestep too small" at the clock buffer's internal node clkn. The assisted swing run stops at the same time and node at typ, and in its operating point at slow_cold. The function run, which starts from the same pins with a sine input, completes at typ.

The cause is not found yet. The power run printed a supply power of zero after the failure, because an ngspice measure on a transient that stopped early still returns a value. The deck now prints the figure only when the transient reached the end of its window, and says so otherwise.
