* =============================================================================
* resonator.inc                     first-integrator coefficients a1 and g
* =============================================================================

.param vsup={vdd}
.param tph2=72n
.param tper=156.25n
.param e=0.5n
.param ten=78n

* Run inputs: differential u and y2 in volts, held for the whole run.
.param ud=0
.param y2d=0

* -----------------------------------------------------------------------------
* Supplies, references and bias
* -----------------------------------------------------------------------------
vdd   vdd   0  {vsup}
vrp   vrefp 0  1.3
vrn   vrefn 0  0.5
vcm   vcm   0  0.9
vcmi  vcmi  0  1.1

iref  vdd   iref  10u
rref  vdd   iref  10meg
xbias iref  vbn   vbp   vcasn vcasp vdd 0 bias

* -----------------------------------------------------------------------------
* Clocks, reset, decisions and inputs
* -----------------------------------------------------------------------------
.include $ROOT/benches/phases.inc

* The DAC alternates v = +1, -1, +1, -1 over periods 2 to 5, so its charge
* cancels and y1 keeps to within one DAC step of VCM.
.param tdp={tper+80n}
.param tdn={2*tper+80n}
vgd1p  gd1p  0  pulse(0 {vsup} {tdp} {e} {e} {tph2-e} {2*tper})
vgd1pb gd1pb 0  pulse({vsup} 0 {tdp} {e} {e} {tph2-e} {2*tper})
vgd1n  gd1n  0  pulse(0 {vsup} {tdn} {e} {e} {tph2-e} {2*tper})
vgd1nb gd1nb 0  pulse({vsup} 0 {tdn} {e} {e} {tph2-e} {2*tper})
rgd1p  gd1p  d1p  50
rgd1pb gd1pb d1pb 50
rgd1n  gd1n  d1n  50
rgd1nb gd1nb d1nb 50

* reset through the first period, released after its P2D falls
vgrst  grst  0  pwl(0 {vsup} {tper-3n} {vsup} {tper-3n+e} 0)
vgrstb grstb 0  pwl(0 0 {tper-3n} 0 {tper-3n+e} {vsup})
rgrst  grst  rsti 50
rgrstb grstb rstb 50

vgip  gip   0  {0.9 + ud/2}
vgin  gin   0  {0.9 - ud/2}
rgip  gip   inp  50
rgin  gin   inn  50

* y2 from the second integrator's output, 1 kOhm for its output resistance
vgyp  gyp   0  {0.9 + y2d/2}
vgyn  gyn   0  {0.9 - y2d/2}
rgyp  gyp   y2p  1k
rgyn  gyn   y2n  1k

* -----------------------------------------------------------------------------
* Device under test and next-stage load
* -----------------------------------------------------------------------------
xint1 inp inn outp outn y2p y2n vrefp vrefn vcm vcmi vbn vcasn vcasp
+ p1 p1b p1d p1db p2 p2b p2d p2db en enb hold holdb d1p d1pb d1n d1nb
+ rsti rstb ch chb cho chob vdd 0 integrator1

* Cs2 of the second integrator, 3 units a side, far plate to VCM in phase 2
* and to a 1 pF stand-in for the second summing node in phase 1
xcs2p0 outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2p1 outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2p2 outp c2p sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2n0 outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2n1 outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xcs2n2 outn c2n sky130_fd_pr__cap_mim_m3_1 W=6.88 L=6.88 MF=1
xl2p1 p2 p2b c2p vcm vdd 0 tgate
xl2n1 p2 p2b c2n vcm vdd 0 tgate
xl1p1 p1 p1b c2p s2p vdd 0 tgate
xl1n1 p1 p1b c2n s2n vdd 0 tgate
cs2p  s2p 0 1p
cs2n  s2n 0 1p
rs2p  s2p vcm 1k
rs2n  s2n vcm 1k

.save v(outp) v(outn)

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* Four integration phases per run. g comes from y2 = +-0.5 V with u = 0, and
* a1 from u = +-0.2 V with y2 = 0; the difference of each pair cancels the
* DAC, finite-gain and charge-injection terms that the two runs share.
.control
set num_threads=1
let tend = 4*156.25n + 149n
set uvals = ( 0 0 0.2 -0.2 )
set yvals = ( 0.5 -0.5 0 0 )
foreach k 1 2 3 4
  alterparam ud = $uvals[$k]
  alterparam y2d = $yvals[$k]
  reset
  tran 0.1n 780n
  let yd = v(outp) - v(outn)
  meas tran yk find yd at=$&tend
  set y$k = $&yk
end
let g  = -($y1 - $y2) / (2 * 0.5 * 4)
let a1 = ($y3 - $y4) / (2 * 0.2 * 4)
echo "y1 after four phases: $y1 $y2 $y3 $y4"
echo "g = $&g"
echo "a1 = $&a1"
.endc
