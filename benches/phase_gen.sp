* phase_gen.sp  phase generator timing, edges and power
* -----------------------------------------------------------------------------

.param vsup={vdd}
.param tclk=156.25n

* supply, through a 0 V probe for the block's own current
vdd   vdd   0    {vsup}
vprb  vdd   vddp 0

* clock, reset and decision, each through 50 Ohm with 0.5 ns edges
vclk  clks  0    pulse(0 {vsup} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk  clks  clk  50
vrst  rsts  0    pulse({vsup} 0 40n 0.5n 0.5n 1 2)
rrst  rsts  rst  50
rv    vs    v    50

* comparator stand-in: V toggles 2.5 ns after every CKC rise
aadc  [ckc]  [ckcd] adcm
aff   vq ckcd NULL NULL vd vq dffm
adac  [vd]   [vs]   dacm
.model adcm adc_bridge(in_low={0.3*vsup} in_high={0.7*vsup} rise_delay=1p fall_delay=1p)
.model dffm d_dff(clk_delay=1.1n)
.model dacm dac_bridge(out_low=0 out_high={vsup} t_rise=0.5n t_fall=0.5n)

xpg   clk rst v p1 p1b p1d p1db p2 p2b p2d p2db en enb hold holdb ckc
+     d1p d1pb d1n d1nb d2p d2pb d2n d2nb rsti rstb ch chb cho chob vddp 0 phase_gen

* switch loads: unit gate 10 fF (x) or 35 fF (xB) plus 5 fF wire, MIM units
.subckt cload a c=1f
xc a 0 sky130_fd_pr__cap_mim_m3_1 W={sqrt(c/2f)-0.15} L={sqrt(c/2f)-0.15} MF=1 m=1
.ends
xl1   p1   cload c=420f
xl1b  p1b  cload c=1120f
xl1d  p1d  cload c=180f
xl1db p1db cload c=480f
xl2   p2   cload c=480f
xl2b  p2b  cload c=1280f
xl2d  p2d  cload c=60f
xl2db p2db cload c=160f
xlen  en   cload c=150f
xlenb enb  cload c=200f
xlh   hold  cload c=560f
xlhb  holdb cload c=1620f
xlck  ckc  cload c=30f
xla   d1p  cload c=150f
xlab  d1pb cload c=400f
xlb   d1n  cload c=150f
xlbb  d1nb cload c=400f
xlc   d2p  cload c=30f
xlcb  d2pb cload c=80f
xld   d2n  cload c=30f
xldb  d2nb cload c=80f
xlr   rsti cload c=210f
xlrb  rstb cload c=560f
xlch  ch   cload c=630f
xlchb chb  cload c=630f
xlco  cho  cload c=420f
xlcob chob cload c=420f

.save v(vdd) v(v) i(vprb) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db)
+ v(en) v(enb) v(ckc) v(d1p) v(d1pb) v(d1n) v(d1nb) v(d2p) v(d2pb) v(d2n) v(d2nb)
+ v(rsti) v(rstb) v(hold) v(holdb) v(ch) v(chb) v(cho) v(chob)

.control
set num_threads=1
tran 0.2n 645n

let bad = 1e9
let tc  = 156.25n
let vt  = v(vdd)[0]
let vh  = 0.5 * vt
let vlo = 0.1 * vt
let vhi = 0.9 * vt

* every measured time starts at zero, so a failed measure fails its figure
foreach name t_ch t_chb t_cho t_chob t_ch2 f_p1n f_en2 r_hold2 f_p1 f_p1d r_p1b r_p1db r_p2 r_p2d f_p2b f_p2db f_p2 f_p2d r_p2b r_p2db r_p1 r_p1d f_p1b f_p1db r_d1a r_d1b r_p2d2 r_ckc f_ckc r_v1 r_v2 idd f_hold r_hold r_en f_en
  let $name = 0
end

* phase 1 to phase 2, third period
let ta = 2.5 * tc
meas tran f_p1   when v(p1)=$&vh   fall=1 td=$&ta
meas tran f_p1d  when v(p1d)=$&vh  fall=1 td=$&ta
meas tran r_p1b  when v(p1b)=$&vh  rise=1 td=$&ta
meas tran r_p1db when v(p1db)=$&vh rise=1 td=$&ta
meas tran r_p2   when v(p2)=$&vh   rise=1 td=$&ta
meas tran r_p2d  when v(p2d)=$&vh  rise=1 td=$&ta
meas tran f_p2b  when v(p2b)=$&vh  fall=1 td=$&ta
meas tran f_p2db when v(p2db)=$&vh fall=1 td=$&ta

