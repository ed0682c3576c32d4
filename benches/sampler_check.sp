* Sampler and clock buffer check

.param phlo=0 phhi={vdd} dlo=0.3 dhi={vdd-0.3} pdon=0

* supplies, split to read each block's current
Vdds vdds 0 {vdd}
Vddc vddc 0 {vdd}
Vddl vddl 0 {vdd}

* clock and power-down through their source resistance
Vclk clks 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
Rclk clks clk 100
Vpd pds 0 {pdon*vdd}
Rpd pds pd 1k

* clock buffer with 4 samplers and the clock gates of 48 more
Xbuf clk clkbuf pd vddc 0 clock_buffer
XCP vdds clkbuf vdds vdds sg13_lv_pmos w=192u l=0.13u ng=48 ad=36.48p as=37.68p pd=210.24u ps=218.84u $ scaled to give the clkbuf edge of 52 full samplers
XCN 0 clkbuf 0 0 sg13_lv_nmos w=150u l=0.13u ng=48 ad=28.5p as=29.438p pd=168.24u ps=175.09u

* ring phases with 300 ps edges through the stage output resistance
* A toggles every two clocks, B follows a fixed pattern, C toggles every clock
* D swings 0.3 V short of each rail with 1 ns edges
Vpha phas 0 pulse({phlo} {phhi} 4.025n 300p 300p 12.2n 25n)
Vphb phbs 0 pwl(0 {phlo}
+ 4.025n {phlo} 4.325n {phhi} 10.275n {phhi} 10.575n {phlo} 22.775n {phlo} 23.075n {phhi}
+ 41.525n {phhi} 41.825n {phlo} 47.775n {phlo} 48.075n {phhi} 54.025n {phhi} 54.325n {phlo}
+ 60.275n {phlo} 60.575n {phhi} 72.775n {phhi} 73.075n {phlo} 91.525n {phlo} 91.825n {phhi}
+ 97.775n {phhi} 98.075n {phlo} 104.025n {phlo} 104.325n {phhi} 129.025n {phhi} 129.325n {phlo})
Vphc phcs 0 pulse({phlo} {phhi} 4.025n 300p 300p 5.95n 12.5n)
Vphd phds 0 pulse({dlo} {dhi} 16.175n 1n 1n 11.5n 25n)
Rpha phas pha 1k
Rphb phbs phb 1k
Rphc phcs phc 1k
Rphd phds phd 1k

* samplers
Xsa pha clkbuf bita pd vdds 0 sampler
Xsb phb clkbuf bitb pd vdds 0 sampler
Xsc phc clkbuf bitc pd vdds 0 sampler
Xsd phd clkbuf bitd pd vdds 0 sampler

* start every sampler from two low samples
* The operating point alone fails at slow_cold and 1.32 V, because the output
* stages of both flip-flops float while the clock is low.
.ic v(xsa.q1n)={vdd} v(xsa.q2)=0 v(xsb.q1n)={vdd} v(xsb.q2)=0
.ic v(xsc.q1n)={vdd} v(xsc.q2)=0 v(xsd.q1n)={vdd} v(xsd.q2)=0

* eight DAC unit inputs on each bit, 2 fF each
.subckt unit_load in vdd vss
XP1 out in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN1 out in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends unit_load
.subckt dac_inputs in vdd vss
X1 in vdd vss unit_load
X2 in vdd vss unit_load
X3 in vdd vss unit_load
X4 in vdd vss unit_load
X5 in vdd vss unit_load
X6 in vdd vss unit_load
X7 in vdd vss unit_load
X8 in vdd vss unit_load
.ends dac_inputs
Xla bita vddl 0 dac_inputs
Xlb bitb vddl 0 dac_inputs
Xlc bitc vddl 0 dac_inputs
Xld bitd vddl 0 dac_inputs

.control
set num_threads=1
save clk clkbuf bita bitb bitc bitd pha phd vdds vdds#branch vddc#branch

