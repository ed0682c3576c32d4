* DAC unit charge per bit pair

.param ts=6.25n vout=0.75 iunit=4.17u

* supply
Vdd vdd 0 {vdd}

* clock and power-down through their source resistance
Vclk clks 0 pulse(0 {vdd} 1n 100p 100p 3.025n {ts})
Rclk clks clk 100
Vpd pds 0 0
Rpd pds pd 1k

* clock buffer, one sampler and the clock gates of 51 more
Xbuf clk clkbuf pd vdd 0 clock_buffer
XCP vdd clkbuf vdd vdd sg13_lv_pmos w=258u l=0.13u ng=51 ad=49.02p as=50.57p pd=282.5u ps=294.1u $ gates of 51 samplers, sized for the clkbuf rise of 52 full samplers
XCN 0 clkbuf 0 0 sg13_lv_nmos w=152u l=0.13u ng=51 ad=28.88p as=29.79p pd=166.4u ps=173.3u $ sized with XCP

* ring phase with 300 ps edges
* The phase toggles in the middle of clock k-1 exactly when bit k is 1. From
* a low start this gives 8 pairs 00, 9 pairs 01, 9 pairs 10 and 8 pairs 11 in
* clocks 4 to 37, and measure.dac_pairs reads each bit back from the pin.
Vph phs 0 pwl(0 0
+ 41.525n 0 41.825n {vdd} 47.775n {vdd} 48.075n 0 54.025n 0 54.325n {vdd} 60.275n {vdd} 60.575n 0
+ 85.275n 0 85.575n {vdd} 97.775n {vdd} 98.075n 0 110.275n 0 110.575n {vdd} 116.525n {vdd} 116.825n 0
+ 129.025n 0 129.325n {vdd} 135.275n {vdd} 135.575n 0 154.025n 0 154.325n {vdd} 160.275n {vdd} 160.575n 0
+ 166.525n 0 166.825n {vdd} 179.025n {vdd} 179.325n 0 197.775n 0 198.075n {vdd} 204.025n {vdd} 204.325n 0
+ 216.525n 0 216.825n {vdd})
Rph phs ph 1k

Xs ph clkbuf bit bitp bitpb bitn bitnb pd vdd 0 sampler
Cpin bit 0 4f $ pin wire

* unit bias lines
Ibp vbp 0 {iunit}
XDP vbp vbp vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ unit source size
Ibn vdd vbn {iunit}
XDN vbn vbn 0 0 sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit sink size
Cbp vbp vdd 7.3p $ gates of the other 51 units on the line, 143 fF each at typ
Cbn vbn 0 3.4p $ 67 fF each at typ

* measured unit, outputs held at the input common mode
Vmp outp 0 {vout}
Vmn outn 0 {vout}
Xu bitp bitpb bitn bitnb outp outn vbp vbn vdd 0 dac_unit

* other seven units on the bit
Vlp loadp 0 {vout}
Vln loadn 0 {vout}
Xl1 bitp bitpb bitn bitnb loadp loadn vbp vbn vdd 0 dac_unit
Xl2 bitp bitpb bitn bitnb loadp loadn vbp vbn vdd 0 dac_unit
Xl3 bitp bitpb bitn bitnb loadp loadn vbp vbn vdd 0 dac_unit
Xl4 bitp bitpb bitn bitnb loadp loadn vbp vbn vdd 0 dac_unit
Xl5 bitp bitpb bitn bitnb loadp loadn vbp vbn vdd 0 dac_unit
Xl6 bitp bitpb bitn bitnb loadp loadn vbp vbn vdd 0 dac_unit
Xl7 bitp bitpb bitn bitnb loadp loadn vbp vbn vdd 0 dac_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clkbuf bit bitp bitpb bitn bitnb vdd i(vmp) i(vmn)
tran 10p 240n
rusage cputime

* hand the waveforms to measure.dac_pairs
* Clocks 4 to 37 are measured, each from its buffered clock edge to the next.
let unit_p = i(vmp)
let unit_n = i(vmn)
wrdata glitch_waves.txt v(clkbuf) v(bit) v(bitp) v(bitpb) v(bitn) v(bitnb) unit_p unit_n v(vdd)
.endc

.end
