* ota2_loop.sp  second-integrator OTA loop gains and settling
* -----------------------------------------------------------------------------
* Clocks are held in the integration phase (P1 high, P2 low) and reset low,
* so the CMFB capacitors stay in their P1 connection throughout.

.param vsup={vdd}

* =============================================================================
* Supplies, references and static clocks
* =============================================================================
vdd    vdd    0     {vsup}
* OTA supply on its own source for idd_ua
vdda   vdda   0     {vsup}
vvcm   vcms   0     0.9
vvcmi  vcmi   0     1.1
rvcm   vcms   vcm   50

rp1    vdd    p1    50
rp1b   p1b    0     50
rp2    p2     0     50
rp2b   vdd    p2b   50
rrst   rst    0     50

* =============================================================================
* Bias stand-in
* =============================================================================
* Diode stacks from 10 uA bench sources take the place of the bias block. The
* cascode diodes are sized to leave about Vdsat + 0.1 V across the units below.
ibn    vdd    vbn   10u
rbn    vdd    vbn   10meg
xdbn   vbn    vbn   0     0     sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
icn    vdd    vcasn 10u
rcn    vdd    vcasn 10meg
xdcn   vcasn  vcasn 0     0     sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
ibp    vbp    0     10u
rbp    vbp    0     10meg
xdbp   vbp    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 l=1 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 mult=1 m=1
icp    vcasp  0     10u
rcp    vcasp  0     10meg
xdcp   vcasp  vcasp vdd   vdd   sky130_fd_pr__pfet_01v8 l=2 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1

* =============================================================================
* OTA
* =============================================================================
xdut   inp inn outp outn vcm vbn vbp vcasn vcasp p1 p1b p2 p2b rst vdda 0 fc_ota

* =============================================================================
* Integrator in phase 1
* =============================================================================
* Cs2 (3 units) and Cd2 (1 unit) from the drive to each summing node
vstp   stp    0     pulse(0.9 1.15 5n 0.5n 0.5n 1u 2u)
vstn   stn    0     pulse(0.9 0.65 5n 0.5n 0.5n 1u 2u)
rstp   stp    drp   50
rstn   stn    drn   50
xcs2p1 sump drp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcs2p2 sump drp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcs2p3 sump drp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcd2p1 sump drp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcs2n1 sumn drn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcs2n2 sumn drn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcs2n3 sumn drn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xcd2n1 sumn drn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1

* Ci2, 10 units per side
xci2p1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2p2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2p3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2p4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2p5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2p6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2p7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2p8 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2p9 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2p10 sumn outp sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2n1 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2n2 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2n3 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2n4 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2n5 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2n6 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2n7 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2n8 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2n9 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1
xci2n10 sump outn sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88 mf=1 m=1

* Inductors across Ci2 set the DC of the summing nodes and open above a few Hz.
lfbp   outp   sumn  1e12
lfbn   outn   sump  1e12

* =============================================================================
* Output load
* =============================================================================
* resonator capacitor to the first summing node, comparator input and wiring
xcrp   vcmi   outp  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
xcrn   vcmi   outn  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
* plain C for the comparator input (later stage) and the wiring estimate
ccmpp  outp   0     15f
ccmpn  outn   0     15f
cwirp  outp   0     20f
cwirn  outn   0     20f

* =============================================================================
* Loop breaks
* =============================================================================
* Tian double injection: a series voltage and a shunt current, each in its
* own ac run. The common-mode sources sit across the metal tie between CMC
* and the sink gates, which carries no current in either run.

* differential: summing node (return) to OTA input (forward)
vzp    inp    sump  dc 0 ac 0
vzn    inn    sumn  dc 0 ac 0 180
izp    0      sump  dc 0 ac 0
izn    0      sumn  dc 0 ac 0 180

* common mode: CMC (return) to the sink gates CMG (forward)
vzc    xdut.cmg xdut.cmc dc 0 ac 0
izc    0      xdut.cmc dc 0 ac 0

* With P1 held, CMC has no DC path. The source below stands for the charge
* that Cs carries in steady state (output common mode minus VCM plus VBN) and
* reaches CMC only at DC.
bcm    cmdc   0     v = 0.5 * (v(outp) + v(outn)) - v(vcm) + v(vbn)
lcm    cmdc   xdut.cmc 1e12

