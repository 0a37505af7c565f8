* =============================================================================
* int1_noise.sp                     first-integrator noise, closed phase 2
* =============================================================================
.include $ROOT/spice/integrator1.spice
.param vsup={vdd}

* -----------------------------------------------------------------------------
* Supplies, references and bias
* -----------------------------------------------------------------------------
* vrp is the source that .noise asks for; only the output spectrum is used.
vdd    vdd    0     {vsup}
vrp    vrefp  0     dc 1.3 ac 1
vrn    vrefn  0     0.5
vcm    vcm    0     0.9
vcmi   vcmi   0     1.1

iref   vdd    iref  10u
rref   vdd    iref  10meg
xbias  iref   vbn   vbp   vcasn vcasp vdd 0 bias

* -----------------------------------------------------------------------------
* Device under test, held in phase 2
* -----------------------------------------------------------------------------
* P2, P2D and EN high, P1, P1D, the hold and reset low, CH and CHO low, and
* the DAC at v = +1.
xint1 vcm vcm outp outn vcm vcm vrefp vrefn vcm vcmi vbn vcasn vcasp
+ 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd vdd 0 0 vdd 0 vdd
+ 0 vdd 0 vdd vdd 0 integrator1

* Cs2 of the second integrator, 3 units a side, far plate to VCM in phase 2
xcs2p0 outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2p1 outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2p2 outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2n0 outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2n1 outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2n2 outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xl2p1 vdd 0 c2p vcm vdd 0 tgate
xl2n1 vdd 0 c2n vcm vdd 0 tgate
xl1p1 0 vdd c2p s2p vdd 0 tgate
xl1n1 0 vdd c2n s2n vdd 0 tgate
cs2p  s2p 0 1p
cs2n  s2n 0 1p
rs2p  s2p vcm 1k
rs2n  s2n vcm 1k

* Shorts at DC, open above a few mHz: outputs at VCM, summing nodes at VCMI
* and CMC at VBN.
lhop   outp        vcm   1e12
lhon   outn        vcm   1e12
lhsp   xint1.sp    vcmi  1e12
lhsn   xint1.sn    vcmi  1e12
lhcm   xint1.xamp.cmc  vbn  1e12

* -----------------------------------------------------------------------------
* Capacitance that the input chopper carries, and Cs1, at this corner
* -----------------------------------------------------------------------------
* A second svma sits at the same operating point (inputs at VCMI, outputs at
* VCM) behind a copy of the input chopper in the same state. Its amplifier
* side is driven differentially from vap and van, and the summing-node side
* follows it, as the loop holds it in phase 2. vpp and vpn sense the pins.
vsn    snm    vcmi  dc 0 ac 0
vsp    spm    vcmi  dc 0 ac 0
vap    ampp   vcmi  dc 0 ac 0
van    ampn   vcmi  dc 0 ac 0
vpp    ampp   pinp  dc 0
vpn    ampn   pinn  dc 0
xgate  pinp pinn vcm vcm vcm vbn vcasn vcasp vdd 0 0 vdd vdd 0 svma
lgcm   xgate.cmc  vbn  1e12
xgsn1  vdd 0 snm ampp vdd 0 tgate
xgsn2  vdd 0 snm ampp vdd 0 tgate
xgsn3  vdd 0 snm ampp vdd 0 tgate
xgsn4  vdd 0 snm ampp vdd 0 tgate
xgsn5  vdd 0 snm ampp vdd 0 tgate
xgsn6  vdd 0 snm ampp vdd 0 tgate
xgsp1  vdd 0 spm ampn vdd 0 tgate
xgsp2  vdd 0 spm ampn vdd 0 tgate
xgsp3  vdd 0 spm ampn vdd 0 tgate
xgsp4  vdd 0 spm ampn vdd 0 tgate
xgsp5  vdd 0 spm ampn vdd 0 tgate
xgsp6  vdd 0 spm ampn vdd 0 tgate
xgcp1  0 vdd spm ampp vdd 0 tgate
xgcp2  0 vdd spm ampp vdd 0 tgate
xgcp3  0 vdd spm ampp vdd 0 tgate
xgcp4  0 vdd spm ampp vdd 0 tgate
xgcp5  0 vdd spm ampp vdd 0 tgate
xgcp6  0 vdd spm ampp vdd 0 tgate
xgcn1  0 vdd snm ampn vdd 0 tgate
xgcn2  0 vdd snm ampn vdd 0 tgate
xgcn3  0 vdd snm ampn vdd 0 tgate
xgcn4  0 vdd snm ampn vdd 0 tgate
xgcn5  0 vdd snm ampn vdd 0 tgate
xgcn6  0 vdd snm ampn vdd 0 tgate

* twenty Cs1 units, as in integrator1
vcs    cstop  0  dc 0 ac 0
xcs0   cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs1   cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs2   cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs3   cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs4   cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs5   cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs6   cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs7   cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs8   cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs9   cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs10  cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs11  cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs12  cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs13  cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs14  cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs15  cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs16  cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs17  cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs18  cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xcs19  cstop 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1

* circuit temperature for kT
btemp  celsius 0  v=temper
rtemp  celsius 0  1meg

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
.control
set num_threads=1
op
let kelvin = v(celsius) + 273.15
if (kelvin < 200) or (kelvin > 450)
  echo "Error: int1_noise: circuit temperature $&kelvin K"
