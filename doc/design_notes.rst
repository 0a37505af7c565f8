===================
CHORD design notes
===================

Each note gives a design failure met while building the first transistor
cut, its cause and its fix. Figures are from the schematic, from the run
named in the note.

1. SVMA
=======

The SVMA keeps the topology of "A Robust 96.6-dB-SNDR 50-kHz-Bandwidth
Switched-Capacitor Delta-Sigma Modulator for IR Imagers in Space
Instrumentation" (Section 5, Figures 7 and 9) with NMOS input pairs only. Its
core is short, its mirror input A stays well below B + C, the output
cascodes are wide, and it has neither boosters nor off clamps. Figures are
from the schematic, from `signoff sim signoff/chord.toml BENCH --corner C`,
unless a note says that a trial netlist stood in for the schematic.

1.1 Sizing
----------

The sizes and the hand numbers behind them are given in the next table. The
NMOS core is sized in W/L units of 0.25 um devices, and the PMOS core has
three times the NMOS W/L at 0.35 um, the shortest length with a
pfet_01v8_lvt model.

=============================  ====================  ==============================================
Device                         Size (um)             Reason
=============================  ====================  ==============================================
MI1 to MI4, lvt                12/6                  moderate inversion, gm about 0.35 mS each
MT1, MT2 (It, Icmfb)           14/1                  35 uA, the least that keeps the peak ratio
MF1 to MF4, pfet_01v8_lvt      30/1                  flip within 2 % over the X swing
MNA (A)                        4/0.25                W/L 16
MNB (B)                        15.75/0.25            W/L 63, B/C = 63
MNC (C)                        0.5/0.5               W/L 1
MNO (output)                   12.8/0.25             4 times the balanced stack A(B+C)/(A+B+C) = 12.8
MPA, MPB, MPO, lvt             16.8, 66.15, 53.76    L 0.35, three times the NMOS W/L
MPC, lvt                       1.5/0.5               three times MNC
MCP, pfet_01v8                 240/0.5               source peak without squeezing DP to VDD
MCN, nfet_01v8_lvt             250/0.25              1.2 mA sink peak with DN above 0.2 V
=============================  ====================  ==============================================

The hand numbers are these. The output rests at 4 x It/2 = 70 uA, so the
quiescent current is It + Icmfb + the flip + both outputs, 7 x 35 uA, or
about 250 uA with bias (276 uA measured at tt). Equation (3) of the reference gives Imax/It = 1 +
(1/C) AB/(A+B+C) = 13.6, so the bound on the peak ratio is 4 x 13.6 / 7.4 =
7.4. In square law the balanced stack sits at S/Vov = 1 - 1/sqrt(1 +
A/(B+C)) = 0.11, the differential loop gain of the B pair is 0.12, and the
small-signal mirror boost is 1.26 (1.65 in weak inversion). The budget asks
for a decay time constant of 7 ns or less at ss_hot. The flicker line,
4.0e-11 V^2 over 50 Hz to 25 kHz, is 6.4e-15 V^2/Hz (80 nV/rtHz) at 1 kHz.

The figures of this sizing are given in the next table (schematic,
`signoff sim`). int1_settle runs the three steps of note 1.2.

===========================  ==========  ==========  ==========  ==========  ==========
Figure                       tt          ss_hot      ss_cold     ff_cold     Limit
===========================  ==========  ==========  ==========  ==========  ==========
int1_settle error_pct        0.029       0.037       0.046       0.030       0.05
int1_settle overshoot_pct    294         272         230         299
int1_settle excursion_v      0.467       0.508       0.523       0.438
svma_slew peak_ratio         4.72        4.28        5.80        7.18        4
svma_slew power_uw           296         271         235         322         342 at tt
svma_gain gain_db            63.1        60.6        65.9        64.8        55
svma_loop diff_pm_deg        63.8        71.4        67.2        52.0        45
svma_loop cm_pm_deg          62.0        65.7        72.5        59.3        45
svma_loop decay_ns           3.97        3.44        2.57        4.65        7 at ss_hot
svma_noise flicker_v2        5.97e-9     6.99e-9                             4.0e-11
svma_noise thermal_nv        36.8        42.6
===========================  ==========  ==========  ==========  ==========  ==========

The error of each step is taken against the long run's value, so it carries
the error of the steps before it. The third step ends at 0.20 V and reads
the largest: at ss_cold its 90 uV includes 80 uV carried from the second
step. `signoff sim signoff/chord.toml convert --corner tt` with this SVMA
gives 0.39 % FS and 511 uW for the whole modulator, and 0.082 V of
first-integrator headroom, where the outputs are dragged by the DAC step
after the hold release.

The overshoot is taken against the step that the output makes in its phase,
so the 0.20 V steps read high: the DAC step drags the outputs before the
SVMA is awake, and the SVMA slews back through its final value. The smallest
saturation margin in svma_gain is 147 mV (MT2, ss_hot). The average power is
taken over three periods of svma_slew, two of them with full-scale steps.