.save v(outp) v(outn) v(inp) v(inn) v(sump) v(sumn) v(xdut.cmc) v(xdut.cmg)
+ i(vdda) i(vzp) i(vzn) i(vzc)

.control
set num_threads=1
op

* =============================================================================
* Loop gains
* =============================================================================
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
ac dec 20 10 10g
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0

alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
ac dec 20 10 10g
alter @izp[acmag] = 0
alter @izn[acmag] = 0

alter @vzc[acmag] = 1
ac dec 20 10 10g
alter @vzc[acmag] = 0

alter @izc[acmag] = 1
ac dec 20 10 10g
alter @izc[acmag] = 0

* Tv from the voltage run, Ti from the current run (unit injected current),
* T = (Tv Ti - 1) / (Tv + Ti + 2), positive real at DC for negative feedback
let tv = -(ac1.v(sump) - ac1.v(sumn)) / (ac1.v(inp) - ac1.v(inn))
let ifwd = -(ac2.i(vzp) - ac2.i(vzn))
let ti = (1 - ifwd) / ifwd
let loop_diff = (tv * ti - 1) / (tv + ti + 2)

let tv = -ac3.v(xdut.cmc) / ac3.v(xdut.cmg)
let ifwd = -i(vzc)
let ti = (1 - ifwd) / ifwd
let loop_cm = (tv * ti - 1) / (tv + ti + 2)

let again = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(inp) - ac1.v(inn))
let gain_db = db(again[0])
if real(again[0]) <= 0
  let gain_db = -1e9
end

* first crossing of |T| = 1, interpolated in log frequency
let freq = real(frequency)
let npts = length(freq)
foreach name diff cm
  let loop = loop_$name
  let tmag = mag(loop)
  let tph = cph(loop) * 180 / pi
  let ugf = -1
  let pm = -180
  let k = 0
  while k < npts - 1
    if ugf < 0
      if tmag[k] >= 1
        if tmag[k + 1] < 1
          let w = log10(tmag[k]) / (log10(tmag[k]) - log10(tmag[k + 1]))
          let ugf = 10^(log10(freq[k]) + w * log10(freq[k + 1] / freq[k]))
          let pm = 180 + tph[k] + w * (tph[k + 1] - tph[k])
        end
      end
    end
    let k = k + 1
  end
  if real(loop[0]) <= 0
    let pm = -180
  end

  * A margin over 180 degrees takes a right-half-plane pole in the opened
  * loop, where the Bode margin says nothing, so the loop fails.
  if pm > 180
    let pm = -180
  end
  if ugf < 0
    let pm = -180
    let ugf = 1e9
  end
  let pm_$name = pm
  let ugf_mhz_$name = ugf / 1e6
end
echo "diff_pm_deg = $&pm_diff"
echo "diff_ugf_mhz = $&ugf_mhz_diff"
echo "cm_pm_deg = $&pm_cm"
echo "cm_ugf_mhz = $&ugf_mhz_cm"
echo "gain_db = $&gain_db"

* =============================================================================
* Step settling and supply current
* =============================================================================
* The DC paths are cut to 0.1 MH for the step. At 1 MH and above the step
* edge failed to converge (timestep too small) at some corners, and 0.1 MH
* leaks about 4e-5 % of the step over the window.
* The default reltol would hide a 0.1 % error of a 0.2 V step. The supply
* current is the mean over 1 to 4 ns, before the step.
alter lcm = 1e5
alter lfbp = 1e5
alter lfbn = 1e5
option reltol=1e-5 vntol=1e-7
tran 0.1n 300n 0 0.5n
linearize v(outp) v(outn) i(vdda)
let vout = v(outp) - v(outn)
let npts = length(time)
let idd_ua = 1e9
let settle_pct = 1e9
* step at 5 ns, error read 60 ns later against the value at 300 ns
if npts > 3000
  let idd_ua = -1e6 * mean(i(vdda)[10,40])
  let step = vout[3000] - vout[40]
  if abs(step) > 0.1
    let settle_pct = 100 * abs(vout[650] - vout[3000]) / abs(step)
  end
end

echo "idd_ua = $&idd_ua"
echo "settle_pct = $&settle_pct"
.endc
.end
