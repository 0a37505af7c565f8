* =============================================================================
* int1_settle.inc                   first-integrator settling error
* =============================================================================

.param vsup={vdd}
.param stretch=1
.param tph2={72n*stretch}
.param tper={156.25n + tph2 - 72n}
.param e=0.5n
.param ten=78n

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

* Run sign: +1 steps to +0.47, +0.67 and +0.20 V differential, -1 mirrors it.
* The DAC stays open in the reset period, because its step would still be
* decaying through the reset switches when RST falls in the short run and
* would leave a charge that the long run does not have. Periods 2 and 3 feed
* back v = -side, period 4 feeds back v = +side.
.param side=1
.param vneg={(1-side)/2}
.param vpos={(1+side)/2}
.param t2={tper+80n}
.param t3={2*tper+80n}
.param t4={3*tper+80n}
vgd1n  gd1n  0  pwl(0 0 {t2} 0 {t2+e} {vsup*vpos} {t2+tph2} {vsup*vpos} {t2+tph2+e} 0
+                   {t3} 0 {t3+e} {vsup*vpos} {t3+tph2} {vsup*vpos} {t3+tph2+e} 0
+                   {t4} 0 {t4+e} {vsup*vneg} {t4+tph2} {vsup*vneg} {t4+tph2+e} 0)
vgd1p  gd1p  0  pwl(0 0 {t2} 0 {t2+e} {vsup*vneg} {t2+tph2} {vsup*vneg} {t2+tph2+e} 0
+                   {t3} 0 {t3+e} {vsup*vneg} {t3+tph2} {vsup*vneg} {t3+tph2+e} 0
+                   {t4} 0 {t4+e} {vsup*vpos} {t4+tph2} {vsup*vpos} {t4+tph2+e} 0)
vgd1nb gd1nb 0  pwl(0 {vsup} {t2} {vsup} {t2+e} {vsup*vneg} {t2+tph2} {vsup*vneg} {t2+tph2+e} {vsup}
+                   {t3} {vsup} {t3+e} {vsup*vneg} {t3+tph2} {vsup*vneg} {t3+tph2+e} {vsup}
+                   {t4} {vsup} {t4+e} {vsup*vpos} {t4+tph2} {vsup*vpos} {t4+tph2+e} {vsup})
vgd1pb gd1pb 0  pwl(0 {vsup} {t2} {vsup} {t2+e} {vsup*vpos} {t2+tph2} {vsup*vpos} {t2+tph2+e} {vsup}
+                   {t3} {vsup} {t3+e} {vsup*vpos} {t3+tph2} {vsup*vpos} {t3+tph2+e} {vsup}
+                   {t4} {vsup} {t4+e} {vsup*vneg} {t4+tph2} {vsup*vneg} {t4+tph2+e} {vsup})
rgd1p  gd1p  d1p  50
rgd1pb gd1pb d1pb 50
rgd1n  gd1n  d1n  50
rgd1nb gd1nb d1nb 50

* reset through the first period, released after its P2D falls
vgrst  grst  0  pwl(0 {vsup} {tper-3n} {vsup} {tper-3n+e} 0)
vgrstb grstb 0  pwl(0 0 {tper-3n} 0 {tper-3n+e} {vsup})
rgrst  grst  rsti 50
rgrstb grstb rstb 50

* u = +0.6, -0.2 and -0.6 V times side in the three steps; the first and the
* last are the worst DAC steps, v opposite to u at 0.6 V
vgu    gu    0  pwl(0 {side*0.6} {tper+100n} {side*0.6} {tper+100n+e} {-side*0.2}
+                   {2*tper+100n} {-side*0.2} {2*tper+100n+e} {-side*0.6})
egip   gip   0  vol='0.9 + v(gu)/2'
egin   gin   0  vol='0.9 - v(gu)/2'
rgip   gip   inp  50
rgin   gin   inn  50

* -----------------------------------------------------------------------------
* Device under test and next-stage load
* -----------------------------------------------------------------------------
xint1 inp inn outp outn y2p y2n vrefp vrefn vcm vcmi vbn vcasn vcasp
+ p1 p1b p1d p1db p2 p2b p2d p2db en enb hold holdb d1p d1pb d1n d1nb rsti rstb
+ ch chb cho chob vdd 0 integrator1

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

.save v(outp) v(outn) v(xint1.sp) v(xint1.sn)

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
.control
set num_threads=1
set worst = 0
set overshoot = 0
set excursion = 0
set held = 0
set drift = 0
foreach sg 1 -1
  alterparam side = $sg
  alterparam stretch = 1
  reset
  tran 0.1n 625n
  let yd = v(outp) - v(outn)
  let swing = abs(v(xint1.sp) - 1.1)
  let swing_n = abs(v(xint1.sn) - 1.1)
  let out_p = abs(v(outp) - 0.9)
  let out_n = abs(v(outn) - 0.9)
  let cm = (v(outp) + v(outn))/2 - 0.9
  let start = 0
  let ov = $overshoot
  let ex = $excursion
  let ho = $held
  let cd = $drift
  foreach k 1 2 3
    let tend = $k * 156.25n + 149n
    let tbeg = $k * 156.25n + 81n
    let tdac = $k * 156.25n + 80n
    let trel = $k * 156.25n + 82n
    meas tran ya$k find yd at=$&tend
    meas tran cm$k find cm at=$&tend
    let yend = ya$k
    let dir = 1
    if yend < start
      let dir = -1
    end
    let win = (time >= tbeg) * (time <= tend)
    let peak = vecmax((yd - yend) * dir * win)
    let this = 100 * peak / abs(yend - start)
    if this > ov
      let ov = this
    end
    let this = vecmax(swing * win)
    if this > ex
      let ex = this
    end
    let this = vecmax(swing_n * win)
    if this > ex
      let ex = this
    end

    let hold_win = (time >= tdac) * (time <= trel)
    let this = vecmax(out_p * hold_win)
    if this > ho
      let ho = this
    end
    let this = vecmax(out_n * hold_win)
    if this > ho
      let ho = this
    end

    let this = 1000 * abs(cm$k)
    if this > cd
      let cd = this
    end
    let start = yend
  end
  set overshoot = $&ov
  set excursion = $&ex
  set held = $&ho
  set drift = $&cd
  set short1 = $&ya1
  set short2 = $&ya2
  set short3 = $&ya3

  alterparam stretch = 10
  reset
  tran 0.5n 3215n
  let yd = v(outp) - v(outn)
  meas tran yb1 find yd at=1601.25n
  meas tran yb2 find yd at=2405.5n
  meas tran yb3 find yd at=3209.75n
  let e1 = 100*abs($short1 - yb1)/abs(yb1)
  let e2 = 100*abs($short2 - yb2)/abs(yb2)
  let e3 = 100*abs($short3 - yb3)/abs(yb3)
  let w = $worst
  foreach k 1 2 3
    if e$k > w
      let w = e$k
    end
  end
  set worst = $&w
  echo "step $sg: short $short1 $short2 $short3 long $&yb1 $&yb2 $&yb3 error $&e1 $&e2 $&e3"
end
echo "error_pct = $worst"
echo "overshoot_pct = $overshoot"
echo "excursion_v = $excursion"
echo "hold_excursion_v = $held"
echo "final_cm_mv = $drift"
.endc