* phase 2 to phase 1
let tb = 3 * tc
meas tran f_p2   when v(p2)=$&vh   fall=1 td=$&tb
meas tran f_p2d  when v(p2d)=$&vh  fall=1 td=$&tb
meas tran r_p2b  when v(p2b)=$&vh  rise=1 td=$&tb
meas tran r_p2db when v(p2db)=$&vh rise=1 td=$&tb
meas tran r_p1   when v(p1)=$&vh   rise=1 td=$&tb
meas tran r_p1d  when v(p1d)=$&vh  rise=1 td=$&tb
meas tran f_p1b  when v(p1b)=$&vh  fall=1 td=$&tb
meas tran f_p1db when v(p1db)=$&vh fall=1 td=$&tb

* output hold and SVMA enable
meas tran f_hold when v(hold)=$&vh fall=1 td=$&ta
meas tran r_en   when v(en)=$&vh   rise=1 td=$&ta
meas tran r_hold when v(hold)=$&vh rise=1 td=$&tb
meas tran f_en   when v(en)=$&vh   fall=1 td=$&tb

* decision at the first-integrator DAC, two periods
let tc2 = ta + tc
let d1any = v(d1p) + v(d1n)
meas tran r_d1a  when d1any=$&vh  rise=1 td=$&ta
meas tran r_d1b  when d1any=$&vh  rise=1 td=$&tc2
meas tran r_p2d2 when v(p2d)=$&vh rise=1 td=$&tc2
meas tran r_ckc  when v(ckc)=$&vh  rise=1 td=$&ta
meas tran f_ckc  when v(ckc)=$&vh  fall=1 td=$&tb
meas tran r_v1   when v(v)=$&vh   cross=1 td=$&ta
meas tran r_v2   when v(v)=$&vh   cross=1 td=$&tc2

* chop edges, two periods, each after the fall of EN
let tb2 = tb + tc
meas tran t_ch   when v(ch)=$&vh   cross=1 td=$&tb
meas tran t_chb  when v(chb)=$&vh  cross=1 td=$&tb
meas tran t_cho  when v(cho)=$&vh  cross=1 td=$&tb
meas tran t_chob when v(chob)=$&vh cross=1 td=$&tb
meas tran t_ch2  when v(ch)=$&vh   cross=1 td=$&tb2
meas tran f_p1n  when v(p1)=$&vh   fall=1 td=$&tb
meas tran f_en2  when v(en)=$&vh   fall=1 td=$&tb2
meas tran r_hold2 when v(hold)=$&vh rise=1 td=$&tb2

* supply power over three periods
let tp0 = tc
let tp1 = 4 * tc
meas tran idd avg i(vprb) from=$&tp0 to=$&tp1

* phase windows
let gap   = bad
let pre   = bad
let p2hi  = -bad
let p2dhi = -bad
let lead1 = -bad
let lead2 = -bad
let dac   = bad
let vset  = -bad
let dec   = -bad
let pw    = bad
let ok1 = (f_p1 gt ta) and (f_p1d gt ta) and (r_p1b gt ta) and (r_p1db gt ta)
let ok2 = (r_p2 gt ta) and (r_p2d gt ta) and (f_p2b gt ta) and (f_p2db gt ta)
let ok3 = (f_p2 gt tb) and (f_p2d gt tb) and (r_p2b gt tb) and (r_p2db gt tb)
let ok4 = (r_p1 gt tb) and (r_p1d gt tb) and (f_p1b gt tb) and (f_p1db gt tb)
if ok1 and ok2 and ok3 and ok4
  let endp = (f_p1 + r_p1b + abs(f_p1 - r_p1b)) / 2
  let end1 = (endp + f_p1d + abs(endp - f_p1d)) / 2
  let end1 = (end1 + r_p1db + abs(end1 - r_p1db)) / 2
  let beg2 = (r_p2 + r_p2d - abs(r_p2 - r_p2d)) / 2
  let beg2 = (beg2 + f_p2b - abs(beg2 - f_p2b)) / 2
  let beg2 = (beg2 + f_p2db - abs(beg2 - f_p2db)) / 2
  let end2 = (f_p2 + f_p2d + abs(f_p2 - f_p2d)) / 2
  let end2 = (end2 + r_p2b + abs(end2 - r_p2b)) / 2
  let end2 = (end2 + r_p2db + abs(end2 - r_p2db)) / 2
  let begp = (r_p1 + f_p1b - abs(r_p1 - f_p1b)) / 2
  let beg1 = (begp + r_p1d - abs(begp - r_p1d)) / 2
  let beg1 = (beg1 + f_p1db - abs(beg1 - f_p1db)) / 2
  let gapa  = beg2 - end1
  let gapb  = beg1 - end2
  let gap   = (gapa + gapb - abs(gapa - gapb)) / 2 / 1n
  let p2hi  = (f_p2 - r_p2) / 1n
  let p2dhi = (f_p2d - r_p2d) / 1n
  let lead1 = (f_p1d - f_p1) / 1n
  let lead2 = (f_p2d - f_p2) / 1n
