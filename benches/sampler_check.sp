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
XCP vdds clkbuf vdds vdds sg13_lv_pmos w=242.8u l=0.13u ng=48 ad=46.13p as=47.59p pd=265.9u ps=276.8u $ scaled to give the clkbuf edge of 52 full samplers
XCN 0 clkbuf 0 0 sg13_lv_nmos w=143.1u l=0.13u ng=48 ad=27.19p as=28.05p pd=156.7u ps=163.1u $ sized with XCP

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
Xsa pha clkbuf bita a_bitp a_bitpb a_bitn a_bitnb pd vdds 0 sampler
Xsb phb clkbuf bitb b_bitp b_bitpb b_bitn b_bitnb pd vdds 0 sampler
Xsc phc clkbuf bitc c_bitp c_bitpb c_bitn c_bitnb pd vdds 0 sampler
Xsd phd clkbuf bitd d_bitp d_bitpb d_bitn d_bitnb pd vdds 0 sampler
Cpa bita 0 4f $ pin wires
Cpb bitb 0 4f
Cpc bitc 0 4f
Cpd bitd 0 4f

* eight DAC units on each sampler, on their own supply
.subckt dac_eight p pb n nb outp outn vbp vbn vdd vss
X1 p pb n nb outp outn vbp vbn vdd vss dac_unit
X2 p pb n nb outp outn vbp vbn vdd vss dac_unit
X3 p pb n nb outp outn vbp vbn vdd vss dac_unit
X4 p pb n nb outp outn vbp vbn vdd vss dac_unit
X5 p pb n nb outp outn vbp vbn vdd vss dac_unit
X6 p pb n nb outp outn vbp vbn vdd vss dac_unit
X7 p pb n nb outp outn vbp vbn vdd vss dac_unit
X8 p pb n nb outp outn vbp vbn vdd vss dac_unit
.ends dac_eight
Xla a_bitp a_bitpb a_bitn a_bitnb loadp loadn vbp vbn vddl 0 dac_eight
Xlb b_bitp b_bitpb b_bitn b_bitnb loadp loadn vbp vbn vddl 0 dac_eight
Xlc c_bitp c_bitpb c_bitn c_bitnb loadp loadn vbp vbn vddl 0 dac_eight
Xld d_bitp d_bitpb d_bitn d_bitnb loadp loadn vbp vbn vddl 0 dac_eight

* unit bias lines and outputs at the input common mode
Ibp vbp 0 4.17u
XDP vbp vbp vddl vddl sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ unit source size
Ibn vddl vbn 4.17u
XDN vbn vbn 0 0 sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit sink size
Cbp vbp vddl 5p $ gates of the other units on the lines
Cbn vbn 0 2.4p
Vlp loadp 0 0.75
Vln loadn 0 0.75

.control
set num_threads=1
save clk clkbuf bita bitb bitc bitd a_bitp a_bitpb a_bitn a_bitnb c_bitp c_bitpb c_bitn c_bitnb pha phd vdds vdds#branch vddc#branch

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

* switch gate crossings, sampler A
* Each pair must make before it breaks: the NMOS gates cross high and the
* PMOS gates low. Delays run from clkbuf to the crossing of each pair.
compose starts values 32e-9 38e-9 44e-9 50e-9
let n_cross_low = v(vdds)[0]
let p_cross_high = 0
let n_delay = vector(4)
let p_delay = vector(4)
let missing = 0
let k = 0
while k lt 4
  let from = starts[$&k]
  let edge = -1
  let nt = -1
  let pt = -1
  let nv = -1
  let pv = -1
  meas tran edge when v(clkbuf)=$&half td=$&from rise=1
  meas tran nt when v(a_bitn)=v(a_bitnb) td=$&from cross=1
  meas tran pt when v(a_bitp)=v(a_bitpb) td=$&from cross=1
  meas tran nv find v(a_bitn) when v(a_bitn)=v(a_bitnb) td=$&from cross=1
  meas tran pv find v(a_bitp) when v(a_bitp)=v(a_bitpb) td=$&from cross=1
  if edge lt 0 or nt lt 0 or pt lt 0 or nv lt -0.5 or pv lt -0.5
    let missing = missing + 1
  else
    let n_delay[k] = nt - edge
    let p_delay[k] = pt - edge
    if nv lt n_cross_low
      let n_cross_low = nv
    end
    if pv gt p_cross_high
      let p_cross_high = pv
    end
  end
  let k = k + 1
end
if missing eq 0
  echo "n_pair_cross_low_v = $&n_cross_low"
  echo "p_pair_cross_high_v = $&p_cross_high"
  let value = 0.5e12*(n_delay[0] + n_delay[2])
  echo "clk_to_n_pair_rise_ps = $&value"
  let value = 0.5e12*(n_delay[1] + n_delay[3])
  echo "clk_to_n_pair_fall_ps = $&value"
  let value = 0.5e12*(p_delay[0] + p_delay[2])
  echo "clk_to_p_pair_rise_ps = $&value"
  let value = 0.5e12*(p_delay[1] + p_delay[3])
  echo "clk_to_p_pair_fall_ps = $&value"
else
  echo "switch gate crossings: $&missing edges did not measure"
end

* deepest excursion of a switch gate while the bit is held high
* Sampler C holds a one from edge 2 on while both its samples change.
let dip = -1
let dipp = -1
let bump = -1
let bumpp = -1
meas tran dip min v(c_bitn) from=20n to=135n
meas tran dipp min v(c_bitp) from=20n to=135n
meas tran bump max v(c_bitnb) from=20n to=135n
meas tran bumpp max v(c_bitpb) from=20n to=135n
if dip gt 0 and dipp gt 0 and bump gt -0.5 and bumpp gt -0.5
  let excursion = v(vdds)[0] - dip
  if v(vdds)[0] - dipp gt excursion
    let excursion = v(vdds)[0] - dipp
  end
  if bump gt excursion
    let excursion = bump
  end
  if bumpp gt excursion
    let excursion = bumpp
  end
  let value = 1000*excursion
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
