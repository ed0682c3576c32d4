* One DAC1 and one ELD unit flip

.param ts=6.25n vcm=0.75
.param tdac1=37n teld=75n
.param tstop=107n
.csparam dac1_toggle={tdac1}
.csparam eld_toggle={teld}

* supply, reference, clock and pd through their source resistance
vdd vdd 0 {vdd}
vref vrefsrc 0 0.6
rref vrefsrc vref 1k
cvref vref 0 200f
vclk clksrc 0 pulse(0 {vdd} 3n 100p 100p 3.025n {ts})
rclk clksrc clk 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

* clock buffer, two samplers and the clock gates of 50 more
xclk clk clkb pd vdd 0 clock_buffer
xcp vdd clkb vdd vdd sg13_lv_pmos w=253u l=0.13u ng=50 ad=48.07p as=49.59p pd=277u ps=288.4u $ gates of 50 samplers, scaled from the glitch bench
xcn 0 clkb 0 0 sg13_lv_nmos w=149u l=0.13u ng=50 ad=28.31p as=29.21p pd=163.2u ps=169.9u

* bias block and the V-to-I diodes it feeds
xbias vref clkb pd ib_ota ib_v31 ib_v7 vbp1 vbn1 vbpe vbne vcmref vtune vdd 0 bias
xl31 ib_v31 ib_v31 0 0 sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
xl7 ib_v7 ib_v7 0 0 sg13_lv_nmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u

* gates of the other 57 units on each line
cbp1 vbp1 vdd 8.2p
cbn1 vbn1 0 3.8p
cbpe vbpe vdd 8.2p
cbne vbne 0 3.8p

* input common mode through the source impedance
vip inpsrc 0 {vcm}
vin innsrc 0 {vcm}
rip inpsrc vinp 50
rin innsrc vinn 50

* integrator and adder
xint vinp vinn sump sumn vintp vintn vcmref ib_ota pd vdd 0 integrator
xadd vintp vintn ap an 0 adder

* ring phases, one toggle each
* A phase that toggles once between two clock edges makes its bit 1 for the
* next clock alone.
vph1 ph1src 0 pwl(0 0 {tdac1} 0 {tdac1 + 300p} {vdd})
rph1 ph1src ph1 1k
vphe phesrc 0 pwl(0 0 {teld} 0 {teld + 300p} {vdd})
rphe phesrc phe 1k

* samplers, each with the two units of a d1 bit
* The unit that is not measured drives a fixed level, so the sampler keeps its
* real load.
xs1 ph1 clkb b1 b1p b1pb b1n b1nb pd vdd 0 sampler
xse phe clkb be bep bepb ben benb pd vdd 0 sampler
cw1 b1 0 4f
cwe be 0 4f
vfa fa 0 0.6
vfs fs 0 {vcm}
xd1 b1p b1pb b1n b1nb sumn sump vbp1 vbn1 vdd 0 dac_unit
xd1e b1p b1pb b1n b1nb fa fa vbpe vbne vdd 0 dac_unit
xde bep bepb ben benb an ap vbpe vbne vdd 0 dac_unit
xde1 bep bepb ben benb fs fs vbp1 vbn1 vdd 0 dac_unit

* partners held high, so the currents start balanced
xd1s vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdes vdd 0 vdd 0 an ap vbpe vbne vdd 0 dac_unit

* output capacitance of the other units
cdsp sump 0 313f
cdsn sumn 0 313f
cdap ap 0 313f
cdan an 0 313f

* start pins
* The integrator has no differential DC feedback here and the frequency lock
* replica must run, so these nodes are pinned for the operating point.
.ic v(vintp)=0.6 v(vintn)=0.6 v(vtune)=0.41
.ic v(xbias.rph0)=0 v(xbias.rph1)={vdd}

.option method=gear reltol=1e-4
.tran 10p {tstop} 0 {ts/64}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage cputime
echo "dac1_toggle = $&dac1_toggle" > unit_flip_params.txt
echo "eld_toggle = $&eld_toggle" >> unit_flip_params.txt
wrdata unit_flip.txt v(ap) v(an) v(clkb) v(b1) v(be)
.endc
.end