1.2 First cut under the held-output timing
------------------------------------------

With the outputs held until 1 ns after P2D, the first SVMA read 1.15 % at tt
(int1_settle). Most of that was the bench. The DAC switched in the reset
period too, and its step decays through the reset switches (about 18 ns
across Ci1), so at the fall of RST the short run kept 1.7 mV on Ci1 that the
ten-times-longer run had lost. The short run then settled to a different
value, not more slowly. The DAC now stays open in the reset period, and with
that alone the first SVMA reads 0.10 % at tt (a copy of the two-step bench).
int1_settle now also runs a third step (u = -0.6 V against v = +1 after
+0.67 V, the opposite of the first step's u = +0.6 V against v = -1), and
prints overshoot_pct and excursion_v.

Three causes belong to the SVMA. The hold releases while the DAC step is
still running through its three switch units, so the outputs are dragged by
0.6 to 0.8 V differential and the summing nodes reach 0.9 V differential,
and the SVMA starts fully switched. Hold switches four times wider moved the
result from 0.034 % to 0.036 % at ss_hot (trial netlist), so they stay as
they were and the phase generator keeps its load. The off clamps started
every mirror node at a rail, which cost 5 to 7 ns of wake-up (0.075 % at
ss_hot with the clamps, 0.034 % without, trial netlist), so they are gone
and ENB drives nothing. At ss_hot the output common mode fell by 0.3 V while
the sink side out-slewed the squeezed source side, the CMFB cut Icmfb off,
and the NMOS half woke 20 ns late with a second transient (0.071 % in trial
w4 below). The wide PMOS cascode balances the two peaks and removes it.

svma_slew also changed: its window started with HOLD still closed and read
the DAC step through the hold switches (1.1 mA at ss_hot for every sizing).
The window now starts 1 ns after the release, and the bench prints the
average SVMA power.

1.3 Attempts
------------

Each attempt is listed in the next table. int1 figures come from a copy of
int1_settle with the reset fix and the first two steps, and the others from
`signoff sim` with the trial netlist in place of the schematic's. The hold
switches were four times wider in every trial but the last.

=====  ============================================  ===================================  ==========================================
Trial  Change                                        Figures                              Why it was changed
=====  ============================================  ===================================  ==========================================
v1     A = B + C, B/C = 16, NMOS L = 1 (A 7.14,      svma_loop tt 25.6 deg at 66 MHz      boosted Gm, low mirror pole
       B 6.72, C 0.42, O 14.28), PMOS L = 0.5
c2     A = B + C, B/C = 15, L 0.25 and 0.35          17.6 deg at 125 MHz (tt),            same, worse
                                                     peak ratio 1.99 (ss_hot)
c1     A = B + C, B/C = 15, strong inversion         50 deg at 77 MHz, int1 0.0023 %      no class-AB peak, MPOP in triode
       (A 2/0.5, C 0.42/1.7, O 4/0.5)                (tt), 0.014 % (ss_hot), peak ratio   (-47 mV, tt)
                                                     0.84 (ss_hot)
c3     c1 with hvt boosters                          boosters draw 125 uA at rest,        booster leak
                                                     49.3 dB, peak ratio 2.33
d2     A = B + C, B/C = 15, input 2/6                53 deg at 51 MHz (tt), CM loop not   slow ringing, fragile CM
                                                     negative at DC (ff_cold), int1
                                                     0.23 % (ss_hot)
w2     first ratios at L 0.25 and 0.35, no           int1 0.0022, 0.046, 0.021 % (tt,     peak ratio 2.84 (ss_hot)
       boosters, no clamps                           ss_hot, ss_cold)
vb     w2, Icmfb halved, lvt NMOS cascode            peak ratio 4.53, cm 37.6 deg (tt),   CM collapse cuts the NMOS half
                                                     int1 0.21 % (ss_hot)
w4     w2, lvt NMOS cascode                          peak ratio 3.53, int1 0.071 %        same collapse, source peak squeezed
w6     w4, half of Icmfb fixed at VBN                int1 0.19 % (ss_hot)                 slower CM loop
w7     w4, lvt PMOS cascode                          int1 0.014 %, but the output ends    cascode in triode at high outputs
                                                     3 % low (ss_hot), 463 uA
w8     w4, PMOS cascode 240/0.5                      int1 0.024 %, peak ratio 3.37        ratio
w9     w8, tails 40 uA                               int1 0.026 %, peak ratio 3.84        ratio
w12    w8, tails 35 uA, NMOS cascode 250/0.25        int1 0.036 %, peak ratio 4.18        hold switches back to their first size
w13    w12 with the first hold switches              schematic, note 1.1                  built
=====  ============================================  ===================================  ==========================================

1.4 Variable mirror with A = B + C
----------------------------------

The first try with A = B + C was unstable, and the new trials confirm it on
svma_loop, which breaks the loop at the integration-phase operating point.
With A = B + C the small-signal boost of the mirror is sqrt(2)/(1 - 0.41
(B - C)/(B + C)), about 2.2 in strong inversion, but it rises to 1 + B/C in
weak inversion. A peak-ratio bound near 7 needs B/C of 15 to 24, and with C
at its smallest device that puts A at moderate inversion and the boost near
10, so the crossover rises to 66 to 125 MHz while the X pole falls (v1, c2).
Forcing strong inversion keeps the loop damped and settles best (c1), but
then a tenfold output current needs about three times the gate overdrive,
which the X nodes cannot swing at 1.62 V, and the peak ratio falls to 0.84.
With A = 4, B = 63, C = 1 (W/L units) the boost is 1.3 to 1.7 and the B
pair's loop gain 0.12, while Equation (3) still bounds the peak ratio at 7.4.
The rule of Equation (4) is therefore not used here.

1.5 Output stage and peak current
---------------------------------

The peak was set by the output cascodes and not inside the core. At the
source peak a 96/0.5 PMOS cascode needs 0.42 V of overdrive and pulls DP to
within 0.14 V of VDD, so MPO goes into triode. Boosters did not help: trial w2
with and without hvt boosters gave 1.06 mA at ss_hot, and with a strong-inversion core they conduct at rest (c3). They are
removed. The PMOS cascode is 240/0.5 and the NMOS cascode 250/0.25 lvt. An
lvt PMOS cascode gave more current but lost the gain at high outputs (w7).

1.6 Headroom of the PMOS mirror and the current flip
----------------------------------------------------

A regular-Vt PMOS mirror input needed 1.4 V of source-gate voltage at the
peak, which pulled its node below the NMOS input pair's drain headroom. The
PMOS mirror and the flip use pfet_01v8_lvt. The flip first used L = 0.35,
where channel-length modulation gave a 1:1.6 flip; it now uses L = 1.

1.7 Noise and offset
--------------------

The flicker line is out of reach by sizing. A single 12/6 nfet_01v8_lvt at
14 uA alone gives 76 nV/rtHz at 1 kHz (.noise, tt), about the line for the
four input devices together. A trial netlist of the first cut read 2.70e-9
V^2 at tt (svma_noise), with the NMOS mirror input and output devices at about 60 % of
it. Four times the area of every NMOS core device, the PMOS core and the
input devices together still left 8.7e-10 V^2 (trial netlists), and the
short core of note 1.1 reads 5.97e-9 V^2. The way out is chopping the SVMA at
fs/2 while it is off, which needs a chopping phase that the ports do not
carry. svma_noise gives both figures as estimates from .noise at the
integration-phase operating point.

svma_offset reads 6.6 mV sigma, 21.1 mV at three sigma over 30 samples at tt
against the 5 mV stretch row. A 1 mV shift of each device's threshold, run
one device at a time at tt and weighted by 1/sqrt(WL), puts 73 % of the
variance in the NMOS mirror inputs MNAP and MNAN (1 um^2, 0.83 mV per mV) and
16 % in the NMOS outputs MNOP and MNON. The weighting takes one matching
constant for every device type, so the split is an estimate.

2. Other blocks
===============

2.1 Unit switch instead of a width parameter
--------------------------------------------

xschem 3.4.7 in batch mode writes no subcircuit parameters for a top-level
schematic, so the tgate cannot take its width as a parameter. It is drawn as
one unit (nfet_01v8_lvt 5/0.15, pfet_01v8_lvt 10/0.35), and the SPICE levels
place wider switches as rows of units. The unit measures 2.40 kOhm at 0.9 V
and 1.04 kOhm at 1.1 V at ss_cold (tgate).

2.2 Bias reference
------------------

A plain diode reference was 6.5 % off, because its drain sat at 0.72 V
against the 0.25 V of every sink that copies it. The reference is cascoded,
and its VCASN generator has its own 5 uA feed, because feeding it from VBP
would let the block rest with VCASN at 0. During the supply ramp the IREF pin
first ran to 100 V, since the reference cascode is off until VCASN rises; a
diode-connected clamp now carries IREF until then (bias_start).

2.3 Phase generator
-------------------

The delay cells spread about three times from ff_cold to ss_hot, and the P1D
to P2 path has one inverter more than the P2D to P1 path, so the two gap
capacitors are sized apart to hold both gaps near 2 ns at ff_cold
(phase_gen). The generator draws 89.8 uW at tt against its 54 uW share,
because charging the switch gates alone takes 74.8 uW at 6.4 MHz.

2.4 Comparator
--------------

Every 1 mV decision at ff_cold first followed the previous cycle's sign. The
input is 1e-3 of its common mode, and the default tolerances blurred it; the
bench now uses the Gear method and reltol = 1e-4.

3. Simulator traps
==================

ngspice treats sgn and ln as function names, so parameters must not use
them. In a control block, `let x = (a > b ? a : b)` writes a file named b
instead of comparing. A .meas in a control block cannot take a voltage
difference, and vectors made with let vanish when the next analysis opens a
new plot, so values are carried in set variables.
