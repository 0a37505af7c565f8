* =============================================================================
* ktc_noise.sp                      switch noise sampled on Cs1 and Cs2
* =============================================================================
.param vsup={vdd}

* -----------------------------------------------------------------------------
* Supplies, references and static clocks
* -----------------------------------------------------------------------------
vdd   vdd   0  {vsup}
vrp   vrefp 0  1.3
vcm   vcm   0  0.9
vcmi  vcmi  0  1.1
von   on    0  {vsup}
voff  off   0  0

* -----------------------------------------------------------------------------
* Cs1, side P, phase 1: input switches and top-plate switches closed
* -----------------------------------------------------------------------------
vin   gin   0  dc 0.9 ac 1
rin   gin   in1  50
xs1a  on off in1  b1 vdd 0 tgate
xs1b  on off in1  b1 vdd 0 tgate
xs1c  on off in1  b1 vdd 0 tgate
xc1_0 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc1_1 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc1_2 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc1_3 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc1_4 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc1_5 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc1_6 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc1_7 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc1_8 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc1_9 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xt1a  on off vcmi t1 vdd 0 tgate
xt1b  on off vcmi t1 vdd 0 tgate
xt1c  on off vcmi t1 vdd 0 tgate

* -----------------------------------------------------------------------------
* Cs1, side P, phase 2: DAC switches to VREFP, five summing-node switches
* -----------------------------------------------------------------------------
* The summing node is taken as VCMI, so the amplifier's own noise is left to
* svma_noise.
xd2a  on off vrefp b2 vdd 0 tgate
xd2b  on off vrefp b2 vdd 0 tgate
xd2c  on off vrefp b2 vdd 0 tgate
xc2_0 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc2_1 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc2_2 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc2_3 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc2_4 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc2_5 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc2_6 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc2_7 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc2_8 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xc2_9 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1
xs2a  on off t2 vcmi vdd 0 tgate
xs2b  on off t2 vcmi vdd 0 tgate
xs2c  on off t2 vcmi vdd 0 tgate
xs2d  on off t2 vcmi vdd 0 tgate
xs2e  on off t2 vcmi vdd 0 tgate

* -----------------------------------------------------------------------------
* Cs2, side P: far plate to VCM in phase 2, to the second summing node
* (VCM) in phase 1; its near plate sits on the SVMA output
* -----------------------------------------------------------------------------
xc3_0 vcm c3a sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xc3_1 vcm c3a sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xc3_2 vcm c3a sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xs3a  on off c3a vcm vdd 0 tgate

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* Each run integrates the noise across one capacitor far above its RC corner,
* which gives the kT/C that the capacitor holds when its switches open. The
* sum is taken here, because onoise_total read 1e-4 V^2 for 0.3 pF, where
* kT/C is 1.4e-8 V^2. A figure that is not positive is left unprinted.
.control
set num_threads=1

noise v(t1, b1) vin dec 20 1k 1t
setplot noise1
let freq = real(frequency)
let density = onoise_spectrum * onoise_spectrum
let npts = length(freq)
let total = 0
let k = 0
while k < npts - 1
  let total = total + (density[k] + density[k + 1]) / 2 * (freq[k + 1] - freq[k])
  let k = k + 1
end
if total > 0
  echo "ktc_phase1_v2 = $&total"
end

noise v(t2, b2) vin dec 20 1k 1t
setplot noise3
let freq = real(frequency)
let density = onoise_spectrum * onoise_spectrum
let npts = length(freq)
let total = 0
let k = 0
while k < npts - 1
  let total = total + (density[k] + density[k + 1]) / 2 * (freq[k + 1] - freq[k])
  let k = k + 1
end
if total > 0
  echo "ktc_phase2_v2 = $&total"
end

noise v(c3a) vin dec 20 1k 1t
setplot noise5
let freq = real(frequency)
let density = onoise_spectrum * onoise_spectrum
let npts = length(freq)
let total = 0
let k = 0
while k < npts - 1
  let total = total + (density[k] + density[k + 1]) / 2 * (freq[k + 1] - freq[k])
  let k = k + 1
end
if total > 0
  echo "ktc_cs2_v2 = $&total"
end
.endc
.end
