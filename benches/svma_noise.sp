* =============================================================================
* svma_noise.sp                     SVMA input-referred noise from .noise
* =============================================================================
.param vsup={vdd}

* -----------------------------------------------------------------------------
* Supplies, references and bias
* -----------------------------------------------------------------------------
vdd    vdd    0     {vsup}
vdda   vdda   0     {vsup}
vcm    vcm    0     0.9

iref   vdd    iref  10u
rref   vdd    iref  10meg
xbias  iref   vbn   vbp   vcasn vcasp vdd 0 bias

* -----------------------------------------------------------------------------
* Clocks held in the integration phase
* -----------------------------------------------------------------------------
ren    vdd    en    50
renb   enb    0     50
rhold  hold   0     50
rholdb vdd    holdb 50

* -----------------------------------------------------------------------------
* Differential input, loop open
* -----------------------------------------------------------------------------
vind   gd     0     dc 0 ac 1
egip   gip    0     vol='1.1 + v(gd)/2'
egin   gin    0     vol='1.1 - v(gd)/2'
rgip   gip    inp   50
rgin   gin    inn   50

xdut   inp inn outp outn vcm vbn vcasn vcasp en enb hold holdb vdda 0 svma

* Cs2 and the series Ci1, Cs1 as one plain load a side
clp    outp   0     3p
cln    outn   0     3p

* Shorts at DC, open above a few mHz: outputs at VCM and CMC at VBN.
lhop   outp      vcm   1e12
lhon   outn      vcm   1e12
lhcm   xdut.cmc  vbn   1e12

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* The SVMA is clocked, and ngspice has no periodic noise analysis, so both
* figures are estimates from .noise at the integration-phase operating point.
* flicker_v2 is the input-referred differential noise from 50 Hz to 25 kHz
* above the thermal floor, which is read at 5 MHz.
*
* Chopped at fs/2, the flicker from fs/2 - 25 kHz to fs/2 + 25 kHz lands in
* the band. Flicker still outweighs the thermal floor at 5 MHz, so the floor
* cannot be read beside fs/2. The excess is fitted as a power law between
* 1 kHz and 10 kHz, where the floor is under 1 % of it, and integrated over
* that band. fs2_density_nv is the total density read at fs/2 for reference.
.control
set num_threads=1
op
noise v(outp, outn) vind dec 50 10 10meg
setplot noise1
let freq = real(frequency)
let density = inoise_spectrum * inoise_spectrum
let npts = length(freq)
let thermal = density[npts - 1]
let k = 0
while freq[k] < 5meg
  let k = k + 1
end
let thermal = density[k]

let flicker = 0
let k = 0
while k < npts - 1
  if freq[k] >= 50
    if freq[k + 1] <= 25k
      let excess = (density[k] + density[k + 1]) / 2 - thermal
      let flicker = flicker + excess * (freq[k + 1] - freq[k])
    end
  end
  let k = k + 1
end
let thermal_nv = 1e9 * sqrt(thermal)
let at_1k = 0
let k = 0
while freq[k] < 1k
  let k = k + 1
end
let at_1k = 1e9 * sqrt(density[k])
if flicker <= 0
  let flicker = 1e9
end
echo "density_1k_nv = $&at_1k"
echo "thermal_nv = $&thermal_nv"
echo "flicker_v2 = $&flicker"

* chopped flicker from the in-band law
let k = 0
while freq[k] < 10k
  let k = k + 1
end
let excess_10k = density[k] - thermal
let f_10k = freq[k]
let k = 0
while freq[k] < 1k
  let k = k + 1
end
let excess_1k = density[k] - thermal
let f_1k = freq[k]
let chopped = 1e9
let slope = 0
if (excess_1k > 0) and (excess_10k > 0)
  let slope = ln(excess_1k / excess_10k) / ln(f_10k / f_1k)
  let f_low  = 3.175meg
  let f_high = 3.225meg
  let scale = excess_1k * f_1k ^ slope
  if abs(1 - slope) > 1e-3
    let chopped = scale * (f_high ^ (1 - slope) - f_low ^ (1 - slope)) / (1 - slope)
  else
    let chopped = scale * ln(f_high / f_low)
  end
end
echo "flicker_slope = $&slope"
echo "chopped_flicker_v2 = $&chopped"

* white floor: the 5 MHz density less the in-band law carried up to it
let white = 0
if slope > 0
  let white = thermal - scale * 5meg ^ (-slope)
end
if white <= 0
  let white = 1e-6
end
let white_nv = 1e9 * sqrt(white)
echo "white_nv = $&white_nv"

* total density at fs/2
noise v(outp, outn) vind lin 3 3.175meg 3.225meg
setplot noise3
let fs2_nv = 1e9 * inoise_spectrum[1]
echo "fs2_density_nv = $&fs2_nv"
.endc
.end
