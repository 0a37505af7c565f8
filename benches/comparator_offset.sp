* =============================================================================
* comparator_offset.sp              comparator input offset, one sample
* =============================================================================
.param vsup={vdd}
.param tper=156.25n

* -----------------------------------------------------------------------------
* Supply, clock and input ramp
* -----------------------------------------------------------------------------
vdd   vdd   0     {vsup}
vclk  clks  0     pulse(0 {vsup} 73.75n 0.5n 0.5n {78n-0.5n} {tper})
rclk  clks  clk   50

* The differential input climbs 1 mV a period and is -16 mV at the first
* clock rise, so the decision that first reads high gives the offset.
.param v0={-16m - 74n/tper*1m}
.param t1={74n + 32*tper}
vinp  inps  0  pwl(0 {0.9 + v0/2} {t1} {0.9 + 16m/2})
vinn  inns  0  pwl(0 {0.9 - v0/2} {t1} {0.9 - 16m/2})
rinp  inps  inp  50
rinn  inns  inn  50

* second-integrator output capacitance, 4 x 250 fF per side
xcp1  inp  0  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcp2  inp  0  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcp3  inp  0  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcp4  inp  0  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcn1  inn  0  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcn2  inn  0  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcn3  inn  0  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcn4  inn  0  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* -----------------------------------------------------------------------------
* Comparator and loads
* -----------------------------------------------------------------------------
xcmp  inp inn clk q qb vdd 0  comparator
cq    q    0  60f
cqb   qb   0  10f

.option method=gear reltol=1e-4
.save v(q) v(vdd) v(inps) v(inns)

.control
set num_threads=1
tran 0.1n 5.1u 0 0.2n

* -----------------------------------------------------------------------------
* First high decision
* -----------------------------------------------------------------------------
let half   = v(vdd)[0] / 2
let first  = -1
let last   = -1
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let settle = ($k - 1) * 156.25n + 150n
  let qk = 0
  meas tran qk find v(q) at=$&settle
  if qk > half
    if first < 0
      let first = $k
    end
  else
    let last = $k
  end
end

* Every decision after the first high one must be high too; otherwise the
* offset is undecided and the figure is left out of range.
let offset_mv = 99
if first > 1 & last < first
  let offset_mv = -16.5 + (first - 1)
end
echo "offset_mv = $&offset_mv"
.endc
.end
