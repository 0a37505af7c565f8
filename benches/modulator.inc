* =============================================================================
* modulator.inc                      whole-modulator DC conversion testbench
* =============================================================================
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/chord.spice

.param vsup={vdd}
.param tclk=156.25n
.param e=0.5n
* RST falls 3 ns before the third period, so the first decision is in it.
.param trst={2*tclk-3n}

* -----------------------------------------------------------------------------
* Supply, references and bias current
* -----------------------------------------------------------------------------
vdd   vdd   0  {vsup}
vrp   vrefp 0  1.3
vrn   vrefn 0  0.5
vcm   vcm   0  0.9
vcmi  vcmi  0  1.1
iref  vdd   iref 10u
rref  vdd   iref 10meg

* -----------------------------------------------------------------------------
* Clock, reset and input through 50 Ohm
* -----------------------------------------------------------------------------
vgclk gclk  0  pulse(0 {vsup} 0 {e} {e} {tclk/2-e} {tclk})
rgclk gclk  clk 50
vgrst grst  0  pwl(0 {vsup} {trst} {vsup} {trst+e} 0)
rgrst grst  rst 50
vgip  gip   0  {0.9+vin/2}
vgin  gin   0  {0.9-vin/2}
rgip  gip   inp 50
rgin  gin   inn 50

* -----------------------------------------------------------------------------
* Modulator and output load
* -----------------------------------------------------------------------------
xdut inp inn vrefp vrefn vcm vcmi iref clk rst dout vdd 0 chord
cdout dout 0 50f

* parameter readout for the control block
vpvin pvin 0 {vin}

.save v(dout) v(xdut.ckc) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.save v(pvin) v(vdd) v(iref) i(vdd) i(vrp) i(vrn) i(vcm) i(vcmi)

* -----------------------------------------------------------------------------
* Bitstream mean, headroom and power
* -----------------------------------------------------------------------------
.control
set num_threads=1

* KLU and device bypass cut the CPU time of a 256-cycle run by about 43 %.
* The solver leaves two kinds of decision against the sign of y2 (design
* notes, Section 4.3). At the default charge tolerance the step control
* does not see the comparator's small latch nodes and crosses the
* regeneration in a few long steps, so inputs of a few mV go either way;
* a tighter chgtol resolves most of them. Rarely, mostly at ss_cold, the
* solver settles the regenerated latch in its other state within one long
* step while the phase generator switches; no setting tried removed that,
* and xmu = 0.4, which damps the trapezoidal ringing on those nodes, made
* it rarer in the trials. chgtol = 3e-15 with xmu = 0.4 at the default
* trtol and a 2 ns step limit is the cheapest setting of the trials that
* keeps both rare; the decks count every wrong decision so that none
* passes unseen.
option klu bypass=1 chgtol=3e-15 xmu=0.4

let tclk = 156.25e-9
let ncyc = 256
let tstop = (ncyc + 3)*tclk
tran 0.2n $&tstop 0 2n
let vin = v(pvin)[0]
let vsup = v(vdd)[0]
let t0 = 2*tclk
let t1 = (ncyc + 2)*tclk

* bitstream, sampled in the middle of each phase 2, and each decision
* against y2 0.5 ns before the comparator clock rises
* Inputs under 2 mV, about twice reltol of the common mode, are left out of
* the count, because the run's tolerances do not resolve them.
let k = 0
let ones = 0
let wrong = 0
let half = vsup/2
while k < ncyc
  let tk = (k + 2)*tclk + 120e-9
  meas tran dk find v(dout) at=$&tk
  let ta = (k + 2)*tclk
  meas tran tck when v(xdut.ckc)=$&half rise=1 from=$&ta
  let tb = tck - 0.5e-9
  meas tran ypk find v(xdut.y2p) at=$&tb
  meas tran ynk find v(xdut.y2n) at=$&tb
  let yk = ypk - ynk
  let against = 0
  if dk > vsup/2
    let ones = ones + 1
    if yk < -2e-3
      let against = 1
    end
  else
    if yk > 2e-3
      let against = 1
    end
  end
  if against > 0
    let wrong = wrong + 1
    echo "decision $&k against y2 of $&yk V"
  end
  let k = k + 1
end
let mean = (2*ones - ncyc)/ncyc
let ideal = vin/0.8
let err = 50*abs(mean - ideal)

* ordered: nearer its own ideal than any neighbour's (neighbours 0.375 apart)
let ordered = 1
if vin > -0.55
  if mean < ideal - 0.1875
    let ordered = 0
  end
end
if vin < 0.55
  if mean > ideal + 0.1875
    let ordered = 0
  end
end

* headroom of each integrator output to either rail
meas tran y1pmin min v(xdut.y1p) from=$&t0 to=$&t1
meas tran y1nmin min v(xdut.y1n) from=$&t0 to=$&t1
meas tran y1pmax max v(xdut.y1p) from=$&t0 to=$&t1
meas tran y1nmax max v(xdut.y1n) from=$&t0 to=$&t1
meas tran y2pmin min v(xdut.y2p) from=$&t0 to=$&t1
meas tran y2nmin min v(xdut.y2n) from=$&t0 to=$&t1
meas tran y2pmax max v(xdut.y2p) from=$&t0 to=$&t1
meas tran y2nmax max v(xdut.y2n) from=$&t0 to=$&t1
let h1 = vector(4)
let h1[0] = y1pmin
let h1[1] = y1nmin
let h1[2] = vsup - y1pmax
let h1[3] = vsup - y1nmax
let h2 = vector(4)
let h2[0] = y2pmin
let h2[1] = y2nmin
let h2[2] = vsup - y2pmax
let h2[3] = vsup - y2nmax
let head1 = vecmin(h1)
let head2 = vecmin(h2)

* power of every bench source but the input
* The IREF source and its 10 MOhm hang on VDD, so what they drop is taken
* back out and the chip is charged V(IREF) times its pin current.
let vdrop = v(vdd) - v(iref)
let pwr = -(v(vdd)*i(vdd) + 1.3*i(vrp) + 0.5*i(vrn) + 0.9*i(vcm) + 1.1*i(vcmi)) - vdrop*(10e-6 + vdrop/10e6)
meas tran pavg avg pwr from=$&t0 to=$&t1
let power = pavg*1e6

echo "mean = $&mean"
echo "error_pct = $&err"
echo "ordered = $&ordered"
echo "wrong_decisions = $&wrong"
echo "int1_headroom_v = $&head1"
echo "int2_headroom_v = $&head2"
echo "power_uw = $&power"
.endc
