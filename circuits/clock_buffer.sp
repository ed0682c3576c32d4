* Sampler clock buffer

.subckt clock_buffer clk clkbuf pd vdd vss

* power-down gate
XM1 pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long for low leakage in power-down
XM2 pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM3 clkn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on the macro clock pin
XM4 clkn pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5 clkn clk nand vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6 nand pdb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* taper
XM7 c2 clkn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XM8 c2 clkn vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM9 c3 c2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XM10 c3 c2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XM11 clkbuf c3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ about 450 fF of flip-flop gates and wire
XM12 clkbuf c3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
C1 clkbuf vss 100f $ wire load estimate, spine along 52 samplers

.ends clock_buffer
