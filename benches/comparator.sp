* comparator.sp  StrongARM comparator decision, kickback and power
* -----------------------------------------------------------------------------

.param vsup={vdd}

* =============================================================================
* Supply and clock
* =============================================================================
vdd   vdd   0     {vsup}
* CKC, 0.5 ns edges centred on 74 ns and 152 ns of each period
vclk  clks  0     pwl(0 0
+  73.75n   0  74.25n   {vsup}  151.75n  {vsup}  152.25n  0
+  230n     0  230.5n   {vsup}  308n     {vsup}  308.5n   0
+  386.25n  0  386.75n  {vsup}  464.25n  {vsup}  464.75n  0
+  542.5n   0  543n     {vsup}  620.5n   {vsup}  621n     0
+  698.75n  0  699.25n  {vsup}  776.75n  {vsup}  777.25n  0
+  855n     0  855.5n   {vsup}  933n     {vsup}  933.5n   0
+  1011.25n 0  1011.75n {vsup}  1089.25n {vsup}  1089.75n 0
+  1167.5n  0  1168n    {vsup}  1245.5n  {vsup}  1246n    0)
rclk  clks  clk   50

* =============================================================================
* Inputs
* =============================================================================
* Differential input per cycle in mV: -100, +1, -1, +100, -1, -100, +1. Each
* step falls 20 ns into the reset phase.
vinp  inps  0  pwl(0 0.85
+  176.25n  0.85    176.75n  0.9005
+  332.5n   0.9005  333n     0.8995
+  488.75n  0.8995  489.25n  0.95
+  645n     0.95    645.5n   0.8995
+  801.25n  0.8995  801.75n  0.85
+  957.5n   0.85    958n     0.9005)
vinn  inns  0  pwl(0 0.95
+  176.25n  0.95    176.75n  0.8995
+  332.5n   0.8995  333n     0.9005
+  488.75n  0.9005  489.25n  0.85
+  645n     0.85    645.5n   0.9005
+  801.25n  0.9005  801.75n  0.95
+  957.5n   0.95    958n     0.8995)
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

* =============================================================================
* Comparator and loads
* =============================================================================
xcmp  inp inn clk q qb vdd 0  comparator

* Bench loads: DAC logic gates (10 fF each side) and the DOUT pad (50 fF).
cq    q    0  60f
cqb   qb   0  10f

* The 1 mV input is about 1e-3 of the input level, so the default reltol would
* let the solver blur the decision. Trapezoidal ringing also flips it at ff_cold.
.option method=gear reltol=1e-4

.save v(vdd) v(clk) v(inp) v(inn) v(inps) v(inns) v(q) v(qb) i(vdd)

.control
set num_threads=1

* Keep the 0.1 ns print step. A 20 ps step stalls ngspice on the CLK edge at
* 230 ns with a timestep-too-small error.
tran 0.1n 1166.75n 0 0.2n

* =============================================================================
* Decisions
* =============================================================================
let period = 156.25n
let supply = v(vdd)[0]
let half   = supply / 2
let high   = 0.9 * supply
let low    = 0.1 * supply
compose up    values 0 1 0 1 0 0 1
compose small values 0 1 1 0 1 0 1
let delay = 0
let wrong = 0
let kick  = 0
let disturb_p = abs(v(inp) - v(inps))
let disturb_n = abs(v(inn) - v(inns))

foreach k 0 1 2 3 4 5 6
  let start  = $k * period + 70n
  let edge   = $k * period + 96n
  let settle = $k * period + 150n
  let finish = $k * period + 152n
  let hold   = $k * period + 229n

  * outputs at the end of evaluation and at the end of the hold
  let q_end   = half
  let qb_end  = half
  let q_hold  = half
  let qb_hold = half
  meas tran q_end   find v(q)  at=$&settle
  meas tran qb_end  find v(qb) at=$&settle
  meas tran q_hold  find v(q)  at=$&hold
  meas tran qb_hold find v(qb) at=$&hold
  if up[$k] > 0
    if q_end < high | qb_end > low | q_hold < high | qb_hold > low
      let wrong = wrong + 1
    end
  else
    if q_end > low | qb_end < high | q_hold > low | qb_hold < high
      let wrong = wrong + 1
    end
  end

  * decision time from CLK at the pin, both outputs past half supply
  if small[$k] > 0
    let t_clk = -1
    let t_q   = -1
    let t_qb  = -1
    meas tran t_clk when v(clk)=$&half rise=1 from=$&start to=$&edge
    if up[$k] > 0
      meas tran t_q  when v(q)=$&half  rise=1 from=$&start to=$&settle
      meas tran t_qb when v(qb)=$&half fall=1 from=$&start to=$&settle
    else
      meas tran t_q  when v(q)=$&half  fall=1 from=$&start to=$&settle
      meas tran t_qb when v(qb)=$&half rise=1 from=$&start to=$&settle
    end
    let decision = 1e9
    if t_clk > 0 & t_q > 0 & t_qb > 0
      let decision = t_q - t_clk
      if t_qb > t_q
        let decision = t_qb - t_clk
      end
    end
    if decision > delay
      let delay = decision
    end
  end

  * input disturbance during evaluation
  let peak_p = -1
  let peak_n = -1
  meas tran peak_p max disturb_p from=$&start to=$&finish
  meas tran peak_n max disturb_n from=$&start to=$&finish
  if peak_p < 0 | peak_n < 0
    let kick = 1e9
  end
  if peak_p > kick
    let kick = peak_p
  end
  if peak_n > kick
    let kick = peak_n
  end
end

* =============================================================================
* Power over cycles 1 to 6
* =============================================================================
let idd = 1e9
meas tran idd avg i(vdd) from=156.25n to=1093.75n
let power = 1e9
if idd < 1e9
  let power = -idd * supply * 1e6
end

* =============================================================================
* Figures
* =============================================================================
let delay_ns    = delay * 1e9
let kickback_mv = kick * 1e3
echo "delay_ns = $&delay_ns"
echo "wrong = $&wrong"
echo "power_uw = $&power"
echo "kickback_mv = $&kickback_mv"
.endc
.end
