* Integrator input noise estimate
* The figures are an estimate from .noise at the operating point, because devices are silent in
* transient.

* supply and references
vdd vdd 0 {vdd}
vcr vcrsrc 0 0.6
rcr vcrsrc vcmref 1k noisy=0
ib vdd ibias 10u
vpd pd 0 0

* differential test input
* The balun and the noiseless 50 Ohm source resistors stand for the driver, whose noise is not the
* modulator's.
vcm cm 0 0.75
vid id 0 dc 0 ac 1
eip inpsrc cm id 0 0.5
ein innsrc cm id 0 -0.5
rip inpsrc vinp 50 noisy=0
rin innsrc vinn 50 noisy=0

* DAC gate lines
* Until the bias block exists the lines come from diodes of the unit's own size fed by a
* bench current of 4.17 uA.
ibp1 vbp1 0 4.17u
xdbp1 vbp1 vbp1 vdd vdd sg13_lv_pmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
ibn1 vdd vbn1 4.17u
xdbn1 vbn1 vbn1 0 0 sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cbp1 vbp1 vdd 2p
cbn1 vbn1 0 2p

* integrator with its next stage
xint vinp vinn sump sumn outp outn vcmref ibias pd vdd 0 integrator
xadd outp outn ap an 0 adder
cdap ap 0 325f
cdan an 0 325f

* summing-node DAC units
* 58 of the 59 units are transistors, 29 high and 29 low so that the operating point stays
* balanced, and the 59th is its output capacitance. The DAC share therefore reads about 2% low in
* power. The ELD and DAC2 units on node A are left out, because their noise reaches the input
* divided by the integrator gain.
cdsp sump 0 5.5f
cdsn sumn 0 5.5f
xdh0 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl0 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh1 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl1 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh2 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl2 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh3 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl3 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh4 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl4 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh5 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl5 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh6 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl6 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh7 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl7 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh8 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl8 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh9 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl9 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh10 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl10 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh11 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl11 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh12 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl12 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh13 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl13 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh14 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl14 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh15 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl15 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh16 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl16 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh17 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl17 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh18 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl18 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh19 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl19 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh20 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl20 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh21 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl21 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh22 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl22 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh23 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl23 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh24 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl24 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh25 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl25 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh26 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl26 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh27 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl27 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit
xdh28 vdd 0 vdd 0 sumn sump vbp1 vbn1 vdd 0 dac_unit
xdl28 0 vdd 0 vdd sumn sump vbp1 vbn1 vdd 0 dac_unit

* rppd noise check: the kit resistor against an ideal one of the same value
ichk 0 nchk dc 1u ac 1
xrchk nchk 0 0 rppd w=2u l=19.1u b=0
iref 0 nref dc 1u ac 1
rref nref 0 2.5k

.control
set num_threads=1
op
let rchk = v(nchk) / 1u
echo "rppd check resistance $&rchk Ohm"
alter rref = rchk

* input-referred spectrum, 10 Hz to 625 kHz, 20 points per decade ending on 625 kHz
noise v(outp,outn) vid dec 20 9.903 625.1k
setplot noise1
let npts = length(frequency)
let f1 = frequency[86]
let f2 = frequency[npts - 1]
let s1 = inoise_spectrum[86]^2
let s2 = inoise_spectrum[npts - 1]^2
let d100 = inoise_spectrum[40] * 1e9
echo "spectrum points $&f1 Hz and $&f2 Hz, density at 100 Hz $&d100 nV/rtHz"

* split thermal from flicker
* The kit's MOS flicker goes as 1/f (ef = 1), so two in-band points give the white floor:
* S(f) = Sw + K/f, Sw = (f2 S2 - f1 S1)/(f2 - f1). The thermal part is Sw over the band and
* the flicker part is what remains of the integrated total.
let sw = (f2 * s2 - f1 * s1) / (f2 - f1)
let white_nv = sqrt(sw) * 1e9
let inband = sqrt(sw * (625e3 - 10)) * 1e6
setplot noise2
let total = inoise_total * 1e6
let flick2 = total^2 - noise1.inband^2
let flicker = 0
if flick2 gt 0
  let flicker = sqrt(flick2)
end
let inband_uv = noise1.inband
let white_density = noise1.white_nv
echo "white_nv_rthz = $&white_density"
echo "inband_uvrms = $&inband_uv"
echo "flicker_uvrms = $&flicker"
echo "total_uvrms = $&total"

* rppd check
noise v(nchk) ichk dec 1 10k 100k
setplot noise3
let dk = onoise_spectrum[0]
noise v(nref) iref dec 1 10k 100k
setplot noise5
let di = onoise_spectrum[0]
let ratio = noise3.dk / di
echo "rppd_noise_ratio = $&ratio"
.endc
.end