end
set kelvin = $&kelvin

* carried capacitance of one side and Cs1, at 1 MHz
alter @vrp[acmag] = 0
alter @vsn[acmag] = 0.5
alter @vap[acmag] = 0.5
alter @vsp[acmag] = 0.5
alter @vsp[acphase] = 180
alter @van[acmag] = 0.5
alter @van[acphase] = 180
alter @vcs[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let cgate_p = imag(i(vpp)) / (0.5 * omega)
let cgate_n = imag(-i(vpn)) / (0.5 * omega)
let carried_p = imag(-i(vap)) / (0.5 * omega)
let carried_n = imag(i(van)) / (0.5 * omega)
let cgate = (cgate_p + cgate_n) / 2
let carried = (carried_p + carried_n) / 2
let cs1 = imag(-i(vcs)) / omega
if (cgate <= 0) or (cgate > 5p) or (abs(cgate_p - cgate_n) > 0.1 * cgate)
  echo "Error: int1_noise: gate capacitance $&cgate_p F and $&cgate_n F"
end
if (carried < cgate) or (abs(carried_p - carried_n) > 0.1 * carried)
  echo "Error: int1_noise: carried capacitance $&carried_p F and $&carried_n F"
end
if (cs1 < 6p) or (cs1 > 14p)
  echo "Error: int1_noise: Cs1 $&cs1 F"
end
set cgate = $&cgate
set carried = $&carried
set cs1 = $&cs1
alter @vsn[acmag] = 0
alter @vap[acmag] = 0
alter @vsp[acmag] = 0
alter @van[acmag] = 0
alter @vcs[acmag] = 0
alter @vrp[acmag] = 1

* Sampled at fs, the band after the fs/2 chop collects a 50 kHz window
* around every odd multiple of fs/2, and without the chop one around every
* multiple of fs. The density is smooth over 50 kHz there, so each window
* is its centre value times 50 kHz. The windows run to 1 GHz.
noise v(xint1.sp, xint1.sn) vrp lin 157 3.2meg 1001.6meg 1
setplot noise1
write int1_noise_chopped.raw
let freq = real(frequency)
let density = onoise_spectrum * onoise_spectrum
let npts = length(freq)
let grid = (freq - 3.2meg) / 6.4meg
if (npts <> 157) or (vecmax(abs(grid - vector(npts))) > 1e-6) or (vecmin(density) <= 0)
  echo "Error: int1_noise: chopped windows are not on odd multiples of fs/2"
end
let x_chopped = 50k * mean(density) * npts
let x_fs2 = density[0]
let top_share = density[npts - 1] / (mean(density) * npts)
set x_chopped = $&x_chopped
set x_fs2 = $&x_fs2
set top_share = $&top_share

noise v(xint1.sp, xint1.sn) vrp lin 157 6.4meg 1004.8meg
setplot noise3
let freq = real(frequency)
let density = onoise_spectrum * onoise_spectrum
let npts = length(freq)
let grid = freq / 6.4meg
if (npts <> 157) or (vecmax(abs(grid - vector(npts) - 1)) > 1e-6) or (vecmin(density) <= 0)
  echo "Error: int1_noise: unchopped windows are not on multiples of fs"
end
let x_aliased = 50k * mean(density) * npts
set x_aliased = $&x_aliased

* the band itself, trapezoids on 20 points a decade, the last one cut at
* 25 kHz
noise v(xint1.sp, xint1.sn) vrp dec 20 10 30k
setplot noise5
let freq = real(frequency)
let density = onoise_spectrum * onoise_spectrum
let npts = length(freq)
if (abs(freq[0] - 10) > 1e-6) or (freq[npts - 1] < 25k) or (vecmin(density) <= 0)
  echo "Error: int1_noise: band sweep does not run from 10 Hz to 25 kHz"
end
let x_band = 0
let k = 0
while freq[k + 1] <= 25k
  let x_band = x_band + (density[k] + density[k + 1]) / 2 * (freq[k + 1] - freq[k])
  let k = k + 1
end
let part = (25k - freq[k]) / (freq[k + 1] - freq[k])
let edge = density[k] + part * (density[k + 1] - density[k])
let x_band = x_band + (density[k] + edge) / 2 * (25k - freq[k])

* Referred to the input, differential. Every cycle the input chopper moves
* the pins and its own amplifier-side switch halves to the other island, so
* the charge kept in band is (Cs1 + 2 carried) x.
let referral = ($cs1 + 2 * $carried) / $cs1
let inband_v2 = referral^2 * $x_chopped
let unchopped_v2 = referral^2 * (x_band + $x_aliased)
let fs2_density_nv = 1e9 * referral * sqrt($x_fs2)
let ktc1_v2 = 2 * 1.380649e-23 * $kelvin / $cs1 / 128
let cgate_pf = 1e12 * $cgate
let chopper_pf = 1e12 * ($carried - $cgate)
let cs1_pf = 1e12 * $cs1
echo "cgate_pf = $&cgate_pf"
echo "chopper_pf = $&chopper_pf"
echo "cs1_pf = $&cs1_pf"
echo "referral = $&referral"
echo "inband_v2 = $&inband_v2"
echo "unchopped_v2 = $&unchopped_v2"
echo "fs2_density_nv = $&fs2_density_nv"
echo "top_window_share = $top_share"
echo "ktc1_v2 = $&ktc1_v2"
.endc
.end
