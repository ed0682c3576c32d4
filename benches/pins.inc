* Whole-modulator pins
* Every pin is driven through a source impedance. With pd tied straight to
* its source the power and swing runs stopped at 5 ns with timestep too
* small at the clock buffer.

* supply, reference and clock
vdd vdd 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 1k
vclk clksrc 0 pulse(0 {vdd} 3n 100p 100p 3.025n {ts})
rclk clksrc clk 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

* pin loads and decoupling
cclk clk 0 20f
cvref vref 0 10p
cpd pd 0 1p
