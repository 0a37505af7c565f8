* =============================================================================
* int1_settle_extracted.sp            first-integrator settling error
* =============================================================================

.param vsup={vdd}
.param stretch=1
.param tph2={72n*stretch}
.param tper={156.25n + tph2 - 72n}
.param e=0.5n

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
vdd   vdd   0  {vsup}
vrp   vrefp 0  1.3
vrn   vrefn 0  0.5
vcm   vcm   0  0.9
vcmi  vcmi  0  1.1

* bias stand-in: unit diodes fed from 10 uA sources
ibn   vdd  vbn   10u
rbn   vdd  vbn   10meg
xbn   vbn  vbn  0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibc   vdd  vcasn 10u
rbc   vdd  vcasn 10meg
xbc   vcasn vcasn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipc   vcasp 0    10u
rpc   vcasp 0    10meg
xpc   vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* -----------------------------------------------------------------------------
* Clocks, reset, decisions and input
* -----------------------------------------------------------------------------
.include $ROOT/benches/phases.inc

* Run sign: +1 steps to +0.67 V, -1 steps to -0.67 V differential.
.param side=1
.param vneg={(1-side)/2}
.param vpos={(1+side)/2}
vgd1p  gd1p  0  pulse(0 {vsup*vneg} 80n {e} {e} {tph2-e} {tper})
vgd1pb gd1pb 0  pulse({vsup} {vsup*vpos} 80n {e} {e} {tph2-e} {tper})
vgd1n  gd1n  0  pulse(0 {vsup*vpos} 80n {e} {e} {tph2-e} {tper})
vgd1nb gd1nb 0  pulse({vsup} {vsup*vneg} 80n {e} {e} {tph2-e} {tper})
rgd1p  gd1p  d1p  50
rgd1pb gd1pb d1pb 50
rgd1n  gd1n  d1n  50
rgd1nb gd1nb d1nb 50

* reset through the first period, released after its P2D falls
vgrst  grst  0  pwl(0 {vsup} {tper-3n} {vsup} {tper-3n+e} 0)
vgrstb grstb 0  pwl(0 0 {tper-3n} 0 {tper-3n+e} {vsup})
rgrst  grst  rsti 50
rgrstb grstb rstb 50

* u = +-0.6 V in the first step and -+0.2 V in the second
vgu    gu    0  pwl(0 {side*0.6} {tper+100n} {side*0.6} {tper+100n+e} {-side*0.2})
egip   gip   0  vol='0.9 + v(gu)/2'
egin   gin   0  vol='0.9 - v(gu)/2'
rgip   gip   inp  50
rgin   gin   inn  50

* -----------------------------------------------------------------------------
* Device under test and next-stage load
* -----------------------------------------------------------------------------
xint1 inp inn outp outn y2p y2n vrefp vrefn vcm vcmi vbn vcasn vcasp
+ p1 p1b p1d p1db p2 p2b p2d p2db en enb hold holdb d1p d1pb d1n d1nb rsti rstb vdd 0
+ integrator1

* resonator input held at VCM
vy2p  y2p  0  0.9
vy2n  y2n  0  0.9

* Cs2 of the second integrator, 3 units a side, its far plate switched to VCM
* in phase 2 and to a 1 pF stand-in for the second summing node in phase 1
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
.control
set num_threads=1
set worst = 0
foreach sg 1 -1
  alterparam side = $sg
  alterparam stretch = 1
  reset
  tran 0.1n 470n
  let yd = v(outp) - v(outn)
  meas tran ya1 find yd at=305.25n
  meas tran ya2 find yd at=461.5n
  set short1 = $&ya1
  set short2 = $&ya2
  alterparam stretch = 10
  reset
  tran 0.5n 2410n
  let yd = v(outp) - v(outn)
  meas tran yb1 find yd at=1601.25n
  meas tran yb2 find yd at=2405.5n
  let e1 = 100*abs($short1 - yb1)/abs(yb1)
  let e2 = 100*abs($short2 - yb2)/abs(yb2)
  let w = $worst
  if e1 > w
    let w = e1
  end
  if e2 > w
    let w = e2
  end
  set worst = $&w
  echo "step $sg: short $short1 $short2 long $&yb1 $&yb2 error $&e1 $&e2"
end
echo "error_pct = $worst"
.endc
.end