end
let release = -bad
let window  = -bad
let enlag   = -bad
let ok5 = (f_hold gt ta) and (r_hold gt tb) and (r_en gt ta) and (f_en gt tb)
if ok1 and ok2 and ok3 and ok4 and ok5
  let pre     = (r_hold - end2) / 1n
  let release = (f_hold - r_p2d) / 1n
  let window  = (f_p2 - f_hold) / 1n
  let enlag   = (r_en - r_p2d) / 1n
end
if (r_d1a gt ta) and (r_d1b gt tc2) and (r_p2d2 gt tc2) and (r_p2d gt ta)
  let dac1 = r_d1a - r_p2d
  let dac2 = r_d1b - r_p2d2
  let dac  = (dac1 + dac2 + abs(dac1 - dac2)) / 2 / 1n
end
if (r_v1 gt ta) and (r_v2 gt tc2) and (r_p2d gt ta) and (r_p2d2 gt tc2)
  let vs1  = r_p2d - r_v1
  let vs2  = r_p2d2 - r_v2
  let vset = (vs1 + vs2 - abs(vs1 - vs2)) / 2 / 1n
end
if (r_ckc gt ta) and (r_p2d gt ta)
  let dec = (r_p2d - r_ckc) / 1n
end
if idd gt 0
  let pw = idd * vt / 1u
end

* input chop inside the gap from EN to the hold, output chop done before P1 falls
let ch_en   = -bad
let ch_hold = -bad
let cho_p1  = -bad
if (t_ch gt tb) and (t_chb gt tb) and (t_cho gt tb) and (t_chob gt tb) and (t_ch2 gt tb2) and (f_en2 gt tb2) and (r_hold2 gt tb2) and (f_p1n gt tb)
  let first = (t_ch + t_chb - abs(t_ch - t_chb)) / 2
  let last  = (t_ch + t_chb + abs(t_ch - t_chb)) / 2
  let lasto = (t_cho + t_chob + abs(t_cho - t_chob)) / 2
  let ch_en1  = first - f_en
  let ch_en2  = t_ch2 - f_en2
  let ch_en   = (ch_en1 + ch_en2 - abs(ch_en1 - ch_en2)) / 2 / 1n
  let ch_hold = (r_hold - last) / 1n
  let cho_p1  = (f_p1n - lasto) / 1n
end

* slowest 10-90 % edge over the last two periods
let edge = 0
let td0  = 2 * tc - 5n
foreach node p1 p1b p1d p1db p2 p2b p2d p2db en enb hold holdb ckc d1p d1pb d1n d1nb d2p d2pb d2n d2nb
  let tr = bad
  let tf = bad
  meas tran tr trig v($node) val=$&vlo rise=1 td=$&td0 targ v($node) val=$&vhi rise=1 td=$&td0
  meas tran tf trig v($node) val=$&vhi fall=1 td=$&td0 targ v($node) val=$&vlo fall=1 td=$&td0
  let edge = (edge + tr + abs(edge - tr)) / 2
  let edge = (edge + tf + abs(edge - tf)) / 2
end

* reset lines switch once, when RST is released
let tr = bad
let tf = bad
meas tran tf trig v(rsti) val=$&vhi fall=1 targ v(rsti) val=$&vlo fall=1
meas tran tr trig v(rstb) val=$&vlo rise=1 targ v(rstb) val=$&vhi rise=1
let edge = (edge + tr + abs(edge - tr)) / 2
let edge = (edge + tf + abs(edge - tf)) / 2
let edge = edge / 1n

echo "gap_ns = $&gap"
echo "pre_gap_ns = $&pre"
echo "p2_high_ns = $&p2hi"
echo "edge_ns = $&edge"
echo "power_uw = $&pw"
echo "dac_valid_ns = $&dac"
echo "p2d_high_ns = $&p2dhi"
echo "p1_lead_ns = $&lead1"
echo "p2_lead_ns = $&lead2"
echo "decide_ns = $&dec"
echo "v_setup_ns = $&vset"
echo "release_ns = $&release"
echo "hold_window_ns = $&window"
echo "en_lag_ns = $&enlag"
echo "chop_after_en_ns = $&ch_en"
echo "chop_before_hold_ns = $&ch_hold"
echo "chop_out_before_p1_ns = $&cho_p1"
.endc
.end
