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
XCP vdd clkbuf vdd vdd sg13_lv_pmos w=204u l=0.13u ng=51 ad=38.76p as=40.04p pd=223.4u ps=232.5u $ gates of 51 samplers, scaled from the sampler check
XCN 0 clkbuf 0 0 sg13_lv_nmos w=132.8u l=0.13u ng=51 ad=25.23p as=26.06p pd=152.2u ps=158.4u

* ring phase with 300 ps edges
* The phase toggles in the middle of clock k-1 exactly when bit k is 1, which
* gives the bits listed in the control section. Clocks 4 to 37 hold 8 pairs 00,
* 9 pairs 01, 9 pairs 10 and 8 pairs 11.
Vph phs 0 pwl(0 0
+ 41.525n 0 41.825n {vdd} 47.775n {vdd} 48.075n 0 54.025n 0 54.325n {vdd} 60.275n {vdd} 60.575n 0
+ 85.275n 0 85.575n {vdd} 97.775n {vdd} 98.075n 0 110.275n 0 110.575n {vdd} 116.525n {vdd} 116.825n 0
+ 129.025n 0 129.325n {vdd} 135.275n {vdd} 135.575n 0 154.025n 0 154.325n {vdd} 160.275n {vdd} 160.575n 0
+ 166.525n 0 166.825n {vdd} 179.025n {vdd} 179.325n 0 197.775n 0 198.075n {vdd} 204.025n {vdd} 204.325n 0
+ 216.525n 0 216.825n {vdd})
Rph phs ph 1k

Xs ph clkbuf bit pd vdd 0 sampler

* start with both samples low
* The flip-flop outputs float while the clock is low, and without this the
* operating point fails at slow_cold.
.ic v(xs.q1n)={vdd} v(xs.q2)=0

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
Xu bit outp outn vbp vbn vdd 0 dac_unit

* other seven units on the bit
Vlp loadp 0 {vout}
Vln loadn 0 {vout}
Xl1 bit loadp loadn vbp vbn vdd 0 dac_unit
Xl2 bit loadp loadn vbp vbn vdd 0 dac_unit
Xl3 bit loadp loadn vbp vbn vdd 0 dac_unit
Xl4 bit loadp loadn vbp vbn vdd 0 dac_unit
Xl5 bit loadp loadn vbp vbn vdd 0 dac_unit
Xl6 bit loadp loadn vbp vbn vdd 0 dac_unit
Xl7 bit loadp loadn vbp vbn vdd 0 dac_unit

.control
set num_threads=1
save clkbuf bit vdd i(vmp) i(vmn)
tran 10p 240n
let supply = v(vdd)[0]
let half = supply/2
let ts = 6.25e-9

* find the first strobe, a buffered clock edge
* The strobes follow exactly one period apart, and each clock is integrated
* from its own strobe to the next, so a bit edge falls wholly in its clock.
let edge = -1
meas tran edge when v(clkbuf)=$&half rise=1 td=22n > /dev/null
if edge lt 0
  echo "glitch: clock edge not found"
  quit 1
end
let first = edge - 4*ts

* bits of clocks 0 to 37
compose bits values 0 0 0 0 0 0 0 1 1 1 1 0 0 0 1 0 1 0 1 1 0 1 1 0 0 1 1 1 0 1 0 0 1 1 0 1 0 0