* run 22 clocks
tran 50p 140n
let half = v(vdds)[0]/2
let low = 0.1*v(vdds)[0]
let high = 0.9*v(vdds)[0]

* compare bits with q(n) xor q(n-1), strobed 1 ns before the next edge
compose expa values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose expb values 0 1 1 0 1 0 0 1 1 1 1 0 1 0 0 1 1 1 0 0 0
compose expc values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expd values 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let errors = 0
let checked = 0
let k = 1
while k le 20
  let strobe = 1.05e-9 + 6.25e-9*k + 5.25e-9
  let va = -1
  let vb = -1
  let vc = -1
  let vd = -1
  meas tran va find v(bita) at=$&strobe
  meas tran vb find v(bitb) at=$&strobe
  meas tran vc find v(bitc) at=$&strobe
  meas tran vd find v(bitd) at=$&strobe
  * a low bit can settle microvolts below zero, so test against the -1 marker
  if va lt -0.5 or vb lt -0.5 or vc lt -0.5 or vd lt -0.5
    echo "strobe $&k did not measure"
    let errors = errors + 1
  end
  let ea = expa[$&k]
  let eb = expb[$&k]
  let ec = expc[$&k]
  let ed = expd[$&k]
  let errors = errors + ((va gt half) ne ea) + ((vb gt half) ne eb) + ((vc gt half) ne ec) + ((vd gt half) ne ed)
  let checked = checked + 4
  let k = k + 1
end
echo "bits_checked = $&checked"
echo "bit_errors = $&errors"

* clock buffer delay and edges
let buf_rise = -1
let buf_fall = -1
let clk_rise = -1
let clk_fall = -1
meas tran buf_rise trig v(clk) val=$&half td=30n rise=1 targ v(clkbuf) val=$&half td=30n rise=1
meas tran buf_fall trig v(clk) val=$&half td=30n fall=1 targ v(clkbuf) val=$&half td=30n fall=1
meas tran clk_rise trig v(clkbuf) val=$&low td=30n rise=1 targ v(clkbuf) val=$&high td=30n rise=1
meas tran clk_fall trig v(clkbuf) val=$&high td=30n fall=1 targ v(clkbuf) val=$&low td=30n fall=1
if buf_rise gt 0 and buf_fall gt 0 and clk_rise gt 0 and clk_fall gt 0
  let value = buf_rise*1e12
  echo "buffer_delay_rise_ps = $&value"
  let value = buf_fall*1e12
  echo "buffer_delay_fall_ps = $&value"
  let value = clk_rise*1e12
  echo "clkbuf_rise_ps = $&value"
  let value = clk_fall*1e12
  echo "clkbuf_fall_ps = $&value"
end

* clock to bit, sampler A
* Edges 5 and 6 follow a rising phase, edges 7 and 8 a falling one, so each
* bit edge is taken once for each state of the two flip-flops.
let bit_rise_delay = -1
let bit_fall_delay = -1
let bit_rise_delay_low = -1
let bit_fall_delay_low = -1
let bit_rise = -1
let bit_fall = -1
meas tran bit_rise_delay trig v(clkbuf) val=$&half td=32n rise=1 targ v(bita) val=$&half td=32n rise=1
meas tran bit_fall_delay trig v(clkbuf) val=$&half td=38n rise=1 targ v(bita) val=$&half td=38n fall=1
meas tran bit_rise_delay_low trig v(clkbuf) val=$&half td=44n rise=1 targ v(bita) val=$&half td=44n rise=1
meas tran bit_fall_delay_low trig v(clkbuf) val=$&half td=50n rise=1 targ v(bita) val=$&half td=50n fall=1
meas tran bit_rise trig v(bita) val=$&low td=32n rise=1 targ v(bita) val=$&high td=32n rise=1
meas tran bit_fall trig v(bita) val=$&high td=38n fall=1 targ v(bita) val=$&low td=38n fall=1
let measured = bit_rise_delay gt 0 and bit_fall_delay gt 0 and bit_rise_delay_low gt 0
let measured = measured and bit_fall_delay_low gt 0 and bit_rise gt 0 and bit_fall gt 0
if measured
  let value = bit_rise_delay*1e12
  echo "clk_to_bit_rise_ps = $&value"
  let value = bit_fall_delay*1e12
  echo "clk_to_bit_fall_ps = $&value"
  let value = bit_rise_delay_low*1e12
  echo "clk_to_bit_rise_phase_low_ps = $&value"
  let value = bit_fall_delay_low*1e12
  echo "clk_to_bit_fall_phase_low_ps = $&value"
  let value = 0.5e12*(bit_fall_delay + bit_fall_delay_low - bit_rise_delay - bit_rise_delay_low)
  echo "fall_minus_rise_ps = $&value"
  let value = bit_rise*1e12
  echo "bit_rise_ps = $&value"
  let value = bit_fall*1e12
  echo "bit_fall_ps = $&value"
