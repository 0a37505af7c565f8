* =============================================================================
* int2_coeff.sp                     second-integrator coefficients a2 and b2
* =============================================================================
.include $ROOT/spice/integrator2.spice

.param vsup={vdd}
.param tph2=72n
.param tper=156.25n
.param e=0.5n
.param ten=78n

* Run inputs: differential y1 in volts, and the DAC selects of phase 1 as a
* delay, period and height for each of D2P and D2N.
.param y1d=0
.param pdel={tper}
.param pper={2*tper}
.param pon=1
.param ndel={2*tper}
.param nper={2*tper}
.param non=1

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
* Clocks, reset, decisions and input
* -----------------------------------------------------------------------------
.include $ROOT/benches/phases.inc

* D2P and D2N follow P1D in the periods that the run selects
vgd2p  gd2p  0  pulse(0 {vsup*pon} {pdel} {e} {e} {74n-e} {pper})
vgd2pb gd2pb 0  pulse({vsup} {vsup*(1-pon)} {pdel} {e} {e} {74n-e} {pper})
vgd2n  gd2n  0  pulse(0 {vsup*non} {ndel} {e} {e} {74n-e} {nper})
vgd2nb gd2nb 0  pulse({vsup} {vsup*(1-non)} {ndel} {e} {e} {74n-e} {nper})
rgd2p  gd2p  d2p  50
rgd2pb gd2pb d2pb 50
rgd2n  gd2n  d2n  50
rgd2nb gd2nb d2nb 50

* reset through the first period, released after its P2D falls
vgrst  grst  0  pwl(0 {vsup} {tper-3n} {vsup} {tper-3n+e} 0)
vgrstb grstb 0  pwl(0 0 {tper-3n} 0 {tper-3n+e} {vsup})
rgrst  grst  rsti 50
rgrstb grstb rstb 50

* y1 as the first integrator gives it: VCM while the SVMA output is held,
* the run's value from the hold release to the next rise of P1
vgyp  gyp   0  pulse(0.9 {0.9 + y1d/2} 82n {e} {e} {tper-82n-2*e} {tper})
vgyn  gyn   0  pulse(0.9 {0.9 - y1d/2} 82n {e} {e} {tper-82n-2*e} {tper})
rgyp  gyp   y1p  50
rgyn  gyn   y1n  50

* -----------------------------------------------------------------------------
* Device under test and its load
* -----------------------------------------------------------------------------
xint2 y1p y1n y2p y2n vrefp vrefn vcm vbn vbp vcasn vcasp
+ p1 p1b p1d p1db p2 p2b p2d p2db d2p d2pb d2n d2nb rsti rstb vdd 0
+ integrator2

* comparator, clocked from the fall of P1D to the fall of P2D
vgck  gck   0  pulse(0 {vsup} 74n {e} {e} {78n-e} {tper})
rgck  gck   ckc  50
xcmp  y2p y2n ckc q qb vdd 0 comparator
cq    q     0  60f
cqb   qb    0  10f

* resonator capacitors of the first integrator, one unit a side
xcgp  vcmi  y2p sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xcgn  vcmi  y2n sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

.save v(y2p) v(y2n)

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* Four integration phases a run. a2 comes from y1 = +-0.4 V with the DAC
* alternating, and b2 from a DAC held at v = +1 and at v = -1 with y1 = 0.
* The difference of each pair cancels what the two runs share.
.control
set num_threads=1
let tend = 4*156.25n + 149n
set y1vals  = ( 0.4 -0.4 0 0 )
set pdels   = ( 156.25n 156.25n 156.25n 156.25n )
set ppers   = ( 312.5n 312.5n 156.25n 156.25n )
set pons    = ( 1 1 1 0 )
set ndels   = ( 312.5n 312.5n 156.25n 156.25n )
set npers   = ( 312.5n 312.5n 156.25n 156.25n )
set nons    = ( 1 1 0 1 )
foreach k 1 2 3 4
  alterparam y1d = $y1vals[$k]
  alterparam pdel = $pdels[$k]
  alterparam pper = $ppers[$k]
  alterparam pon = $pons[$k]
  alterparam ndel = $ndels[$k]
  alterparam nper = $npers[$k]
  alterparam non = $nons[$k]
  reset
  tran 0.1n 780n
  let yd = v(y2p) - v(y2n)
  meas tran yk find yd at=$&tend
  set y$k = $&yk
end
let a2 = ($y1 - $y2) / (2 * 0.4 * 4)
let b2 = -($y3 - $y4) / (2 * 0.8 * 4)
echo "y2 after four phases: $y1 $y2 $y3 $y4"
echo "a2 = $&a2"
echo "b2 = $&b2"
.endc
.end