* integrate each clock and average its last 3 ns
let qsum = vector(4)*0
let qcount = vector(4)*0
let ihigh = 0
let ilow = 0
let nhigh = 0
let nlow = 0
let dipmin = supply
let failed = 0
let k = 4
while k le 37
  let start = first + k*ts
  let stop = start + ts
  let late = stop - 3e-9
  let qp = 0
  let qn = 0
  let ipos = 0
  let ineg = 0
  meas tran qp integ i(vmp) from=$&start to=$&stop > /dev/null
  meas tran qn integ i(vmn) from=$&start to=$&stop > /dev/null
  meas tran ipos avg i(vmp) from=$&late to=$&stop > /dev/null
  meas tran ineg avg i(vmn) from=$&late to=$&stop > /dev/null
  let measured = abs(qp) gt 1e-15 and abs(qn) gt 1e-15 and abs(ipos) gt 1e-6 and abs(ineg) gt 1e-6
  if measured eq 0
    echo "glitch: window $&k did not measure"
    let failed = failed + 1
  end
  let previous = bits[k-1]
  let now = bits[k]
  let pair = 2*previous + now
  let qsum[pair] = qsum[pair] + (qp - qn)/2
  let qcount[pair] = qcount[pair] + 1
  if now eq 1
    let ihigh = ihigh + (ipos - ineg)/2
    let nhigh = nhigh + 1
  else
    let ilow = ilow + (ipos - ineg)/2
    let nlow = nlow + 1
  end

  * record the bit dip while both samples change
  if pair eq 3
    let dip = -1
    let dipstop = start + 3e-9
    meas tran dip min v(bit) from=$&start to=$&dipstop > /dev/null
    if dip le 0
      let failed = failed + 1
    else
      if dip lt dipmin
        let dipmin = dip
      end
    end
  end
  let k = k + 1
end
if failed gt 0
  echo "glitch: $&failed measurements did not run"
  quit 1
end

* take the unit current from the settled clocks
* A static offset between the two states adds the same error to every pair
* and cancels in the glitch error below.
let iu = (ihigh/nhigh - ilow/nlow)/2
let qu = iu*ts
let unit_current_ua = 1e6*iu
echo "unit_current_ua = $&unit_current_ua"

* compare the second clock of each pair with its ideal charge
compose high values 0 1 0 1
let error = 100*(qsum/qcount - (2*high - 1)*qu)/qu
let charge_error_00_pct = error[0]
let charge_error_01_pct = error[1]
let charge_error_10_pct = error[2]
let charge_error_11_pct = error[3]
echo "charge_error_00_pct = $&charge_error_00_pct"
echo "charge_error_01_pct = $&charge_error_01_pct"
echo "charge_error_10_pct = $&charge_error_10_pct"
echo "charge_error_11_pct = $&charge_error_11_pct"

* separate the part that is not linear in the code
* Summed over the 7 bits of a ring code, the pair errors give 7 e00
* + d(n) (e01 - e00) + d(n-1) (e10 - e00) + h (e11 + e00 - e01 - e10), where h
* is the number of bits held high. The glitch error e11 + e00 - e01 - e10 is
* therefore the extra error of a held 1 over a held 0 and its two transitions.
* Unequal rise and fall delays enter it as 2 (rise - fall) / ts, a dip of a
* held 1 as the charge it loses, and a common delay not at all.
let glitch_error_pct = error[3] + error[0] - error[1] - error[2]
echo "glitch_error_pct = $&glitch_error_pct"

* express each edge as the delay of an ideal step with the same charge
let delay_rise_ps = -1e12*ts*(error[1] - error[0])/200
let delay_fall_ps = 1e12*ts*(error[2] - error[3])/200
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

* estimate the second harmonic at -3 dBFS
* signal 0.5 V sqrt(1/2) / 41.7 mV = 8.48 counts
* held bits h = 2 d2 - 7 = 2 x 3.0 sqrt(1/2) sin = 4.24 sin above mid-scale, none below
* error per held bit 4 units x glitch / 200 counts, because one count is one
* unit flipped from -qu to +qu
* second harmonic of a half-wave rectified sine of peak a is 2 a / (3 pi)
* A dip worth 10 ps (glitch 0.32%) would give -63.4 dBc.
let signal = 0.5*sqrt(0.5)/41.7e-3
let held = 2*3.0*sqrt(0.5)
let perbit = 4*abs(glitch_error_pct)/200
let hd2 = 2*held*perbit/(3*pi)
let hd2_estimate_dbc = 20*log10(hd2/signal)
echo "hd2_estimate_dbc = $&hd2_estimate_dbc"

* report the deepest dip of a held 1
let held_one_dip_mv = 1000*(supply - dipmin)
echo "held_one_dip_mv = $&held_one_dip_mv"
.endc

.end