end

* dip of a bit held high while both samples change
let dip = -1
meas tran dip min v(bitc) from=20n to=135n
if dip gt 0
  let value = 1000*(v(vdds)[0] - dip)
  echo "toggle_dip_mv = $&value"
end

* active power over 20 clocks
let is = 1
let ic = 1
meas tran is avg vdds#branch from=13.55n to=138.55n
meas tran ic avg vddc#branch from=13.55n to=138.55n
if is lt 0 and ic lt 0
  let value = -1e6*is*v(vdds)[0]/4
  echo "sampler_uw = $&value"
  let value = -1e6*ic*v(vdds)[0]
  echo "clock_buffer_uw = $&value"
end

* power-down from a zero start, ring phases at mid-rail
* Start from zero because the operating point fails at slow_cold with the
* gated nodes floating, and leave 3 us for them to settle.
let clklevel = 0
alterparam pdon=1

* clock held low
reset
alter @vpha[pulse] = [ 0.6 0.6 0 1n 1n 1u 2u ]
alter @vphc[pulse] = [ 0.6 0.6 0 1n 1n 1u 2u ]
alter @vphd[pulse] = [ 0.6 0.6 0 1n 1n 1u 2u ]
alter @vphb[pwl] = [ 0 0.6 1u 0.6 ]
alter @vclk[pulse] = [ $&clklevel $&clklevel 0 1n 1n 1u 2u ]
tran 5n 4u uic
let is = 1
let ic = 1
let bitmax = -1
meas tran is avg vdds#branch from=3u to=4u
meas tran ic avg vddc#branch from=3u to=4u
meas tran bitmax max v(bita) from=3u to=4u
if is lt 1 and ic lt 1 and bitmax gt -1
  let value = -1e9*is/4
  echo "sampler_leak_clk_low_na = $&value"
  let value = -1e9*ic
  echo "buffer_leak_clk_low_na = $&value"
  let value = 1e3*bitmax
  echo "pd_bit_clk_low_mv = $&value"
end

let clklevel = v(vdds)[0]
* clock held high
reset
alter @vpha[pulse] = [ 0.6 0.6 0 1n 1n 1u 2u ]
alter @vphc[pulse] = [ 0.6 0.6 0 1n 1n 1u 2u ]
alter @vphd[pulse] = [ 0.6 0.6 0 1n 1n 1u 2u ]
alter @vphb[pwl] = [ 0 0.6 1u 0.6 ]
alter @vclk[pulse] = [ $&clklevel $&clklevel 0 1n 1n 1u 2u ]
tran 5n 4u uic
let is = 1
let ic = 1
let bitmax = -1
meas tran is avg vdds#branch from=3u to=4u
meas tran ic avg vddc#branch from=3u to=4u
meas tran bitmax max v(bita) from=3u to=4u
if is lt 1 and ic lt 1 and bitmax gt -1
  let value = -1e9*is/4
  echo "sampler_leak_clk_high_na = $&value"
  let value = -1e9*ic
  echo "buffer_leak_clk_high_na = $&value"
  let value = 1e3*bitmax
  echo "pd_bit_clk_high_mv = $&value"
end
.endc

.end
