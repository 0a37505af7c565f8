===================
CHORD design notes
===================

Each note gives a design failure or attempt, its cause and its fix. Every
figure names the run that made it and whether it comes from the schematic,
the extracted layout or the model.

1. SVMA
=======

The SVMA keeps the topology of "A Robust 96.6-dB-SNDR 50-kHz-Bandwidth
Switched-Capacitor Delta-Sigma Modulator for IR Imagers in Space
Instrumentation" (Section 5, Figures 7 and 9) with NMOS input pairs only. Its
core is short, its mirror input A stays well below B + C, and it has neither
boosters nor off clamps. Figures are from the schematic, from `signoff sim
signoff/chord.toml BENCH --corner C`, unless a note says that the extracted
svma or a trial netlist stood in for the schematic.

1.1 Sizing
----------

This section describes the first sizing. The schematic and the drawn svma
now carry the quieter sizing of Section 7.9, drawn as Section 5.20
describes, with the tails, outputs and mirror equalizers of Section 7.10.

The sizes and the hand numbers behind them are given in the next table. The
NMOS core is sized in W/L units of 0.25 um devices, and the PMOS core has
three times the NMOS W/L at 0.35 um, the shortest length with a
pfet_01v8_lvt model.

=============================  ====================  ==============================================
Device                         Size (um)             Reason
=============================  ====================  ==============================================
MI1 to MI4, lvt                6/6                   gm kept low for the drawn X-node poles (1.10)
MT1, MT2 (It, Icmfb)           14/1                  35 uA, the least that keeps the peak ratio
MF1 to MF4, pfet_01v8_lvt      30/1                  flip within 2 % over the X swing
MNA (A)                        4/0.25                W/L 16
MNB (B)                        15.75/0.25            W/L 63, B/C = 63
MNC (C)                        0.5/0.5               W/L 1
MNO (output)                   16/0.25               5 times the balanced stack A(B+C)/(A+B+C) = 12.8
MPA, MPB, MPO, lvt             16.8, 66.15, 53.76    L 0.35, three times the NMOS W/L
MPC, lvt                       1.5/0.5               three times MNC
MCP, pfet_01v8                 144/0.5               source peak, less load on the outputs (1.10)
MCN, nfet_01v8_lvt             150/0.25              sink peak, less load on the outputs and DN
=============================  ====================  ==============================================

The hand numbers are these, for the first sizing with the NMOS output at
four times the balanced stack. The output rests at 4 x It/2 = 70 uA, so the
quiescent current is It + Icmfb + the flip + both outputs, 7 x 35 uA, or
about 250 uA with bias (276 uA measured at tt). Equation (3) of the reference gives Imax/It = 1 +
(1/C) AB/(A+B+C) = 13.6, so the bound on the peak ratio is 4 x 13.6 / 7.4 =
7.4. In square law the balanced stack sits at S/Vov = 1 - 1/sqrt(1 +
A/(B+C)) = 0.11, the differential loop gain of the B pair is 0.12, and the
small-signal mirror boost is 1.26 (1.65 in weak inversion). The budget asks
for a decay time constant of 7 ns or less at ss_hot. The flicker line,
4.0e-11 V^2 over 50 Hz to 25 kHz, is 6.4e-15 V^2/Hz (80 nV/rtHz) at 1 kHz.

The NMOS output is now five times the balanced stack. The rest current is
still set by the PMOS output, so the CMFB lowers Icmfb until the NMOS half
matches it, and the quiescent current falls from 276 uA to 249 uA at tt
(svma_slew, schematic). The figures of the first sizing (w13, with MI 12/6,
MNO 12.8/0.25, MCP 240/0.5 and MCN 250/0.25) and of the present one are
given in the next table (schematic, `signoff sim ... --schematic`).
int1_settle runs the three steps of note 1.2. The figures of the drawn svma
are in note 1.10.

===========================  ===============================  ===============================  ===========
Figure                       w13: tt, ss_hot, ss_cold,        s2: tt, ss_hot, ss_cold,         Limit
                             ff_cold                          ff_cold
===========================  ===============================  ===============================  ===========
int1_settle error_pct        0.029, 0.037, 0.046, 0.030       0.031, 0.213, 0.031, 0.024       0.05
int1_settle overshoot_pct    294, 272, 230, 299               247, 224, 184, 251
int1_settle excursion_v      0.467, 0.508, 0.523, 0.438       0.507, 0.520, 0.533, 0.479
svma_slew peak_ratio         4.72, 4.28, 5.80, 7.18           5.73, 5.32, 6.75, 6.24           4
svma_slew power_uw           296, 271, 235, 322               246, 219, 192, 272               342 at tt
svma_gain gain_db            63.1, 60.6, 65.9, 64.8           59.7, 57.5, 62.5, 61.3           55
svma_loop diff_pm_deg        63.8, 71.4, 67.2, 52.0           73.5, 79.7, 78.9, 63.1           45
svma_loop cm_pm_deg          62.0, 65.7, 72.5, 59.3           63.3, 71.2, 74.5, 58.6           45
svma_loop decay_ns           3.97, 3.44, 2.57, 4.65           2.90, 4.77, 2.73, 3.54           7 at ss_hot
svma_noise flicker_v2        5.97e-9, 6.99e-9 (tt, ss_hot)    1.47e-8, 1.75e-8 (tt, ss_hot)    4.0e-11
svma_noise thermal_nv        36.8, 42.6 (tt, ss_hot)          55.4, 64.7 (tt, ss_hot)
===========================  ===============================  ===============================  ===========

The error of each step is taken against the long run's value, so it carries
the error of the steps before it. The third step ends at 0.20 V and reads
the largest: at ss_cold its 90 uV (w13) includes 80 uV carried from the
second step. `signoff sim signoff/chord.toml convert --corner tt` with the
w13 sizing gives 0.39 % FS and 511 uW for the whole modulator, and 0.082 V of
first-integrator headroom, where the outputs are dragged by the DAC step
after the hold release.

The overshoot is taken against the step that the output makes in its phase,
so the 0.20 V steps read high: the DAC step drags the outputs before the
SVMA is awake, and the SVMA slews back through its final value. The smallest
saturation margin in svma_gain was 147 mV for w13 (MT2, ss_hot), and it was
not read again for s2. The average power is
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
carry. Note 2.10 adds that phase and the chopper. svma_noise gives both
figures as estimates from .noise at the integration-phase operating point.

svma_offset reads 6.6 mV sigma, 21.1 mV at three sigma over 30 samples at tt
against the 5 mV stretch row. A 1 mV shift of each device's threshold, run
one device at a time at tt and weighted by 1/sqrt(WL), puts 73 % of the
variance in the NMOS mirror inputs MNAP and MNAN (1 um^2, 0.83 mV per mV) and
16 % in the NMOS outputs MNOP and MNON. The weighting takes one matching
constant for every device type, so the split is an estimate.

1.8 First-integrator headroom
-----------------------------

The int1_headroom row (transfer, at least 0.3 V from either rail) has had
three attempts, listed in the next table with their best figures.

=======  =====================================================  ==============================
Attempt  Design                                                 int1_headroom (schematic)
=======  =====================================================  ==============================
1        outputs floating through the DAC edge, first SVMA      0.030 V tt, 0.019 V ff_cold
2        outputs held until 1 ns after P2D, redesigned SVMA     0.082 V tt (convert)
3        hold released 1 to 4 ns later, hold switches 4x, 8x    y1n still reaches 0.084 V
=======  =====================================================  ==============================

Attempt 3 was run on a copy of the int1_settle deck at tt (schematic, the
sizes of Section 1.1), outside the project, with the hold release moved from
81 to 85 ns and the hold switches MQNP, MQPP, MQNN and MQPN made four and
eight times wider. The hold as drawn does not hold: the DAC step drives
about 10 mA through Ci1, so the outputs reach 0.50 and 1.31 V before the
release. Eight times wider switches and a release at 83 ns keep them at 0.87
and 0.97 V, and the summing nodes then sit 0.2 V either side of VCMI, as the
plan expects. The lowest output is the same in every case (0.084 to 0.085 V),
because it comes after the release: the SVMA slews at its class-AB peak from
a 0.4 V differential input, the output common mode falls to 0.65 V, and OUTN
overshoots from 0.97 V to 0.16 V before it settles at 0.635 V. The headroom
is therefore set by the large-signal response of the SVMA (overshoot 230 to
300 % in int1_settle), which the damping at the peak (A = B + C, Section 1.4)
was meant to close, and not by the hold. The row stays pending with its best
figure.

1.9 Common-mode loop with a right-half-plane pole
-------------------------------------------------

With the CMFB divider moved to the source-side tail MT1 (the planted fault of
the modulator's configuration), svma_loop read a common-mode return ratio of
+428 at 10 Hz and a margin of 240 degrees at tt, so its DC sign check passed
a loop that does not work (int1_settle read 3400 % on the same copy). The
opened loop holds a right-half-plane pole, so its phase leads at crossover
and the Bode margin means nothing. svma_loop and ota2_loop now fail a margin
over 180 degrees, which catches the fault (-180 degrees at tt) and leaves the
correct design's margins unchanged (62.0 to 72.5 degrees, schematic, every
corner).

1.10 Margin against the drawn parasitics
----------------------------------------

The drawn svma of Section 5 carries 1.56 pF of wiring. At the w13 sizes the
extracted cell missed three rows, as the next table shows (sign-off run of
the drawn svma, every other block on its schematic). Every figure but
int1_settling at tt and ss_hot was read again with `signoff sim
signoff/chord.toml BENCH --corner C` and agreed.

======================  ==========  ==========  ==========  ==========  ==========
Row (bench)             tt          ss_hot      ss_cold     ff_cold     Limit
======================  ==========  ==========  ==========  ==========  ==========
int1_settling           0.142 %     0.080 %     0.216 %     0.974 %     0.05 %
svma_peak_current       3.78        3.63        5.16        4.24        4
svma_diff_stability     56.6 deg    64.4 deg    58.6 deg    44.8 deg    45 deg
======================  ==========  ==========  ==========  ==========  ==========

The phase margin is lost at the mirror gates and not at the cascodes. In a
copy of the svma_loop deck at ff_cold (schematic svma, 51.8 deg), 50 fF added
to each X node took 3.5 deg and 50 fF on FP and FN took 1.5 deg, while 100 fF
on DNP and DNN or on DPP and DPN took 0.3 to 0.4 deg and 200 fF on each
output gave 1.1 deg back. The wiring on the X nodes (50 to 68 fF) is about as
large as the gate load of the NMOS mirror. At ff_cold int1_settle rings in
its second step with a period near 21 ns, and 6 mV of the ring is left at the
end of the phase. The peak is lost in the sink half. At tt in svma_slew, XNN
rises to 1.19 V where the schematic reaches 1.31 V, because the output has
already moved when the loaded mirror turns round, and the peak is 1.02 mA in
place of 1.30 mA.

Three sizings were drawn (`make layout`, DRC and LVS clean in `signoff run
signoff/svma.toml --only drc,lvs`) and run on the extracted cell. They are
listed in the next table, with every figure from the extracted svma.

=====  ==================================  ======================================  ==================================
Trial  Change from w13                     Figures (tt, ss_hot, ss_cold, ff_cold)  Why it was changed or kept
=====  ==================================  ======================================  ==================================
s1     MI 6/6, MNO 16/0.25                 diff PM 65.7, 72.4, 69.1, 55.1 deg;     int1 unchanged at ss_cold
                                           peak ratio 4.82, 4.62, 6.12, 5.24;
                                           int1 0.035 % ff_cold, 0.236 % ss_cold
s2     s1 with MCN 150/0.25 and            diff PM 66.6, 73.2, 70.4, 56.0 deg;     kept; int1 too slow at ss_hot
       MCP 144/0.5                         CM PM 57.9, 67.0, 67.9, 53.1 deg;
                                           peak ratio 4.88, 4.63, 6.11, 5.35;
                                           int1 0.200, 0.641, 0.220, 0.032 %;
                                           gain 57.3 dB ss_hot
s3     s2 with MI 9/6                      diff PM 59.9, 67.6, 63.7, 48.3 deg;     int1 worse at tt, thin margin
                                           peak ratio 4.77, 4.51, 6.37, 5.32;      at ff_cold
                                           int1 0.438, 0.188, 0.227, 0.087 %;
                                           gain 59.0 dB ss_hot
=====  ==================================  ======================================  ==================================

Halving the input pair's gm brings the crossover down from 49 to 42 MHz at
ff_cold and makes the drawn cell stable there. The wider NMOS output restores
the peak ratio, since the CMFB answers it with a lower Icmfb and the
quiescent current falls (245 uA against 271 uA at tt). The narrower
cascodes lighten the outputs and the bias lines. On the drawn cell they moved
the peak ratio at ss_hot from 4.62 to 4.63 and the margin at ff_cold from
55.1 to 56.0 deg, where a trial netlist of s1 had read 4.54 and 56.0 deg.
s2 is the sizing of note 1.1. The drawn
svma then reads 12.4 mV sigma of offset at tt (svma_offset, 30 samples;
9.84 mV on the schematic), against 6.6 mV for the w13 schematic.

Other changes were tried in trial netlists, made by scaling device widths
in a copy of the extracted netlist with the wiring left as drawn. They are
listed in the next table.

==========================================  ==================================================
Trial netlist                               Figures (extracted wiring)
==========================================  ==================================================
w13 with MF 15/0.5                          diff PM 50.8 deg ff_cold, peak ratio 3.06 tt
w13 with MI 6/6 and MF 15/0.5               diff PM 62.4 deg ff_cold, int1 0.029 % ff_cold,
                                            peak ratio 3.27 tt
w13 with MCN and MCP at half width          diff PM 46.3 deg ff_cold
w13 with the cascodes of s2                 int1 0.084 % ss_hot, diff PM 46.2 deg ff_cold
the same with the PMOS core at 2/3 width    diff PM 48.8 deg ff_cold, peak ratio 3.63 ss_hot
s3 with MNO 12.8/0.25 and MCP 240/0.5       int1 0.116 % tt, diff PM 50.7 deg ff_cold,
                                            peak ratio 3.57 ss_hot
s2 with MI 7.5/6                            int1 0.344 % tt, 0.280 % ss_hot, diff PM 51.9 deg
                                            ff_cold, peak ratio 4.47 ss_hot
s2 with MT1 and MT2 18/1 (45 uA)            int1 0.239 % ss_hot, 0.014 % ff_cold, diff PM
                                            58.9 deg ff_cold, peak ratio 4.39 ss_hot
s2 with MT1 and MT2 20/1 (50 uA)            int1 0.203 % ss_hot, diff PM 60.0 deg ff_cold,
                                            peak ratio 4.32 ss_hot
s2 with MT1 and MT2 22/1 (55 uA)            int1 0.192 % ss_hot, diff PM 61.0 deg ff_cold,
                                            peak ratio 4.26 ss_hot
==========================================  ==================================================

int1_settling is still missed, and the input-pair width trades one corner
against the other: a wide pair settles at ss_hot and rings at ff_cold, and a
narrow one is stable at ff_cold and too slow at ss_hot. The waveforms show
two causes besides the margin. At ss_hot with s2 the output overshoots to
0.98 V differential in the first step and then settles with a time constant
near 13 ns while XNN and FN recover and the output common mode stays 80 mV
low. At tt with s3 the output common mode falls to 0.46 V while the sink
half out-slews the source half, and the differential output follows its
slow recovery to the end of the phase. A stronger NMOS output raises the
peak ratio but deepens this collapse, so the two rows pull the output sizes
apart. The lever left is the X-node and F-node wiring of the drawing, which
sets the second pole at ff_cold, and a source peak that matches the sink
peak without the quiescent current of a wider PMOS output. Within sizing, the
tails of the last three trial netlists are the best lead. At 45 uA
int1_settle reads 0.195, 0.239, 0.166 and 0.014 % at tt, ss_hot, ss_cold and
ff_cold (s2 drawn: 0.200, 0.641, 0.220 and 0.032 %), and ff_cold keeps 58.9
deg, but the return flattens above that (0.192 % at ss_hot with 55 uA).

At the crossings outside CI (crossings/crossings.toml), s2 reads a peak ratio
of 4.60 at ff, 85 C, 1.62 V and low passives (svma_slew, schematic, 3.68 for
w13) and 3.94 on the extracted svma, and int1_settling reads 0.062 % at ss,
85 C, 1.62 V and low passives (schematic, 0.098 % for w13). Each was run once with `signoff sim
crossings/crossings.toml BENCH --corner C`, and `make crossings` was not
run.

1.11 Large-signal settling
--------------------------

int1_settle prints the large-signal figures of CHORD architecture, Section 4
beside its error. Each is the worst of the three steps and of both signs, as
listed in the next table.

=======================  =================================================================
Figure                   Content
=======================  =================================================================
error_pct                end of phase 2 against the long run, of the final value
overshoot_pct            largest move past the final value from 81 ns on, of the step
excursion_v              largest summing-node distance from VCMI from 81 ns on
hold_excursion_v         largest output distance from VCM from the DAC edge (80 ns) to
                         the hold release (82 ns)
final_cm_mv              output common mode against VCM at the end of phase 2
=======================  =================================================================

The project row int1_common_mode holds final_cm_mv to 30 mV. The windows of
the first three figures are those of the earlier bench.

1.11.1 Waveforms as built
~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn design was read at ss_hot on the schematic, from a copy of the
int1_settle deck that saves the inner nodes (first sign, steps to +0.47,
+0.67 and +0.20 V). Four causes were found.

The hold does not hold because its switches sit inside the SVMA, behind the
two-unit output chopper. The DAC step current through Ci1 meets about 2 kOhm
to VCM, so OUTP and OUTN move 0.36 V by the release at 81 ns and 0.49 V in
the third step.

The outputs then float while the SVMA wakes. The flip nodes FP and FN start
near VDD minus a threshold, and the tail current takes 4 to 5 ns to pull
them down, so XNN starts to rise only 4 ns after EN. Meanwhile the rest of
the DAC edge carries the outputs on to 0.94 V differential (1.36 V in the
third step), three times the final y1.

The variable mirror stays boosted because the common mode collapses. The
sink peak on one output outruns the source peak on the other, the common
mode falls to 0.53 to 0.60 V, and the divider cuts MT2 (CMG 0.50 V against
0.71 V at rest). With Icmfb gone, FP cannot fall when the error reverses, so
XNP stays at 0.50 V, MNBN stays off, and XNN holds 0.84 V (rest 0.735 V) 6 ns
after the summing-node error crosses zero.

The common mode ends low because of the output ratios. The NMOS output is
five times the balanced stack (note 1.1), so the CMFB lowers Icmfb below It
to balance the source side. CMG ends 52 mV under VBN, the level that the
hold gives it, and the output common mode ends 86 mV under VCM.

1.11.2 Changes
~~~~~~~~~~~~~~

Three changes were adopted.

- Eight unit switches a side hold OUTP and OUTN at VCM in integrator1, on
  HOLD and HOLDB, so the step current no longer crosses the output chopper.
  Eight units are 300 Ohm at 0.9 V and ss_cold (note 2.1).
- EN rises with P2 and falls with P2D (a NAND of the P2 and P2D phases in
  phase_gen). The SVMA wakes under the hold, with the full load attached,
  and is awake when the hold releases. The release itself still follows the
  delayed P2D (note 2.7).
- The bench clocks release the hold 2 ns after P2D, where the phase
  generator releases it at ss_hot (1.96 ns) and ss_cold (2.01 ns). At tt and
  ff_cold the generator releases earlier (1.23 and 0.78 ns), with faster
  switches. svma_slew keeps EN at the release, so that its windows see the
  SVMA's own peak and not its current into the hold.

With the outputs held by the new switches, the DAC edge decays with a time
constant near 1.5 ns at ss_hot (bottom plate BP, 81 to 82.5 ns). Wider DAC
switches (six units) left the error as it was (0.103 against 0.099 %), so
the series path of Cs1 with the summing-node and hold switches sets it.
Three time constants would need the release 4.5 ns after P2D, which the
hold_window row (63.40 ns at ss_cold) does not leave. The SVMA awake at the release takes the rest of the edge
instead.

1.11.3 Attempts
~~~~~~~~~~~~~~~

The attempts are listed in the next table. Each is a copy of the int1_settle
deck at ss_hot on the schematic, with the sizes of the drawn svma and with
the sizes of probe P7 of note 7.8 (P7 column, error only). Hold is the number
of output hold units at OUTP and OUTN, EN and release are the times of the
rise of EN and of the hold release (P2 at 78 ns, P2D at 80 ns). The copies
save more nodes than the deck and read about 0.01 % lower than the deck
itself at the 0.03 % level (0.027 against 0.037 % for the adopted design).
In the copies the chop clocks moved with the release.

=====  ======  ========  =========  ==================  =========  ==========  ======  ======  =============================
Hold   EN      Release   Other      Error (%)           Overshoot  Hold        CM      P7 (%)  Result
                                                        (%)        excursion   (mV)
                                                                   (V)
=====  ======  ========  =========  ==================  =========  ==========  ======  ======  =============================
0      81      81                   0.160               196        0.491       89      7.37    as built
8      81      81                   0.173               195        0.163       79      4.29    outputs float after release
16     81      81                   0.184               194        0.111       78      3.76    same
0      83      83                   0.176               193        0.511       89      3.10    hold still fails
8      83      83                   0.036               188        0.163       77      2.07    meets, costs 2 ns of window
16     83      83                   0.012               186        0.111       77      2.48    same
16     82      82                   0.099               189        0.111       78
16     82      82        DAC 6      0.103               201        0.140       77              wider DAC no help
24     82      82        DAC 6      0.098               199        0.109       77
16     78      81                   0.095               182        0.109       79              release too early
16     80      82                   0.038               184        0.114       82
0      78      82                   0.098               184        0.501       94              hold still fails
16     78      82                   0.033               174        0.109       76      1.39
8      78      82                   0.023               177        0.160       77      1.45    adopted
8      78      82        eq 0.42/1  0.082               1          0.160       77              recovery in 2 ns, slow tail
8      78      82        eq 0.42/2  0.051               83         0.160       77      0.22
8      78      82        eq 0.42/4  0.032               130        0.160       77      0.41    peak ratio 3.89 at ff_cold
8      78      82        tail 3/1   0.051               160        0.161       108     1.55    common mode worse
=====  ======  ========  =========  ==================  =========  ==========  ======  ======  =============================

The equalizers (eq) were an NMOS from XNP to XNN with its gate at VDD and an
lvt PMOS from FP to FN with its gate at VSS, at the W/L given. They carry no
current at rest and pull the boosted mirror node towards its partner, which
is the discharge path of CHORD architecture, Section 4. At 0.42/1 the mirror
nodes reach rest within 2 ns of the error reversing and the overshoot
vanishes (1 %), but the loop then creeps to its final value, because the
equalizers also take the small-signal boost of the mirror. At 0.42/4 the
schematic svma read a peak ratio of 3.89 at ff_cold against 4.92 without them
(svma_slew), and svma_loop read a decay of 2.63 ns at tt against 2.28 ns
(note 7.8, P0). They were drawn,
passed DRC and LVS, and were taken out again. With the P7 sizes they cut
the error from 1.45 to 0.22 % (0.42/2), so they belong with the quieter
SVMA, where the peak ratio and the loop can be set together.

The tail trial added an nfet_01v8 3/1 on VBN beside MT2 (1/1 with the P7
sizes), a fixed sixth of Icmfb, so that the collapse of the common mode could
not cut the sink half off. It made both the error and the common mode worse
and was dropped.

1.11.4 Waveforms after the changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The next two tables give y1 and x (differential, V), XNN (V) and the output
common mode CM (V) against the time after P2 rises, as built (first four
columns) and with the adopted changes (last four), in periods 1 and 3 at
ss_hot on the schematic. The rest level of XNN is 0.737 V.

Period 1, step to +0.47 V.

=========  ========  ========  ========  ========  ========  ========  ========  ========
Time (ns)  y1        x         XNN       CM        y1        x         XNN       CM
=========  ========  ========  ========  ========  ========  ========  ========  ========
+3         -0.662    -0.696    0.526     0.863     -0.235    -0.298    0.520     0.894
+6         -0.940    -1.008    0.509     0.865     -0.492    -0.677    0.832     0.919
+10        -0.641    -0.755    1.273     0.808     +0.072    -0.226    1.201     0.738
+11        -0.444    -0.598    1.342     0.756     +0.218    -0.117    1.114     0.702
+12        -0.242    -0.442    1.302     0.707     +0.354    -0.018    1.039     0.672
+13        -0.042    -0.290    1.227     0.664     +0.467    +0.060    0.976     0.653
+16        +0.483    +0.090    1.024     0.595     +0.623    +0.141    0.816     0.654
+17        +0.608    +0.171    0.974     0.600     +0.623    +0.130    0.763     0.664
+18        +0.704    +0.229    0.932     0.605     +0.612    +0.113    0.716     0.676
+19        +0.767    +0.261    0.897     0.608     +0.599    +0.097    0.682     0.687
+20        +0.810    +0.280    0.868     0.611     +0.587    +0.085    0.659     0.698
+70        +0.465    -0.001    0.735     0.811     +0.466    -0.001    0.737     0.823
=========  ========  ========  ========  ========  ========  ========  ========  ========

Period 3, step to +0.20 V against v = +1.

=========  ========  ========  ========  ========  ========  ========  ========  ========
Time (ns)  y1        x         XNN       CM        y1        x         XNN       CM
=========  ========  ========  ========  ========  ========  ========  ========  ========
+3         +0.908    +0.325    0.536     0.863     +0.301    -0.231    0.523     0.894
+6         +1.357    +0.827    0.539     0.846     +0.853    +0.477    0.905     0.905
+10        +1.308    +0.786    0.562     0.861     +0.865    +0.457    0.689     0.827
+11        +1.144    +0.643    0.567     0.817     +0.755    +0.367    0.672     0.802
+12        +0.929    +0.467    0.567     0.764     +0.636    +0.273    0.658     0.780
+13        +0.678    +0.265    0.561     0.709     +0.509    +0.176    0.646     0.759
+16        -0.000    -0.239    0.538     0.595     +0.242    -0.009    0.619     0.738
+17        -0.141    -0.326    0.530     0.579     +0.205    -0.025    0.614     0.745
+18        -0.237    -0.376    0.524     0.565     +0.188    -0.029    0.611     0.754
+19        -0.302    -0.407    0.519     0.553     +0.182    -0.026    0.611     0.763
+20        -0.342    -0.421    0.517     0.540     +0.180    -0.021    0.613     0.773
+70        +0.199    -0.000    0.737     0.811     +0.199    -0.000    0.738     0.824
=========  ========  ========  ========  ========  ========  ========  ========  ========

The outputs now wake at y1 = -0.24 V in place of -0.66 V, and x crosses
zero 12.2 ns after P2 in period 1 and 4.2 ns in period 3. XNN still reaches
1.32 V and is 0.91 V 2 ns after the crossing in period 1, so the recovery
rule is not met. With the P7 sizes the same changes leave x crossing zero
24 ns after P2 in period 1, because XNN needs until 17 ns after P2 to reach
its peak under 15 uA tails.

1.11.5 Figures
~~~~~~~~~~~~~~

The figures of the drawn design (the deck with the new figures on the
earlier design) and of the adopted changes are given in the next table, as
error (%), overshoot (%), hold excursion (V) and final common mode (mV). The
schematic rows come from `signoff sim signoff/chord.toml int1_settle --corner
C --schematic`, the extracted svma from the same without --schematic, and
the extracted integrator1 from `signoff sim signoff/integrator1.toml
int1_settle --corner C`. The hold excursion of the drawn design ends at its
release (81 ns).

=====================  ========  ============================  ============================  ============================  ============================
Bench                  Design    tt                            ss_hot                        ss_cold                       ff_cold
=====================  ========  ============================  ============================  ============================  ============================
schematic              drawn     0.013, 230, 0.522, 82         0.178, 197, 0.491, 86         0.072, 173, 0.498, 68         0.026, 236, 0.517, 68
schematic              adopted   0.003, 216, 0.123, 60         0.037, 179, 0.160, 74         0.062, 161, 0.194, 59         0.011, 231, 0.105, 48
extracted svma         drawn     0.057, 267, 0.506, 101        0.350, 232, 0.477, 109        0.380, 218, 0.481, 88         0.017, 275, 0.499, 85
extracted svma         adopted   0.019, 250, 0.122, 80         0.164, 214, 0.160, 99         0.360, 207, 0.193, 79         0.024, 266, 0.104, 62
extracted integrator1  drawn     0.404, 227, 0.352, 103        3.081, 193, 0.300, 109        0.426, 197, 0.305, 85         0.018, 232, 0.350, 92
extracted integrator1  adopted   0.059, 208, 0.099, 82         0.182, 175, 0.137, 101        0.425, 185, 0.174, 81         0.008, 225, 0.081, 64
=====================  ========  ============================  ============================  ============================  ============================

The summing-node excursion fell from 0.45 to 0.53 V to 0.33 to 0.45 V on the
schematic. The rows of the other benches that the changes touch read as
follows (schematic): svma_slew peak ratio 5.17, 4.84, 5.76 and 4.92 at tt,
ss_hot, ss_cold and ff_cold (4.49 at ss_hot and 4.22 at ff_cold on the
extracted svma), phase_gen hold_window 69.84, 64.30, 63.40 and 73.11 ns and
hold_release 1.23, 1.96, 2.01 and 0.78 ns, with every phase_gen row met, and
resonator g 6.20e-4 at tt. The phase generator draws 127.0 uW at tt against
107.0 uW before, for the wider hold drivers. `signoff sim signoff/chord.toml
convert --corner tt --schematic` reads 0.39 % FS, 530 uW and an
int1_headroom of 0.145 V, and transfer at +0.6 V reads an int1_headroom of
0.152 V at ss_hot (0.156 V at -0.6 V) and 0.066 V at ff_cold (schematic,
--at vin). The other transfer points and corners were not run.

1.11.6 Open items
~~~~~~~~~~~~~~~~~

The hold now keeps each output inside the swing budget (0.19 V at most), but
the DAC edge is not settled to three time constants at the release, the
mirror nodes do not return to rest within 2 ns without the equalizers, and
the common mode ends 48 to 101 mV under VCM. The common mode is set by the
output ratio of the drawn svma, and the P7 sizes end within 12.5 mV at ss_hot
with the adopted changes. int1_settling is met on the schematic at ss_hot
but not at ss_cold (0.062 %), where period 3 rings once and leaves about
120 uV, and not on either extracted cell at the slow corners.

2. Other blocks
===============

2.1 Unit switch instead of a width parameter
--------------------------------------------

xschem 3.4.7 in batch mode writes no subcircuit parameters for a top-level
schematic, so the tgate cannot take its width as a parameter. It is drawn as
one unit (nfet_01v8_lvt 5/0.15, pfet_01v8_lvt 10/0.35). The unit measures
2.40 kOhm at 0.9 V and 1.04 kOhm at 1.1 V at ss_cold (tgate).

The first integrator's SPICE level first placed its wider switches as rows
of tgate instances, 70 of them and 140 transistors, which ngspice evaluated
one by one in every modulator run. It now writes a switch of n units as the
unit's two kit devices with m = n, which ngspice evaluates once. The kit
devices take m as a plain multiplier, so the two forms give the same
currents and charges (at tt, three units and one device with m = 3 gave
the same DC current to all printed digits for either device, and the same
1 pF step for the nfet), and int1_settle at ss_hot read
0.34998 % against the 0.350 % of the last sign-off run. The layout still
draws the units, and LVS merges them (integrator1 LVS and DRC passed). A
24-cycle copy of the transfer deck at tt, three copies side by side, spent
26.5 s in its transient against 32.1 s with the tgate rows (17 % less).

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

The doubled first integrator of Section 7.9 raised the switch gate loads by
1.3 to 2.5 times, and hold_window fell to 62.85 ns at ss_cold against its
63 ns (phase_gen bench with the new loads, schematic). Every output driver
whose load grew, with its predriver, was widened by the ratio of its loads
(P1 and P2 1.27 and 1.45 times, P1D, EN, HOLD and the chop clocks about 2,
D1 2.5 and the reset drivers 2.3). The slowest edge at ss_cold went from
1.86 ns to 0.90 ns, hold_window reads 63.15 ns at ss_cold and every other
row of the bench is met at the four corners. The bench's supply current at
tt rose from 86.9 uA to 89.2 uA.

2.4 Comparator
--------------

Every 1 mV decision at ff_cold first followed the previous cycle's sign. The
input is 1e-3 of its common mode, and the default tolerances blurred it; the
bench now uses the Gear method and reltol = 1e-4.

The reset is current-limited, so that the input pair returns its channel
charge to Y2P and Y2N slowly (Section 2.9). Each reset switch (MRXP, MRXN,
MRDP, MRDN, pfet_01v8 0.42/0.15) draws from its own pfet_01v8 of 0.42/4 with
its gate on VSS (MLXP, MLXN, MLDP, MLDN). XP, XN, DP, DN and the tail then
reach their reset levels over tens of nanoseconds instead of 0.6 ns. A copy
of the comparator bench with each input fed through 10 kOhm and 0.22 pF
(schematic) put the last of those nodes within 20 mV of VDD 46 ns after CLK
falls at ss_hot, 40 ns at ss_cold and 15 ns at ff_cold, against 78 ns to the
next evaluation. At that evaluation DP or DN still sits up to 5.6 mV under
VDD at ss_hot, on the side of the higher input, whose device is still
charging the tail below threshold (the tail rises 0.15 V over the last 56
ns). The residue therefore follows the present input and not the last
decision. The comparator rows before and after the change are given in the
next table (comparator, schematic, `signoff sim` at each corner), and every
corner read 0 errors before the change too.

=========  ============  ============  ======  ===========
Corner     Delay before  Delay after   Errors  Power after
=========  ============  ============  ======  ===========
tt         0.991 ns      0.987 ns      0       2.46 uW
ss_hot     1.369 ns      1.363 ns      0       2.10 uW
ss_cold    1.564 ns      1.557 ns      0       1.80 uW
ff_cold    0.760 ns      0.759 ns      0       2.84 uW
=========  ============  ============  ======  ===========

The narrower switches load the latch nodes less, which shortens the delay a
little. comparator_offset reads 6.566 mV at tt against 6.477 mV before (three
sigma about the mean of 30 fixed-seed samples). The bench power at tt rises
from 2.28 to 2.46 uW. A copy with the PMOS of the first output buffers
(MB1PP, MB1NP) on a separate supply put the whole 0.19 uW in those buffers,
because the latch node that fell now rises slowly through their threshold.
The clock input takes 7.2 fF of charge per volt at ss_hot against 9.9 fF
before (the same copy), so the 30 fF CKC load of the phase_gen bench still
covers it. The comparator rows of doc/crossings.rst were not rerun after the
change.

2.5 Second-integrator common mode after reset
---------------------------------------------

The int2_headroom row read 0.174 to 0.180 V at ss_cold at all five inputs
(transfer, schematic, before the output hold was added), and a 12-cycle copy
of the transfer deck at ss_cold and +0.6 V showed the same 0.180 V. Both
outputs reached 1.44 V together 4 ns after the first phase 1 that follows
reset, before any signal had been integrated, so the loss was common mode.

The CMFB control node CMC of the fc_ota has no DC path, and the operating
point left it at 0 V. During the two reset cycles the switched-capacitor
CMFB had moved it only to 0.47 V against VBN = 0.77 V, because its switches
hardly conducted at ss_cold: the regular-Vt NMOS that passed VBN had under
0.1 V of overdrive, and the Cs output side (nfet_01v8_lvt 0.5/0.15 beside a
regular pfet 1/0.15) settled Cs to VCM by less than 0.1 V in a whole phase.
With Cc charged 0.6 V off its working value, the sinks were starved at the
release of reset, the outputs rose to 1.35 V common mode, and the floating
summing nodes followed them to 1.29 V. Because the CMFB then corrected
about 0.05 V a cycle, the output common mode was still 0.08 V high ten
cycles later. At tt the same rise reached 1.37 V, which set the 0.430 V of
the convert run.

The fix was made at both causes, and the changes are listed below.

======================  ===============================  ==================================
Device                  Before                           After
======================  ===============================  ==================================
MS2P, MS4P, MS2N, MS4N  pfet_01v8 1/0.15                 pfet_01v8_lvt 2/0.35
MS5P, MS6P, MS5N, MS6N  nfet_01v8 0.5/0.15               nfet_01v8_lvt 1/0.15
MRST (new, port RSTI)   none                             nfet_01v8_lvt 1/0.15, CMC to VBN
======================  ===============================  ==================================

MRST holds CMC at VBN while RSTI holds the outputs at VCM, so Cc leaves
reset with exactly VBN - VCM across it. In the same 12-cycle run the output
common mode then stays at 0.902 V from the first cycle and int2_headroom
rises to 0.520 V. The figures of whole 256-cycle runs (schematic, with the
solver options of Section 4) are given in the next table.

=========================  =================  ===========  ==========
Run                        Before             After        Limit
=========================  =================  ===========  ==========
transfer, ss_cold, +0.6 V  0.174 to 0.180 V   0.418 V      >= 0.3 V
convert, tt                0.430 V            0.635 V      >= 0.3 V
=========================  =================  ===========  ==========

The other transfer points and corners were not rerun after the fix. The
OTA loop margins and supply current are unchanged, as the next table shows
(ota2_loop, schematic).

=========  ============  ==========  ==========
Corner     Diff. margin  CM margin   OTA supply
=========  ============  ==========  ==========
tt         79.8 deg      83.7 deg    57.6 uA
ss_hot     81.1 deg      84.3 deg    57.9 uA
ss_cold    80.6 deg      84.1 deg    57.1 uA
ff_cold    78.4 deg      83.0 deg    57.1 uA
=========  ============  ==========  ==========

Once MRST sat on CMC, the step transient of ota2_loop failed to converge at
the step edge (timestep too small) at two or three corners, whichever of
Gear, a 50 Ohm reset drive or a looser vntol was tried. The 1e12 H DC paths
across Ci2 were the cause: cut to 0.1 MH for the step, like the CMC path,
the bench converges at every corner with either method, and the inductors
leak about 4e-5 % of the step over the 300 ns window.

2.6 Resonator switched on the bottom plate
------------------------------------------

The resonator bench first read g = 7.6e-4 at tt, 7.9e-4 at ss_cold and
7.2e-4 at ff_cold (resonator, schematic), against the 5.5e-4 that the
2 x 2 um Cg unit (about 8 fF) over Ci1 (14.6 pF) gives. Both plates of Cg
were switched by P1 and P2, so the channel charge of the switch on the y2
plate, which depends on y2, was trapped on Cg when P1 fell and added about
3 fF to it. The y2-side switches now run on P1D and P2D, so the plate on
the summing-node side opens first and takes no signal-dependent charge. g
is then 5.49e-4 at tt (resonator, schematic integrator1, extracted svma of
the first cut), which leaves room inside the 4e-4 to 8e-4 window for the
1.4 fF that the drawn array adds between the two plates of each Cg unit.

2.7 Output hold and enable timing
---------------------------------

The phase generator holds the SVMA outputs and CMFB capacitors at VCM from
the rise of P1 (an SR latch set by P1) and releases them on P2D delayed by
one slow inverter stage on its rising edge only. EN first rose with that
release. It now rises with P2 and falls with P2D, so the SVMA wakes while
the outputs are held (note 1.11), and the hold drivers were widened for the
output hold switches of integrator1 (HOLD 3/9 um, HOLDB 6/20 um behind two
predrivers). With the P2D delay stage at its first length (PMOS L = 1.2)
the hold-to-P2-fall window was 60.1 ns at ss_hot against 63 ns; the PMOS of
both P2D delay stages are now L = 0.5, so P2D follows P2 more closely on its
rise, and the window is 64.3 ns at ss_hot and 63.3 ns at ss_cold
(phase_gen, schematic). The comparator clock to P2D rise is then 2.8 ns at
ff_cold, so the comparator_delay row is tightened to 1.8 ns (0.76 ns at
ff_cold, 1.56 ns at ss_cold).

2.8 Corner crossings
--------------------

`make crossings` (doc/crossings.rst, schematic) first missed two rows:
svma_peak_current read 3.68 at ff, 85 C and 1.62 V, and int1_settling read
0.098 % at ss, 85 C and 1.62 V with low passives. After the resizing of
Sections 1.10 and 5.19 both hold there (4.23 and 0.029 %), but svma_gain
reads 54.4 dB at ff, 85 C and 1.62 V, against 55 dB, which is listed in
signoff/pending. Every other row of the block benches holds at the four
crossings.

The gain at that crossing was traced from the operating point of the
svma_gain deck (schematic svma, `signoff sim crossings/crossings.toml
svma_gain --schematic`, with each device's current, vds, vdsat, gm and gds
printed after `op`). With the transconductance taken as the gain over the
cascoded output resistance, the next table compares the crossing
(ff_hot_vlow: ff, 85 C, 1.62 V, low passives) with the corners.

=============  ========  ===========  ===========  ===========  =========
Corner         Gain      Rout, PMOS   Rout, NMOS   Rout         Gm
=============  ========  ===========  ===========  ===========  =========
tt             58.70 dB  986 kOhm     886 kOhm     466 kOhm     1.85 mS
ss_hot         56.56 dB  799 kOhm     1049 kOhm    454 kOhm     1.48 mS
ff_cold        60.16 dB  1013 kOhm    716 kOhm     420 kOhm     2.43 mS
ff_hot_vlow    54.40 dB  604 kOhm     777 kOhm     340 kOhm     1.54 mS
=============  ========  ===========  ===========  ===========  =========

The transconductance is no lower than at ss_hot, so the loss is the output
resistance, which falls by 2.5 dB from ss_hot. Both halves lose it, because
every output device is short. The PMOS source MPOP (53.76/0.35) has a gm/gds
of only 7.9 there, and its cascode MCPP (144/0.5) 70 with 0.35 V across it
at 1.62 V. The NMOS output MNOP (16/0.25) and its low-Vt cascode MCNP
(150/0.25) have 35.9 and 36.4. Fast devices at 85 C have the lowest intrinsic
gain, and the low supply leaves the PMOS cascode the least drain voltage.
Longer output devices or cascodes would mend it at a cost in output-node
capacitance and in the headroom that the class-AB peak needs. Because the
output stage is resized with the quieter SVMA, the crossing stays on the
pending list with this cause until that design is run at the crossing.

2.9 Second-integrator swing at ss_hot
-------------------------------------

The int2_headroom row read 0.167 V at ss_hot and +0.6 V in the sign-off run
(transfer, extracted svma). The same deck run again outside signoff took
another valid path (mean 0.742 against 0.750) and read 0.297 V, so the figure
at this point moves by more than 0.1 V with the loop's trajectory. In that
second run (waveform of y1 and y2 over 256 cycles) the settled second
integrator, read 5 ns before each phase edge, spans -0.16 to +0.64 V
differential, 0.8 of full scale against the 0.70 of the plan's behavioural
run, with its common mode at 0.895 V. Y2P then tops out at 1.217 V, 0.40 V
below the 1.62 V rail. Every cycle, 4.7 ns after CLK rises, both outputs
jump upward by 0.08 to 0.12 V and settle again within 20 ns, and that
transient sets the row.

A 24-cycle copy of the deck at ss_hot and +0.6 V (schematic svma, saving the
bias lines, CKC, EN and the CMFB node of the fc_ota) placed the jump at the
fall of CKC, EN and P2D, which coincide. The attempts that followed are
listed in the next table with the mean common-mode jump of y2 over cycles 4
to 25, read as the highest common mode within 20 ns of the fall of CKC less
its value 1 ns before.

=======  ==================================================  ===============  ==========================================
Attempt  Change                                              Jump of y2 CM    Result
=======  ==================================================  ===============  ==========================================
0        as built                                            0.108 V          VBN falls 28 mV as the SVMA tails open
1        2 pF and 4 pF of MIM from VBN to VSS in bias        0.108 V          VBN moves 4 mV, the jump stays
2        comparator input pair MINP/MINN 8/0.5 for 16/0.5    0.068 V          comparator_offset 10.02 mV at tt
0a       as built, extracted svma                            0.105 V          reference for attempts 3 to 7
3        dummy pair nfet_01v8 16/0.5 on INP and INN, source  0.010 V          0.041 V at a 0.05 ns step, the dummy
         and drain on CLK through two inverters                               takes its charge 0.2 ns late
4        the same pair with source and drain on CLK itself,  0.011 V          0.086 V within 10 ns of the rise of CKC,
         CKC driver 1.5/4.5                                                   0.012 V as built
5        reset switches 0.42/2, then 0.42/4                  0.028, 0.020 V   12 and 28 fF more on CKC
6        one 0.42/4 limiter for all four reset switches      0.059 V (test)   0.012 V for attempt 7 in the same test
7        a 0.42/4 limiter for each reset switch, switches    0.021 V          adopted, 0.027 V at a 0.05 ns step
         0.42/0.15 (Section 2.4)
=======  ==================================================  ===============  ==========================================

Attempt 1 showed that the shared VBN line is not the path. Attempt 2 showed
that the jump is the comparator's kickback: when CKC falls, the StrongARM
precharges DP and DN to VDD and the channel charge of its input pair returns
to the y2 nodes, which see only about 0.35 pF at that instant. A pair of the
same area at L = 1 (8/1) jumped 0.097 V, so the channel charge and not the
overlap carries it. The smaller pair missed the comparator_offset row (10.02
mV at three sigma of 30 samples, 30 fixed seeds, tt), so it was not adopted.

Attempts 3 to 7 keep the pair at 16/0.5. Their jumps come from the same
24-cycle copy with the extracted svma of the sign-off runs and the solver
options of the deck (KLU, bypass, 0.5 ns step limit), which reads 0.105 V as
built (0a). Attempt 6 was run only in the comparator test copy of Section
2.4, which reads 0.094 V as built at ss_hot. The copies of attempts 5 and 6
also carried an unloaded two-inverter buffer on CLK, which moved the jump of
attempt 7 by less than 1 mV. An input switch that opens ahead of the reset
was not tried. The gates would float up with the pair's charge and hand it
to y2 when the switch closed again, unless they were also reset to VCM while
it is open, which would need two more phases.

A clocked dummy cancels the pair's charge only while both move at the same
instant. The pair returns its charge as DP, DN and the tail rise and takes
it again as the tail falls, while a device on CLK crosses its threshold at
another point of each edge. Attempt 3 therefore left a 0.04 V peak at the
fall in the run at a 0.05 ns step, and attempt 4 moved the jump to the rise,
where the dummy gives its charge back before the pair takes it. Spreading
the pair's return works at any edge rate instead. In the copy of attempt 7,
DP and DN take about 30 ns after the fall of CKC to reach 1.5 V and the tail
follows them to 0.52 V, so the channel charge leaves over that time and the
CMFB of the fc_ota carries it. The y2 common mode rises 0.020 V over the
first 3 ns, against 0.10 V within 0.4 ns as built. At the rise of CKC both
outputs still fall together by about 0.095 V, as they did as built, which
moves the upper output away from VDD. The lower output stayed at least
0.485 V above VSS in the runs of the next table.

The sign-off deck also resolves some decisions wrongly. A copy of the ss_hot,
+0.6 V deck as built that saved CKC and the comparator's drain nodes gave the
same 0.189 V, and in it 9 of 259 decisions disagree with the sign of y2 0.5
ns before CKC rises, the largest at +59 mV (10.86 us). There the solver
crossed the regeneration in two steps of 0.34 and 0.32 ns and ended in the
other state, although DP had fallen 0.44 V below DN at the first of them.
After that decision y1 stepped by 0.46 V, y2 climbed to 0.855 V differential
over eight cycles and Y2P settled at 1.339 V, and the kickback jump took it to
the 1.431 V that sets the 0.189 V. The copy at -0.6 V, as built, read 0.252 V
with 15 such decisions. The 24-cycle copy of attempt 3 made two of them at
the 0.5 ns step and none in 13 cycles at a 0.05 ns step without bypass, where
it followed the path of the as-built copy. The figure therefore depends on
the step limit of benches/modulator.inc as well as on the kickback.

Whole 256-cycle runs with attempt 7 are compared with the as-built runs in
the next table (`signoff sim signoff/chord.toml transfer --corner C --at
vin=V`, or convert, extracted svma, schematic elsewhere). The line marked
as a copy ran the sign-off deck outside signoff. CPU time is the user time
of one core on a shared machine.

=============================  ==========  ======  =========  =============  =============  ========
Run                            Comparator  Mean    error_pct  int1_headroom  int2_headroom  CPU time
=============================  ==========  ======  =========  =============  =============  ========
transfer, ss_hot, +0.6 V       as built    0.75    0.00 %     0.0813 V       0.189 V        8.1 min
transfer, ss_hot, +0.6 V       attempt 7   0.75    0.00 %     0.0934 V       0.358 V        8.7 min
transfer copy, ss_hot, -0.6 V  as built    -0.75   0.00 %     0.0868 V       0.252 V        8.7 min
transfer, ss_hot, -0.6 V       attempt 7   -0.742  0.39 %     0.0861 V       0.321 V        8.6 min
transfer, ss_cold, +0.6 V      attempt 7   0.75    0.00 %     0.1048 V       0.491 V        7.8 min
transfer, ss_cold, -0.6 V      attempt 7   -0.75   0.00 %     0.0995 V       0.485 V        7.5 min
convert, tt                    attempt 7   0.5     0.00 %     0.0628 V       0.647 V        8.3 min
=============================  ==========  ======  =========  =============  =============  ========

transfer_order holds in every run. At ss_hot and -0.6 V the mean moved by
one count of 256, within the spread of Section 4. At ss_hot int1_headroom
rose 12 mV at +0.6 V and fell 0.7 mV at -0.6 V. The convert run at tt reads
520.9 uW against the 521.2 uW of the last sign-off run.

int2_headroom holds at every point run with attempt 7, the least being
0.321 V at ss_hot and -0.6 V, so the row is no longer pending. The inputs of
-0.3, 0 and +0.3 V and the ff_cold corner were not rerun. The margin at
ss_hot is small. A run that takes another path through a wrongly resolved
decision can still read less there, because such a decision raised the
settled Y2P from about 1.22 V to 1.339 V in the as-built copy.

2.10 Chopped first integrator
-----------------------------

The SVMA's input-referred flicker reads 1.1e-8 to 2.0e-8 V^2 over the
corners (svma_noise, extracted svma) against the 4e-11 V^2 line, and the
core lengths that the class-AB settling needs cannot be traded for it (note
1.7). The SVMA is therefore chopped at fs/2. An input chopper sits between
the summing nodes SP and SN and the amplifier inputs AMPINP and AMPINN, and
an output chopper between the amplifier outputs AMPOUTP and AMPOUTN and the
integrator outputs OUTP and OUTN. Both are unit switches repeated as
instances, and the svma cell is unchanged. With CH low the connections are
those of the unchopped integrator (SN to AMPINP, AMPOUTP to OUTP). With CH
high both sides are crossed, so the loop keeps its sign while the SVMA's
offset and flicker reverse at every period. The switches are listed in the
next table.

=================  ====================  =====  ==========================================
Switch             Nets                  Units  Reason
=================  ====================  =====  ==========================================
xcis, xcic         SP, SN to AMPINP,     3      gate current only, 350 Ohm at 1.1 V and
                   AMPINN                       ss_cold against about 0.5 pF of gates
xcos, xcoc         AMPOUTP, AMPOUTN to   2      1.2 kOhm at 0.9 V and ss_cold, wider
                   OUTP, OUTN                   switches settled worse (note 2.10.2)
=================  ====================  =====  ==========================================

The input chopper is not in the charge path of Cs1 and Cg, so the 250 Ohm
budget of the summing-node switches is untouched. The output chopper carries
the output current and the hold, which pulls OUTP and OUTN to VCM through it
in phase 1.

The chop clock is a divide-by-two in phase_gen. A static master-slave
flip-flop with transmission-gate latches toggles on the fall of EN, seen
through an inverter of L = 0.5, and both latches are cleared by RST, so the
first period after reset is unchopped. CH and CHB drive the input chopper.
CHO and CHOB drive the output chopper from two more inverter stages, so the
output swap follows the input swap.

2.10.1 Chop timing
~~~~~~~~~~~~~~~~~~

The chop edges fall after the SVMA is off and before the output hold starts.
Inside that gap SP and SN still sit together at VCMI. Once the hold forces
the outputs to VCM, the floating summing nodes move apart by y1 (0.42 V in
the modulator at tt), and a swap then carries the charge of the input gates
and of the switch diffusion from one summing node to the other. A copy of
the int1_settle deck at ff_cold (output chopper of eight units) with the chop
edges moved 3 ns into the hold lost 6.1 % of y1 at each swap (0.6374 V
against 0.6657 V after the second step). That leak is far larger than the
1.8 % per cycle that costs 3.5 dB of SQNR (CHORD architecture, Section 3).
The output swap moves no charge that matters, because the summing-node
islands float while it is made and the hold then sets both outputs to VCM.
It must not overlap the input swap, which the later CHO edges ensure.

The phase generator places the edges as the next table shows (phase_gen,
schematic, 50 % crossings, final sizing).

=========  ===============  ==================  ===============  =======================
Corner     EN fall to CH    CH to hold start    CH to CHO        CHO before P1 falls
=========  ===============  ==================  ===============  =======================
tt         0.89 ns          2.94 ns             0.24 ns          75.0 ns
ss_hot     1.35 ns          5.36 ns             0.39 ns          72.8 ns
ss_cold    1.41 ns          4.45 ns             0.36 ns          73.4 ns
ff_cold    0.61 ns          1.57 ns             0.16 ns          76.2 ns
=========  ===============  ==================  ===============  =======================

Every phase_gen row holds at the four corners with the chop clock and its
loads (300 fF on CH and CHB, 200 fF on CHO and CHOB). The tightest,
hold_window at ss_cold, reads 63.313 ns against 63.320 ns before the change.
In a 16-cycle copy of the transfer deck at tt and +0.6 V (final sizing,
waveforms of CH, CHO, EN, HOLD, SP and SN) every chop edge fell 0.71 to 0.73
ns after EN, with EN below 5 mV, and 2.72 to 2.75 ns before HOLD, and CHO
followed CH by 0.14 to 0.19 ns. SP - SN at the edge was -0.1 to 14 mV while
y1 reached 416 mV, and 5 ns into the hold it had reached 358 mV. The bench
clocks of benches/phases.inc toggle CH 1 ns after EN falls and CHO 0.5 ns
later.

2.10.2 Attempts
~~~~~~~~~~~~~~~

The next table lists the sizings that were run. int1_settle is given on the
schematic integrator around the extracted svma at tt, ss_hot, ss_cold and
ff_cold, and on the extracted integrator1 at tt (`signoff sim
signoff/integrator1.toml int1_settle`). The lines marked as copies are ss_hot
runs of a copy of the schematic deck, and attempts 3 and 5 were run at
ss_hot and on the extracted cell only.

=======  ===============================  ===================================  ==========  =================================
Attempt  Output chopper                   int1_settle, schematic (tt, ss_hot,  Extracted   Result
                                          ss_cold, ff_cold)                    tt
=======  ===============================  ===================================  ==========  =================================
0        none (unchopped)                 0.172, 0.934, 0.444, 0.057 %         0.667 %     reference
1        8 units                          0.044, 1.325, 0.397, 0.038 %         1.243 %     worse at ss_hot
1a       copy: 16 units                   1.777 % ss_hot                                   worse
1b       copy: 8 units, input 6 units     1.344 % ss_hot                                   no gain from the input side
1c       copy: 8 units held in one state  1.156 % ss_hot                                   the toggling adds 0.17 %
2        4 units                          0.071, 0.971, 0.397, 0.030 %         0.885 %     better, still worse at ss_hot
3        3 units                          0.825 % ss_hot                       0.807 %     between 2 and 4 units
4        2 units                          0.123, 0.579, 0.403, 0.034 %         0.718 %     kept
5        1 unit                           0.970 % ss_hot                       0.555 %     worse at ss_hot
=======  ===============================  ===================================  ==========  =================================

Held in either state, attempt 1 read 0.046 % at tt on the schematic, so the
gain at tt comes from the switches and not from the chopping. The diffusion
of the output switches on AMPOUTP and AMPOUTN costs more than their
resistance saves, and the extracted cell adds about 50 fF of wiring between
and around those nodes. The toggling leaves a small part of the SVMA's own
residue with the chop sign, which int1_settle counts in full although the
loop sees it at fs/2. The figures move by tenths of a percent between
neighbouring sizes, because the large-signal recovery of note 1.10 sets them.

On the extracted integrator1 the final sizing compares with the unchopped
cell of the same SVMA as the next table shows (int1_settle of
integrator1.toml, both cells drawn and extracted in the same session).

=========  ==============  ==============
Corner     Unchopped       Chopped
=========  ==============  ==============
tt         0.667 %         0.718 %
ss_hot     3.426 %         3.818 %
ss_cold    0.667 %         0.492 %
ff_cold    0.067 %         0.047 %
=========  ==============  ==============

The chopper costs 0.05 % at tt and 0.39 % at ss_hot and gains at both cold
corners. The drawn cell misses the row by far at ss_hot either way.

2.10.3 Results
~~~~~~~~~~~~~~

svma_noise also prints chopped_flicker_v2, the flicker that chopping at fs/2
folds into the band. Flicker still exceeds the thermal floor near fs/2, so
the floor cannot be read there. The excess over the 5 MHz floor is fitted as
a power law between 1 kHz and 10 kHz, where the floor is under 1 % of it, and
integrated from fs/2 - 25 kHz to fs/2 + 25 kHz. A .noise run of the same deck
that summed the flicker generators of the svma alone (per-device output of
ngspice) agreed within 3 to 6 %. The figures are listed in the next table
(svma_noise, extracted svma). The existing figures are unchanged.

=========  ===============  ==============  ===================  ===============  ==================
Corner     flicker_v2       Slope           chopped_flicker_v2   Generator sum    Density at fs/2
=========  ===============  ==============  ===================  ===============  ==================
tt         1.66e-8 V^2      0.846           1.39e-10 V^2         1.43e-10 V^2     65.2 nV/rtHz
ss_hot     1.98e-8 V^2      0.846           1.65e-10 V^2         1.70e-10 V^2     75.1 nV/rtHz
ss_cold    1.14e-8 V^2      0.846           9.43e-11 V^2         9.65e-11 V^2     51.7 nV/rtHz
ff_cold    1.23e-8 V^2      0.845           1.03e-10 V^2         1.09e-10 V^2     53.3 nV/rtHz
=========  ===============  ==============  ===================  ===============  ==================

Chopping takes the in-band flicker down by a factor of 120 at tt, but it
still reads 2.4 to 4.1 times the 4e-11 V^2 line, because the flicker corner
of the SVMA lies near 1 MHz (53.5 nV/rtHz of flicker against about 37
nV/rtHz of the rest at fs/2, tt). With the other two noise lines of the
plan, 1.65e-10 V^2 at ss_hot gives a total of 2.1e-10 V^2 and 85.8 dB of
SNR for the -6 dBFS tone, or about 83.9 dB of SNDR with the plan's 88.4 dB
SQNR, just under the 84 dB limit.
The flicker near 3fs/2 and above also folds into the band once the SVMA
output is sampled, and it is not counted in this figure. Note also that
about 60 % of the density behind thermal_nv, read at 5 MHz, is flicker.

The other figures with the chopper in place are given in the next table
(schematic integrator around the extracted svma, final sizing).

=================================  ==================  ==================
Run                                Before              After
=================================  ==================  ==================
resonator g, tt                    6.197e-4            6.199e-4
resonator g, ss_hot                6.734e-4            6.731e-4
transfer +0.6 V tt, mean           0.742               0.742
transfer +0.6 V tt, error          0.391 % FS          0.391 % FS
transfer +0.6 V tt, int1 headroom  0.043 V             0.059 V
transfer +0.6 V tt, int2 headroom  0.538 V             0.537 V
transfer +0.6 V tt, power          455.3 uW            461.4 uW
=================================  ==================  ==================

integrator1 stays clean in DRC and LVS (`make layout`, `signoff run
signoff/integrator1.toml --only drc,lvs`). The chopper is placed as two more
switch rows next to the amplifier, the output chopper in a row of 8 units
and the input chopper in a row of 12.

3. Simulator traps
==================

ngspice treats sgn and ln as function names, so parameters must not use
them. In a control block, `let x = (a > b ? a : b)` writes a file named b
instead of comparing. A .meas in a control block cannot take a voltage
difference, and vectors made with let vanish when the next analysis opens a
new plot, so values are carried in set variables.

4. CPU time of the modulator runs
=================================


A 24-cycle copy of the convert deck at tt, run with ngspice's `rusage all`,
spent 30.2 s of its 43.9 s transient in device evaluation (matrix load),
7.4 s in factoring and 3.2 s in solving, with 4.2 Newton iterations for each
of its 10,174 accepted timepoints. The 0.5 ns step limit alone sets 8,400 of
those points. The operating point took 1.3 s, the two reset cycles are 2 of
259, and the decks save 13 vectors, so neither the first cycles nor the saved
data are worth changing. The options tried on that copy are given in the
next table (schematic, the fc_ota of Section 2.5, mean and headroom from the
same 24 cycles).

=============================  =========  ======  ==============  ==============
Options                        Transient  Mean    int1_headroom   int2_headroom
=============================  =========  ======  ==============  ==============
none                           43.9 s     0.5     0.0375 V        0.673 V
klu                            34.6 s     0.5     0.0404 V        0.704 V
klu, abstol = 1e-10            33.9 s     0.5     0.0378 V        0.674 V
klu, abstol 1e-10, vntol 1e-5  34.9 s     0.417   0.0336 V        0.628 V
klu, trtol = 10                29.2 s     0.5     0.0292 V        0.631 V
klu, bypass = 1                26.7 s     0.5     0.0385 V        0.673 V
=============================  =========  ======  ==============  ==============

Device bypass skips the evaluation of a device whose terminal voltages have
not moved beyond the tolerances, and it cut the load time from 30.2 s to
18.2 s. A looser vntol moved the mean and a larger trtol moved both
headroom figures, so only KLU and bypass were kept (modulator.inc). The
whole 256-cycle runs on the same circuit, before and after, are compared in
the next table (schematic, user time of `signoff sim` on one core).

=========================  ===========  ========  =====  =============  =============
Run                        Options      CPU time  Mean   int1_headroom  int2_headroom
=========================  ===========  ========  =====  =============  =============
convert, tt                none         7.63 min  0.5    0.0345 V       0.632 V
convert, tt                KLU, bypass  4.35 min  0.5    0.0345 V       0.635 V
transfer, ss_cold, +0.6 V  none         7.38 min  0.742  0.0445 V       0.436 V
transfer, ss_cold, +0.6 V  KLU          5.40 min  0.75   0.0469 V       0.462 V
transfer, ss_cold, +0.6 V  bypass       5.85 min  0.75   0.0482 V       0.457 V
transfer, ss_cold, +0.6 V  KLU, bypass  4.20 min  0.75   0.0460 V       0.418 V
=========================  ===========  ========  =====  =============  =============

A 256-cycle run therefore still takes about 0.3 min more than its 4-minute
budget. At ss_cold the mean moved by one count of 256 (0.39 % FS, towards its
ideal of 0.75) with KLU alone, with bypass alone and with both, and
int2_headroom spread over 0.418 to 0.462 V. The loop takes a different but
equally valid path with any change of solver or tolerance, so a difference
of one count and a few tens of millivolts is the resolution of these figures.

Those runs were made on the schematic svma, before the chopper of Section
2.10. The present modulator holds 538 transistors (96 in the extracted
svma, 198 in the phase generator) and 2,897 circuit equations, and a
256-cycle run takes 6 to 9 CPU-minutes at a 0.5 ns step limit.

4.1 Step limit
--------------

The step limit was tried at 0.75 and 1 ns on convert at tt and on the
transfer point of each corner that set a headroom row in the last sign-off
run (doc/results.rst). A point was taken as that point where its 0.5 ns run
gave the sign-off figure again to four digits: +0.6 V at ss_hot for both
rows, -0.6 V at ss_cold and at ff_cold for both rows, and +0.6 V at tt for
int2_headroom (0.5189 V). +0.6 V at ss_cold, the point of the solver trials
above, was run as well. The 0.06 V of int1_headroom at tt comes from a
point that was not searched for. The trials are given in the next table
(`signoff sim signoff/chord.toml transfer --corner C --at vin=V` or
`convert --corner tt` on copies of the project that differ only in the
step limit, extracted svma). CPU is the user plus system time of the
command.

=====  ========================  ========  =============  =============  ========
Step   Run                       Mean      int1_headroom  int2_headroom  CPU
=====  ========================  ========  =============  =============  ========
0.5    convert, tt, +0.4 V       0.5       0.0656 V       0.6176 V       9.00 min
0.75   convert, tt, +0.4 V       0.5       0.0667 V       0.6188 V       7.15 min
1      convert, tt, +0.4 V       0.5       0.0673 V       0.6233 V       5.39 min
0.5    transfer, tt, +0.6 V      0.75      0.0626 V       0.5189 V       7.67 min
0.75   transfer, tt, +0.6 V      0.75      0.0628 V       0.5369 V       8.05 min
1      transfer, tt, +0.6 V      0.75      0.0624 V       0.5828 V       7.35 min
0.5    transfer, ss_hot, +0.6 V  0.75      0.0813 V       0.1889 V       6.36 min
0.75   transfer, ss_hot, +0.6 V  0.75      0.0840 V       0.2192 V       5.70 min
1      transfer, ss_hot, +0.6 V  0.7422    0.0877 V       0.2862 V       5.05 min
0.5    transfer, ss_cold, +0.6   0.75      0.1052 V       0.4374 V       7.11 min
0.75   transfer, ss_cold, +0.6   0.75      0.1064 V       0.4313 V       6.15 min
1      transfer, ss_cold, +0.6   0.7422    0.0944 V       0.3730 V       5.39 min
0.5    transfer, ss_cold, -0.6   -0.7422   0.1015 V       0.4319 V       8.99 min
0.75   transfer, ss_cold, -0.6   -0.75     0.1021 V       0.4343 V       7.84 min
1      transfer, ss_cold, -0.6   -0.75     0.0993 V       0.4097 V       6.71 min
0.5    transfer, ff_cold, -0.6   -0.7422   0.0352 V       0.6387 V       9.22 min
0.75   transfer, ff_cold, -0.6   -0.75     0.0346 V       0.6377 V       8.13 min
1      transfer, ff_cold, -0.6   -0.75     0.0325 V       0.6314 V       7.45 min
=====  ========================  ========  =============  =============  ========

A longer limit is kept only where every mean stays within one count (0.39 %
FS) of the 0.5 ns run and each headroom figure within the spread of a change
of solver above (0.044 V for int2_headroom, 3.7 mV for int1_headroom). At
0.75 ns every mean is the same or one count away, int1_headroom moves by 2.7
mV at most and int2_headroom by 30 mV at most (ss_hot), so 0.75 ns is kept
in modulator.inc. At 1 ns int2_headroom moves by +64 mV at tt, +97 mV at
ss_hot and -64 mV at ss_cold (+0.6 V), and int1_headroom by +6.4 mV at
ss_hot and -10.8 mV at ss_cold, so 1 ns fails. At tt, +0.6 V, int1_headroom
is set in the first integration after reset (0.41 us) and hardly moves.

The CPU times move by up to 30 % with the load of the machine, which other
simulations shared. The convert deck took 9.00 CPU-minutes in the trial at
0.5 ns and 6.87 inside the agreement bench, and two 24-cycle runs that did
exactly the same work took 35.6 and 51.3 s. The solver's own counts do not
move with the load. They are given in the next table for 24-cycle copies
of the transfer deck with ngspice's `rusage all` (26 clock periods with the
reset, mean and headroom over the 24 cycles, other options as in
modulator.inc).

=========================  =======  ========  ========  ==========  ======  ===========  ===========
Options                    Corner   Accepted  Rejected  Iterations  Mean    int1         int2
                                                                            headroom     headroom
=========================  =======  ========  ========  ==========  ======  ===========  ===========
0.5 ns                     tt       10,287    960       43,507      0.75    0.0626 V     0.624 V
0.75 ns                    tt       7,804     1,056     37,141      0.75    0.0635 V     0.624 V
1 ns                       tt       6,623     1,119     34,102      0.75    0.0647 V     0.617 V
0.75 ns, gear              tt       10,935    2,543     54,955      0.75    0.0616 V     0.662 V
0.75 ns, reltol = 2e-3     tt       6,711     353       29,679      0.667   0.0529 V     0.223 V
0.5 ns                     ss_hot   9,857     837       41,030      0.75    0.1113 V     0.483 V
0.75 ns                    ss_hot   7,340     922       35,114      0.667   0.0840 V     0.377 V
1 ns                       ss_hot   6,157     976       31,896      0.667   0.0877 V     0.370 V
0.75 ns, gear              ss_hot   10,419    2,548     53,897      0.667   0.1063 V     0.475 V
0.75 ns, reltol = 2e-3     ss_hot   6,366     228       26,587      0.75    0.1155 V     0.497 V
=========================  =======  ========  ========  ==========  ======  ===========  ===========

0.75 ns takes 15 % fewer Newton iterations than 0.5 ns at both corners, and
1 ns 22 %. The limit alone would set 5,417 points at 0.75 ns, and each
point takes 4.2 to 4.8 iterations. Gear integration takes 48 to 53 % more
iterations than the trapezoidal rule. reltol = 2e-3 saves 20 to 24 % but moves
int2_headroom at tt from 0.624 to 0.223 V, so it was not run further.
newtrunc and itl4 = 20 gave exactly the counts and figures of 0.75 ns alone.
The 24-cycle figures include the start after reset and move between any two
options about as much as a change of solver moves the 256-cycle ones
(int2_headroom 0.37 to 0.50 V at ss_hot), so the table is read for its
counts, and the step limit was judged on the 256-cycle runs.

4.2 CI budget
-------------

`.ci/run` runs `make test`, which runs `make check` and `make layout`,
rebuilds the netlists and runs `signoff run` on chord.toml, integrator1.toml
and svma.toml, with at most four runs side by side (SIGNOFF_JOBS, no more
than the machine's cores). The next table gives the CPU time (user plus
system) of each part in the clean-clone run of commit becb450 on two cores
(`taskset -c 0,1 bash .ci/run`, empty HOME, two runs side by side), read
from /proc for every process of the run as it ended. The parts that no
process of that reading names (make check, the layout, extraction, LVS, the
flow and signoff itself) are the remainder.

=====================================  =====  ==============  ==========
Part                                   Runs   CPU-min a run   CPU-min
=====================================  =====  ==============  ==========
transfer, 256 cycles                   20     4.8 to 9.0      131.0
agreement, convert deck                4      4.7 to 7.6      22.6
agreement, resonator and int2_coeff    8      0.3, 0.8        4.3
convert, 256 cycles                    1      5.6             5.6
model, short runs and model            4      2.5             10.0
faults, the model bench again          4      3.1             12.4
resonator (chord, integrator1)         8      0.9, 1.3        9.2
int1_settle (chord, integrator1)       8      0.6, 0.9        6.2
comparator_offset, svma_offset         60     0.07, 0.005     2.3
other benches and faults, vvp, Python                         3.9
remainder                                                     6.8
Total                                                         214.3
=====================================  =====  ==============  ==========

The run took 114.4 minutes of wall time on the two cores, inside CI's 120
minutes but without margin, and the same commit took 201.9 CPU-minutes and
63.3 minutes on 8 cores with four runs side by side. Both are over the 150
CPU-minutes of the budget (CHORD architecture, Section 4, "CPU time"), so
the budget stays on the pending list. The 25 modulator runs hold 159
CPU-minutes, three quarters of the total, and every other part together
could not bring the run under 150. Eight runs side by side on eight cores
had taken 196 CPU-minutes at trtol = 4 (the clean-clone run of 9d853e9,
31 minutes). Four side by side take about 22 % less CPU for each run
(24-cycle copies of a transfer deck, 29.1 against 35.4 s), and the
settings of Section 4.3 took that back.

Three attempts are recorded. The model bench was split so that the
resonator fault reruns only short runs (Section 4.1, 2.8 to 3.1 CPU-minutes
a corner in place of 9 to 12). The step limit and the solver tolerances
were tried on the 256-cycle runs (Sections 4.1 and 4.3); the settings that
cost less left decisions against y2 that moved the headroom figures, and
an 8 ns limit cut a run by 22 to 25 % but took int2_headroom to 0.068 V at
one point. The runs side by side were held to four. About 70 % of a
modulator run is device evaluation (Section 4.1) of 542 transistors, at
about 250 time points a period (an 8-cycle copy at ss_cold) and 4.2 to 4.8
Newton iterations each. The
unit switches of the two integrators hold 176 of them and the phase
generator 198, and the extracted svma 96 against the 41 of its schematic.
The next saving is therefore in the number of device instances that the
redrawn first integrator puts into the modulator runs, which needs its
layout and LVS again.

The fourth attempt took that saving. The first integrator's SPICE level now
writes each wide switch as the unit's two devices with m set to its units
(Section 2.1), so its 70 tgate instances became 22 device pairs and 8
tgates, and the doubled integrator of Section 7.9 (its switch rows twice as
wide) adds no device at all. The phase generator was measured alone: a
24-cycle copy with its outputs loaded by capacitors takes as many time
points (258 a period) as the whole modulator, so its edges set the step,
and without its seven delay capacitors it took only 11 % fewer points, so
its devices were left as they are. Two 24-cycle copies at tt showed what
else does not pay: the schematic svma in place of the extracted one saved
3 %, and a 4 ns step limit took 26 % more time through more iterations a
point. The 256-cycle transfer run at tt and +0.3 V took 6.0 CPU-minutes on
the previous design (extracted svma) and 4.1 CPU-minutes with the m
switches and the doubled integrator (schematic svma), each run alone.

The clean-clone run of commit e45ab88 (the circuits of the redesigned first
integrator, Sections 7.9 to 7.11) took 216.8 CPU-minutes (user plus
system) and 64.8 minutes of wall time on cores 2 to 7 with four runs side
by side, while a two-core run of the same commit ran on cores 0 and 1. The
time of each part of the chord configuration is given in the next table,
read from the start and end times of each run folder (single-threaded
runs with a free core each, so the wall time of a run is close to its CPU
time).

=====================================  =====  ==============  ==========
Part                                   Runs   Minutes a run   Minutes
=====================================  =====  ==============  ==========
transfer, 256 cycles                   20     5.3 to 7.6      128.9
agreement, with its convert deck       4      6.6 to 9.0      30.6
model, short runs and model            4      2.6 to 2.7      10.7
convert, 256 cycles                    1      6.9             6.9
flow (decimator)                       1      2.7             2.7
resonator                              4      0.6             2.5
int1_settle                            4      0.5 to 0.6      2.2
comparator_offset                      30     0.07            2.0
=====================================  =====  ==============  ==========

The modulator runs took no less than those of the previous design (131
CPU-minutes for transfer in the two-core run of Section 4.2's first
table), although a 256-cycle run alone fell from 6.0 to 4.1 CPU-minutes
with the wide switches. Besides the switches, the phase generator's wider
drivers and its EN gate, the 16 output hold units a side, the extracted
svma's 102 devices and a second CI run on the same machine changed between
the two measurements, and their shares were not measured apart. The budget
stays on the pending list with four attempts.

`signoff run signoff/chord.toml --only faults` was run once before the
split. Each of the three faults failed its row: model_resonator read
-5.71e-4 to -6.82e-4 at the four corners, svma_cm_stability -180 deg and
decimator_icarus 14 failures. In the whole run the faults check takes the
clean figures from its own spec check and reruns only the faulted rows
(819 s on two cores, 798 s on eight).

4.3 Comparator decisions and the truncation tolerance
-----------------------------------------------------

The modulator runs of Section 4.1 did not resolve every decision. A
256-cycle run of the transfer deck at ss_hot and -0.6 V (the limited reset
of Section 2.9, extracted svma, written by `signoff sim` and run again by
ngspice with the comparator clock saved) gave 17 decisions of 2 mV or more
against the sign of y2, read 0.5 ns before the comparator clock rose, the
largest at 74 mV. The comparator bench resolves 1 mV at every corner with
tight tolerances, so these were the solver's. At the default trtol of 7 the
truncation-error control let the step run to 0.3 ns across the latch's
regeneration, and each wrong decision kicked y2 towards a rail, which set the
int2_headroom figure (0.236 to 0.333 V at this point, depending on the
settings). The 0.5 ns limit did not prevent it, because the steps that
crossed the regeneration were already shorter than the limit.

The next table gives the trials on that deck and on the worst point of the
other corners (256 cycles each, ngspice run directly on the deck that
signoff wrote, four to six runs side by side). Wrong decisions are counted
from 2 mV, because inputs under about twice reltol of the 0.9 V common mode
are not resolved by any of these settings. CPU is user time.

=========  ======  =====  ===================  ======  =========  ======  ======  ==========  ========
Corner     vin     trtol  Step limit, other    Wrong   Largest    Mean    int1    int2        CPU
=========  ======  =====  ===================  ======  =========  ======  ======  ==========  ========
ss_hot     -0.6    7      0.5 ns               17      69.7 mV    -0.75   0.085   0.319 V     5.16 min
ss_hot     -0.6    7      0.75 ns              17      74.0 mV    -0.742  0.085   0.266 V     4.44 min
ss_hot     -0.6    7      0.75 ns, no bypass   8       75.1 mV    -0.75   0.086   0.333 V     5.49 min
ss_hot     -0.6    7      0.75 ns, xmu = 0.3   8       23.8 mV    -0.75   0.105   0.466 V     4.48 min
ss_hot     -0.6    7      0.75 ns, Gear        0                  -0.742  0.102   0.472 V     6.59 min
ss_hot     -0.6    7      1.5 ns, Gear         0                  -0.75   0.101   0.469 V     6.15 min
ss_hot     -0.6    1      0.75 ns              0                  -0.75   0.101   0.472 V     8.73 min
ss_hot     -0.6    1      1 ns                 0                  -0.75   0.111   0.538 V     9.20 min
ss_hot     -0.6    1      2 ns                 0                  -0.75   0.110   0.494 V     8.76 min
ss_hot     -0.6    2      0.75 ns              0                  -0.75   0.101   0.474 V     7.86 min
ss_hot     -0.6    2      1.5 ns               0                  -0.742  0.102   0.471 V     7.59 min
ss_hot     -0.6    3      0.75 ns              0                  -0.75   0.102   0.472 V     6.98 min
ss_hot     -0.6    3      1.5 ns               0                  -0.742  0.103   0.467 V     6.28 min
ss_hot     -0.6    4      1.5 ns               0                  -0.75   0.105   0.467 V     5.05 min
ss_hot     -0.6    4      2 ns                 0                  -0.742  0.114   0.527 V     4.51 min
ss_hot     -0.6    5      1 ns                 0                  -0.75   0.110   0.514 V     4.78 min
ss_hot     -0.6    5      1.5 ns               0                  -0.75   0.111   0.514 V     4.15 min
ss_hot     -0.6    5      2 ns                 0                  -0.75   0.110   0.498 V     3.93 min
ss_hot     -0.6    6      1 ns                 0                  -0.75   0.104   0.489 V     3.99 min
ss_hot     +0.6    4      2 ns                 0                  0.75    0.110   0.482 V     4.66 min
ss_hot     +0.6    5      2 ns                 0                  0.75    0.109   0.515 V     4.06 min
ss_hot     +0.6    6      2 ns                 1       45.3 mV    0.75    0.106   0.470 V     3.47 min
ss_cold    +0.6    5      1 ns                 0                  0.75    0.105   0.556 V     4.82 min
ss_cold    +0.6    5      2 ns                 0                  0.75    0.107   0.567 V     4.33 min
ff_cold    -0.6    4      2 ns                 0                  -0.75   0.039   0.671 V     5.83 min
ff_cold    -0.6    5      1 ns                 0                  -0.75   0.035   0.616 V     5.96 min
ff_cold    -0.6    5      2 ns                 0                  -0.75   0.039   0.667 V     5.41 min
ff_cold    -0.6    6      2 ns                 0                  -0.75   0.039   0.676 V     5.35 min
ff_cold    +0.3    5      2 ns                 0                  0.367   0.040   0.694 V     5.73 min
tt         +0.4    5      1 ns                 0                  0.5     0.067   0.695 V     4.96 min
tt         +0.4    5      2 ns                 0                  0.5     0.068   0.693 V     4.32 min
tt         +0.4    6      2 ns                 0                  0.5     0.069   0.690 V     3.89 min
tt         +0.6    5      2 ns                 0                  0.75    0.062   0.666 V     4.46 min
=========  ======  =====  ===================  ======  =========  ======  ======  ==========  ========

Device bypass and damping of the trapezoidal rule (xmu) left wrong
decisions. Gear integration and every trtol of 5 or less resolved them all
in these runs, and those runs agree with each other within one count and
within 0.07 V of int2_headroom (0.467 to 0.538 V at ss_hot, -0.6 V), the
spread of a resolved run. trtol = 6 left one decision of 45 mV at ss_hot,
+0.6 V. With the decisions resolved the step limit no longer moves the
figures beyond that spread. Below 2 mV four decisions of the ff_cold,
+0.3 V run (at most 1.2 mV) went the other way, the resolution of these
tolerances.

The same ss_hot, +0.6 V point was then run through `signoff sim` with the
count in the deck. At trtol = 5 and 2 ns it gave one decision against a y2
of -5.3 mV (cycle 38) and failed its row, in 4.42 CPU-minutes. At
trtol = 4 and 2 ns it gave none, int2_headroom 0.476 V and int1_headroom
0.103 V, in 5.07 CPU-minutes, two runs side by side. modulator.inc then
took trtol = 4 with a 2 ns limit, one step of trtol inside the last
setting that left a decision, which costs about as much as the 0.75 ns
limit at the default trtol; the search below replaced it.

The decks now measure each decision against y2 and print wrong_decisions,
and the rows transfer_decisions and convert_decisions hold it at zero, so
a run that the solver does not resolve fails instead of moving a headroom
figure. The agreement bench prints the count of its transistor run for
the row agreement_decisions beside its mean. On a 40-cycle copy of the transfer deck at ss_hot, -0.6 V with
trtol = 7 and the 0.5 ns limit the count read 4, and the 256-cycle run of
the same settings shows four such decisions in its first 40 cycles. The
figures of Section 4.1 and the 256-cycle runs of Section 2.9 were made at
trtol = 7 and carry these wrong decisions.

With the count in the decks, the sign-off run of the clean clone at
trtol = 4 and 2 ns failed transfer_decisions at ss_cold (two decisions at
0.0 V, one at +0.3 V and two at +0.6 V, the largest against 180 mV of y2),
and the agreement bench stopped at ss_cold on one decision of its convert
run (35 mV). These are not the small inputs of the table above. In an
8-cycle copy of the ss_cold, +0.6 V deck that repeats one of them (every
node of the comparator saved), the StrongARM resolves the right way in
0.5 ns, and about 5 ns later, with the comparator clock steady at the rail,
the tail and both drains at 0 V and the phase generator's P1D-to-P2 chain
switching, the solver takes one step of 0.8 ns in which XP, XN, both
inverters and the SR latch all settle in their other state. No path of the
circuit can do that: every device of the held latch carries no current and
its nodes are driven to the rails. Before the step XP, XN, SP and SB ring
from point to point by 2 to 3 mV, the trapezoidal rule's ringing on nodes
whose time constant is far under the step. Any change of the settings
(trtol 1, reltol 1e-4, tighter abstol, no bypass, step limits of 0.2 to
1 ns, xmu 0.4) removed that one flip from the short copy, so the short copy
cannot rank the settings, and itl4 of 5 or 6 did not, so the flipped step
converges in a few iterations. xmu = 0.4 cut the ringing before the step
from 3.3 mV to 0.6 mV.

The next table gives the 256-cycle trials of this search, on the decks of
that sign-off run with only the option line changed, ngspice run directly,
eight to ten runs side by side (so CPU, user time, reads about 20 % above
a run with four beside it). Wrong counts decisions from 2 mV.

=================================  =======  ===============  =======  =======  ======  =====  ====
Setting (2 ns limit unless named)  Corner   vin              Wrong    Largest  Mean    int2   CPU
=================================  =======  ===============  =======  =======  ======  =====  ====
trtol 4, chgtol 1e-15              ss_cold  -0.3, 0.0        0, 0              ok      0.575  8.8
trtol 4, chgtol 1e-15              ss_cold  +0.3             0                 0.375   0.572  9.5
trtol 4, chgtol 1e-15              ss_cold  +0.6             2        221 mV   0.75    0.133  9.3
trtol 4, chgtol 1e-15, 1 ns        ss_cold  -0.3, 0.0        0, 0              ok      0.573  9.2
trtol 5, chgtol 1e-15              ss_cold  +0.3             2        169 mV   0.375   0.502  8.2
trtol 5, chgtol 1e-15              ss_cold  +0.6             0                 0.75    0.559  7.8
chgtol 1e-15, Gear                 ss_cold  +0.3             2        112 mV   0.375   0.546  11.5
chgtol 1e-15, Gear                 ss_cold  +0.6             0                 0.75    0.554  10.9
chgtol 1e-16                       ss_cold  -0.3             1        41 mV    -0.375  0.552  9.1
chgtol 1e-16                       ss_cold  0.0              0                 0       0.607  8.8
chgtol 1e-15                       ss_cold  -0.6, -0.3, 0.0  0, 0, 0           ok      0.509  6.1
chgtol 1e-15                       ss_cold  +0.3             1        102 mV   0.375   0.490  6.2
chgtol 1e-15                       ss_cold  +0.6             1        138 mV   0.75    0.203  5.9
chgtol 1e-15                       ss_hot   -0.6, +0.6       0, 0              ok      0.488  5.6
chgtol 1e-15                       ff_cold  -0.6             0                 -0.75   0.675  6.6
chgtol 1e-15, xmu 0.4              ss_cold  -0.6, -0.3       0, 0              ok      0.524  6.2
chgtol 1e-15, xmu 0.4              ss_cold  0.0              2        137 mV   0       0.505  6.1
chgtol 1e-15, xmu 0.4              ss_cold  +0.3, +0.6       0, 0              ok      0.524  6.3
chgtol 1e-15, xmu 0.4              ss_hot   -0.6, +0.6       0, 0              ok      0.493  5.5
chgtol 1e-15, xmu 0.4              ff_cold  -0.6             0                 -0.75   0.644  6.9
xmu 0.4                            ss_cold  0.0              8        11 mV    0       0.597  3.9
xmu 0.4                            ss_cold  +0.3, +0.6       5, 1     17 mV    ok      0.543  4.0
xmu 0.4                            ss_hot   -0.6             16       40 mV    -0.75   0.312  3.4
chgtol 3e-15, xmu 0.4              ss_cold  0.0              1        81 mV    0       0.546  5.5
chgtol 3e-15, xmu 0.4              ss_hot   -0.6             3        3.5 mV   -0.75   0.517  4.6
chgtol 3e-15, xmu 0.3              ss_cold  0.0              7        134 mV   0       0.494  5.7
chgtol 3e-15, xmu 0.3              ss_hot   -0.6             0                 -0.742  0.475  4.9
=================================  =======  ===============  =======  =======  ======  =====  ====

Where a row gives several inputs, int2 is the lowest of them and ok means
every mean within one count of its ideal. Two mechanisms show. At the
default chgtol (1e-14 C, against about 1.6e-14 C on a latch node at the
rail) the step control leaves decisions of a few mV to 40 mV unresolved,
as at trtol 7 in the table above; a tighter chgtol removes them, at a cost
in CPU. The settled-in-the-other-state flip of 40 to 221 mV stays at some
ss_cold point under every setting tried, Gear and trtol 4 included, and
one such flip can take int2_headroom to 0.13 V. The tightest settings
cost 9 to 11.5 CPU-minutes a run, about 230 CPU-minutes for the 25 runs
alone, so none of them fits the CI budget of Section 4.2 either.

modulator.inc takes chgtol = 3e-15 with xmu = 0.4 at the default trtol and
the 2 ns limit, the cheapest setting that kept both kinds rare in the
trials. The same setting with an 8 ns limit cut the CPU of a run by 22 to
25 % (4.30 against 5.65 CPU-minutes at ss_cold, 0.0 V, and 5.75 against
7.41 at ff_cold, -0.6 V), but left more decisions against y2 (4 at ss_cold,
0.0 V, 3 at ss_cold, +0.6 V, 2 and 1 at ss_hot, -0.6 and +0.6 V, none at
tt, +0.6 V, ff_cold, +/-0.6 V and in convert), and one of them took
int2_headroom at ss_cold, +0.6 V to 0.068 V, so the 2 ns limit stays. The rows transfer_decisions, convert_decisions and
agreement_decisions count what is left, and each point where the solver
still settles a decision against y2 stays on the pending list with its
count, since its headroom figures carry that decision.


5. Layout
=========

svma and integrator1 are drawn by layout/integrator1.tcl. Every transistor is
a kit device with its own guard ring, the rings of a row are joined by a
metal1 rail, and each terminal rises on metal3 to a metal2 track in the
channel above its row. Pairs are split into units placed mirrored about the
centre of their row. A net with tracks in more than one channel meets a
metal3 trunk in the column left of the rows. The tracks of a channel and the
trunks follow one order list (svma_order), which keeps the two nets of a
differential pair one slot apart and the clocks and outputs off the bias and
common-mode nets. The figures below are from `signoff run
signoff/svma.toml --only drc,lvs` and the same run of integrator1.toml, on
the drawn layout, unless a note names another run.

5.1 Finger width cut by integer division
----------------------------------------

LVS gave the mirror devices MF1 to MF4 28 um of width against 30 um. The
finger width was computed as 30 / 4, which Tcl evaluates in integers, so
each finger was drawn 7 um wide. The width is now divided as a double.

5.2 Separate wells of a PMOS row
--------------------------------

Each kit PMOS brings its own n-well, and neighbours 0.6 um apart broke the
1.27 um well spacing (nwell.2a, 50 places). A first fix joined the wells only
between the ring centre lines and left 0.265 um notches at top and bottom.
Every all-PMOS row now gets one well over the full height of its devices.

5.3 Gate contacts of the PMOS devices
-------------------------------------

The gate bar was drawn at the height of the NMOS poly contacts, but the kit
sets PMOS contacts 45 nm further from the diffusion, which left metal1
slivers (met1.2, 180 places). The lower contacts of short gates were also
below the 0.083 um2 minimum area (met1.6). The bar follows the device type
now, and the lower contacts are joined by a bar of their own.

5.4 Short gates with several fingers
------------------------------------

For gates under 0.26 um the kit alternates the poly contacts between top and
bottom when a device has more than one finger, so the upper gate bar missed
half of them. Such devices (MS1, MS2, MCNP, MCNN, MBPP, MBPN) were drawn as
single-finger units until the change of Section 5.14.

5.5 Metal3 near the MIM top plates
----------------------------------

Stubs, vias and the next channel came within 1.34 um of a top plate (capm.11)
and within 1.2 um of a bottom plate (capm.2b_a). The plates now leave the
capacitor 1.8 um out before any via, the units of the array are 1.4 um apart,
and 2 um are kept around the capacitors of a device row.

5.6 Amplifier ports crossing the switch stubs
---------------------------------------------

LVS found VCMI shorted to VCASP. The port trunks of svma came down into the
reset channel over the reset switches, whose stubs rise into the same
channel. svma now keeps its own x, so its port trunks come down to the left
of every switch.

5.7 Short port trunks and unused ports
--------------------------------------

Ports with a single track got a 0.4 um trunk, under the metal3 minimum area
(m3.6), with a label that did not sit on metal. P2D and P2DB reach no device
of integrator1 and got no label at all. Trunks are now at least 1 um long, and
an unused port gets a labelled stub of its own.

5.8 Switch pins renamed in the wrong order
------------------------------------------

The CKB pin of the unit switch was mapped with a string map, which replaced
CK first and then B, so the PMOS gates went to a net that does not exist.
The pins are now looked up whole.

5.9 Stale cells in the working folder
-------------------------------------

An early run saved svma.mag in the project root, and the next run loaded it
with references to kit cells that were no longer on disk, so the GDS was
written short. The script saves no .mag file and writes GDS only.

5.10 Device probes on the extracted amplifier
---------------------------------------------

svma_gain reads the saturation margins of named schematic devices, which the
extracted netlist does not have, so every run stopped with an ngspice error.
The probes were removed from svma_gain, which both configurations now run.
The saturation margins are a schematic check while sizing
(`signoff sim signoff/chord.toml svma_gain --schematic` with the probes added
by hand), and the rows at ss_cold cover what they guarded. The settling and
resonator decks keep their body in an include file (int1_settle.inc,
resonator.inc), so the drawn integrator runs the same deck without the
SPICE level.

5.11 Resonator strays
---------------------

Cg and its eight switches sit in a band across the middle of the array, its
plates on tracks of their own with grounded tracks between them and the
summing nodes. In the extraction of integrator1 (parasitics "c"), each y2
plate couples to the opposite side's Cs1 top plate and summing node by less
than 0.01 fF (GAP to SP 0.006 fF, GAN to SN 0.009 fF). GAP to GBP has 1.38 fF
and GAN to GBN 1.41 fF in parallel with Cg, about 15 % of its 9.5 fF. The
resonator row of the integrator1 configuration reads g = 6.84e-4 at tt,
7.31e-4 at ss_hot, 7.43e-4 at ss_cold and 6.46e-4 at ff_cold on the
extracted cell (signoff run of integrator1, redesigned SVMA), against
5.49e-4 on the schematic, inside its 4e-4 to 8e-4 window.

5.12 Drain vias lost at odd finger widths
-----------------------------------------

At the redesigned sizes LVS counted 21 pfet_01v8_lvt in svma against 15 in
the schematic, and the nets of the PMOS mirror row (XPP, XPN, SPP) did not
match. MPBP and MPBN have fingers of 8.27 um, so their drain bars, a quarter
of the width above the device centre, fell between grid points. Each edge of
a via1 box was rounded on its own, Magic wrote no cut into the result, and
the drains of every MPBP and MPBN unit were left open. Via centres and the
heights of the gate, source and drain bars are now snapped to the 5 nm grid
before any box is drawn, so every via keeps its full size.

5.13 Gate via enclosure at odd finger widths
--------------------------------------------

The single-finger units of MNBP and MNBN are 7.875 um wide, which put their
gate vias between grid points too. The metal2 and via1 boxes were rounded
apart, and the metal2 beyond the cut fell short of 0.085 um on one side (m2.5
in KLayout, 4 places, and met2.5-met2.4 in Magic, 16 places, near y =
42.8 um). The snapping of Section 5.12 removes these errors as well.

5.14 Cascodes and short gates in shared diffusion
-------------------------------------------------

The first drawn SVMA was 27,258 um2 with 1,557 fF of wiring capacitance (sum
of the C elements of `signoff extract signoff/svma.toml svma`). The NMOS
cascodes were drawn as 48 single-finger units (Section 5.4) at the two ends of
a 150 um row, so OUTP, OUTN, DNP and DNN ran across the cell, and each unit
carried a full drain and source of its own. Devices with gates under 0.26 um
are now drawn with all their fingers in one unit. The kit puts the poly
contacts of such a device alternately at top and bottom, so the lower
contact bar is tied to the gate by a metal3 spine over the device centre,
0.5 um clear of the source and drain stubs. MCNP and MCNN sit side by side
(ABBA, 12 fingers a unit), and the PMOS cascode row moved next to the NMOS
cascode row.

The cell became 14,422 um2 with 1,279 fF of wiring. OUTP fell from 239 to
155 fF and DNP from 148 to 75 fF, but the mirror nodes kept theirs (XPP 66,
XPN 71, XNP 53, FP 56 fF), and so did the coupling between the two nodes of
each pair (XPP to XPN 16.7 fF, XNP to XNN 14.8 fF, FP to FN 15.8 fF), because
the tracks were ordered by name. DRC and LVS are clean on svma and
integrator1. The rows did not move, so the change was kept as the base of
the next attempts. The figures of every attempt are in Section 5.17.

5.15 Pairs apart and rows in signal order
-----------------------------------------

The tracks of a channel and the trunks now follow an order list in which
the two nets of a pair have one free slot between them, and the mirror
nodes get the trunks next to the cell. The rows follow the signal: the
CMFB capacitors, the NMOS cascodes, the NMOS mirror, the flip mirror, the
input pairs with their tails (one row), the PMOS mirror and the PMOS
cascodes. The cell is 17,924 um2 with 1,284 fF of wiring. XPP fell to 46 fF,
XNP to 29 fF and FP to 39 fF, and the pair couplings to 5.3 fF (XPP to XPN),
3.9 fF (XNP to XNN) and 4.3 fF (FP to FN). svma_loop at ff_cold then met its
row and svma_slew at ss_hot its peak ratio, but int1_settle at ff_cold read
2.02 %.

The waveform of that run (a copy of its deck that writes the output and its
common mode) shows a second large swing after the slew. At ff_cold the
schematic output settles by 436 ns in the second step, while the drawn one
rings with a period of about 16 ns, differential and common mode together,
and is still 12 mV off at the end of the window. The same deck was run with
the C elements of chosen nets removed from the extracted netlist, side -1,
short run only, and its second step was compared with the long run. Removing
all of them brought it within 0.02 %, and removing only those on CMC, CMG,
VCM, VCASN, VCASP, VBN, HOLD, HOLDB, EN and ENB within 0.01 %. Removing those
of the mirror nodes alone made it worse (6.6 %). In
the extraction, HOLDB coupled 16.0 fF into VBN, EN 14.5 fF into CMG, and
OUTN 29.9 fF into CMC against 12.1 fF from OUTP, all from tracks and trunks
that sat side by side in name order. VBN and CMG are high-impedance bias
nodes, and HOLDB and EN switch at the start of the integration phase.

5.16 Clocks and outputs off the bias nets
-----------------------------------------

The order list now puts VDD and VSS on either side of the outputs, and a
free slot between the outputs and the common-mode and bias nets and between
those and the clocks (HOLD, HOLDB, EN, ENB). HOLDB to VBN fell to 1.7 fF, EN
to CMG to 1.8 fF, and CMC takes 12.1 fF from OUTP and 16.2 fF from OUTN. The
cell is 18,873 um2 with 1,280 fF of wiring, and DRC and LVS are clean on svma
and integrator1. int1_settle at ff_cold improved to 0.47 %, and svma_loop at
ff_cold still meets its row, but tt and ss_cold got worse and the peak ratio
at ss_hot fell back under 4.

The int1_settle waveforms show two different errors. At ff_cold the output
still rings after the slew (5 mV off at 460 ns, period about 20 ns). At
ss_cold the output is flat from 288 ns on, but both signs read low by the
same 0.8 mV in every step, an offset that the ten-times-longer run does not
have. The output common mode ends at 0.847 V in that window, and the
common-mode error turns into a differential one through the parasitics that
differ between the halves. The largest of them are at the inputs: INP takes
10.7 fF from FN against 3.0 fF from INN to FP, and INN takes 6.5 fF from TS1
against 3.6 fF from INP to TS2. They come from the order list, in which FN lies
next to INP in the input channel and in the trunks. Removing the INP to FN
and INN to FP elements from the extracted netlist lowered the offset from
0.80 to 0.36 mV at ss_cold (same short-run deck). This attempt is the one
kept. The next change is to make the neighbours of each pair alike, with a
rail or a free slot between adjacent pairs (the channel is then one slot
taller for every pair), and to draw the CMFB capacitors mirrored so that
CMC sees OUTP and OUTN alike.

5.17 Figures of the layout attempts
-----------------------------------

The next table gives area, wiring capacitance and the rows for each attempt.
Settling, peak ratio and phase margin are from `signoff sim
signoff/chord.toml BENCH --corner C` with the extracted svma and the other
blocks from the schematic, and the last settling row from `signoff sim
signoff/integrator1.toml int1_settle --corner ss_hot` on the whole
extracted integrator1. The first column is the layout before Section 5.14,
with the figures of the sign-off run, and the schematic column is from
Section 1.1.

===============================  =========  =========  =========  =========  =========  =========
Figure                           Before     5.14       5.15       5.16       Schematic  Limit
===============================  =========  =========  =========  =========  =========  =========
svma area (um2)                  27,258     14,422     17,924     18,873
Wiring capacitance (fF)          1,557      1,279      1,284      1,280
int1_settle ff_cold (%)          0.974      1.000      2.021      0.471      0.030      0.05
int1_settle ss_cold (%)          0.216      0.221      0.405      0.449      0.046      0.05
int1_settle tt (%)               0.142      0.142      0.123      0.198      0.029      0.05
svma_slew ss_hot peak ratio      3.63       3.67       4.65       3.85       4.28       4
svma_loop ff_cold diff PM (deg)  44.8       44.0       46.6       46.7       52.0       45
integrator1 ss_hot (%)           0.528      0.500      0.436      0.601                 0.05
===============================  =========  =========  =========  =========  =========  =========

The settling figures do not follow the wiring capacitance. Small changes of
the parasitics move the phase of the ringing at the end of the window and
the short-run offset, so the rows stay several times over their limit in
every attempt, while the schematic meets them with little margin
(overshoot_pct near 300 % on both).

5.18 Fewer, wider fingers for simulation time
---------------------------------------------

Magic extracts every finger as a device of its own, so the drawn svma of
Section 5.16 came out as 190 transistors against 38 in the schematic. In a
24-cycle copy of the transfer deck at ss_hot and +0.6 V, the extracted svma
took 40 s of CPU against 26 s for the schematic, and the same extraction with
its parallel fingers merged by hand took 27 s with every parasitic capacitor
kept. The device count, not the wiring, doubled the time of each 256-cycle
run. The output cascodes MCNP, MCNN, MCPP and MCPN are now drawn with 8
fingers instead of 24, MPBP and MPBN with 4 instead of 8, MPOP and MPON with
2 instead of 6, MF1 to MF4 and MQPP, MQPN with 2, and the schematic carries
the same finger counts. The extraction holds 98 transistors and the 24-cycle
run takes 30 s. DRC and LVS of svma are clean at 23,950 um2.

With the sizes of Section 1.10 (s2), the rows on this drawing read as
follows (`signoff sim signoff/chord.toml svma_loop svma_slew svma_gain
int1_settle`, extracted svma, every corner).

=========================  ========  ========  ========  ========  ==========
Row                        tt        ss_hot    ss_cold   ff_cold   Limit
=========================  ========  ========  ========  ========  ==========
int1_settling (%)          0.172     0.934     0.444     0.057     <= 0.05
svma_peak_current          5.23      4.80      6.30      5.77      >= 4
svma_diff_stability (deg)  67.8      74.5      72.4      57.3      >= 45
svma_cm_stability (deg)    58.4      67.2      68.2      53.7      >= 45
svma_gain (dB)             59.6      57.3      61.9      61.1      >= 55
=========================  ========  ========  ========  ========  ==========

The peak ratio, both margins and the gain hold with margin. The settling row
moved again with the drawing (0.200, 0.641, 0.220 and 0.032 % on the layout
of Section 5.16 at the same sizes), as Section 5.17 found for every layout
change, because the SVMA overshoots by 230 to 280 % and the error at the end
of the window is what is left of that ringing.

5.19 Tails at 45 uA
-------------------

The whole extracted integrator1 read 0.667, 3.43, 0.667 and 0.067 % at tt,
ss_hot, ss_cold and ff_cold on the drawing of Section 5.18 (`signoff sim
signoff/integrator1.toml int1_settle`), with a slow tail after the
overshoot at ss_hot. Following the tail-current trial of Section 1.10, MT1
and MT2 were widened from 14/1 to 18/1 (4.5 bias units, 45 uA each) in the
schematic and the size table. The rows on the extracted svma then read as
below (`signoff sim signoff/chord.toml int1_settle svma_slew svma_loop`,
every corner).

=========================  ========  ========  ========  ========  ==========
Row                        tt        ss_hot    ss_cold   ff_cold   Limit
=========================  ========  ========  ========  ========  ==========
int1_settling (%)          0.229     0.597     0.386     0.019     <= 0.05
svma_peak_current          4.85      4.62      5.73      5.26      >= 4
svma_diff_stability (deg)  70.2      76.5      76.2      59.9      >= 45
svma_cm_stability (deg)    62.6      78.9      70.8      53.2      >= 45
SVMA power (uW)            293       250       235       329
=========================  ========  ========  ========  ========  ==========

The worst settling error fell from 0.934 to 0.597 %, and the other rows keep
their margins. In the worst case at ss_hot (steps to -0.2 V) the short run
ends 1.2 mV from the long one, after an overshoot of 232 %. The row stays
pending.

5.20 Redraw at the quieter sizes
--------------------------------

svma and integrator1 are drawn at the sizes of Section 7.9.1. Every drawn
finger is extracted as a device of its own (Section 5.18), so each device
has the fewest fingers that still give both sides of a pair two units about
one centre. The fingers are taller than before, up to 37.5 um, and a first
drawing in the seven rows of Section 5.15 was 84 um wide and 270 um tall. The
svma is therefore drawn in three rows, each of one device type, with two or
three groups side by side. Every pair is mirrored about the centre of its
own group. The schematic keeps the nf of Section 7.9.1, and LVS merges the
parallel fingers.

5.20.1 Fingers and rows
~~~~~~~~~~~~~~~~~~~~~~~

The drawn fingers are given in the next table. A unit is one placement in a
row, and a device with two units has one on each side of its group centre.

================  ============  =======  =====  ==================
Device            W/L (um)      Fingers  Units  Finger width (um)
================  ============  =======  =====  ==================
MI1 to MI4        96/0.5        4        2      24
MS1, MS2          20/0.15       1        1      20
MT1, MT2          12/1          1        1      12
MF1 to MF4        30/2          2        2      15
MNAP, MNAN        16/0.5        2        2      8
MNBP, MNBN        63/0.5        2        2      31.5
MNCP, MNCN        2/1           1        1      2
MNOP, MNON        22/0.5        2        2      11
MCNP, MCNN        300/0.25      8        2      37.5
MQNP, MQNN        10/0.15       1        1      10
MQN3              4/0.15        1        1      4
MPAP, MPAN        33.6/0.35     2        2      16.8
MPBP, MPBN        132.3/0.35    4        2      33.075
MPCP, MPCN        3/0.5         1        1      3
MPOP, MPON        37/0.35       2        2      18.5
MCPP, MCPN        288/0.5       8        2      36
MQPP, MQPN        40/0.35       2        1      20
MQP3              4/0.35        1        1      4
================  ============  =======  =====  ==================

The rows are, from the bottom, the CMFB capacitors with the output hold
switches and the NMOS cascodes, then the NMOS mirror beside the input pairs
and their tails, then the flip mirror beside the PMOS mirror and the PMOS
cascodes with their hold switches. MNBP and MNBN were first drawn with four
fingers of 15.75 um. Two fingers of 31.5 um save two devices and add 7.5 um
to the height of their row, and were kept.

In integrator1 the seven switch rows hold 12, 24, 12, 20, 16, 16 and 24
units (sampling, DAC, Cs1 top plate to VCMI, summing node, Ci1 reset,
output chopper and input chopper), which keeps each row within the width of
the array. The lower half of the active array has four rows of 20 units.
The first two alternate CiP and CiN, and the other two interleave all four
groups in runs of four, which gives 10 CsP, 10 CsN, 30 CiP and 30 CiN
units. The upper half is the lower half turned through 180 degrees, so every
group has its centroid at the centre of the array. A ring of 60 grounded
dummies surrounds the 160 active units, and Cg sits in the resonator band in
the order xcgp0, xcgn0, xcgn1, xcgp1.

5.20.2 Cells
~~~~~~~~~~~~

The cells are given in the next table. The area is the figure of `signoff
run signoff/svma.toml --only drc,lvs` and of the same run of
integrator1.toml, and the wiring is the sum of the C elements in the
extracted netlists of the runs of Section 5.20.3.

===========  =================  ==========  ============  ====  ===========
Cell         Size (um)          Area (um2)  Transistors   MIM   Wiring (fF)
===========  =================  ==========  ============  ====  ===========
svma         154.18 x 182.29    28,105      100           2     2,328
integrator1  487.96 x 614.20    299,703     364           226   14,839
===========  =================  ==========  ============  ====  ===========

The extracted svma has 103 devices (100 transistors, 2 MIM and RTIE) against
41 in the schematic. The previous script drew 96 transistors at half the
widths. DRC has zero errors in KLayout and in Magic, and LVS matches, for
both cells. With the planted array fault applied to the script, LVS of
integrator1 still fails on the miswired CsP unit.

5.20.3 Figures
~~~~~~~~~~~~~~

The figures at tt are given in the next table. svma_gain is from `signoff
sim signoff/svma.toml svma_gain --corner tt`, the column of the extracted
svma from `signoff sim signoff/chord.toml BENCH --corner tt` (extracted
svma, the integrator and the other blocks from their schematics), and the
column of the extracted integrator1 from `signoff sim
signoff/integrator1.toml resonator int1_settle --corner tt`. The schematic
column is from Section 7.9.3.

==========================  ==========  ==============  ===================  ===========
Figure                      Schematic   Extracted svma  Extracted            Limit
                                                        integrator1
==========================  ==========  ==============  ===================  ===========
svma_gain gain_db           75.8        75.78                                55
svma_loop diff_pm_deg       59.4        52.7                                 45
svma_loop cm_pm_deg         80.1        78.9                                 45
svma_loop decay_ns          7.67        10.39
svma_slew peak_ratio        4.38        4.26                                 4
svma_slew power_uw          186.6       201.1
int1_settle error_pct       1.33        2.58            7.63                 0.05
int1_settle overshoot_pct   132         163             146
resonator g                 6.21e-4                     6.52e-4              4e-4, 8e-4
resonator a1                                            0.3314
==========================  ==========  ==============  ===================  ===========

The gain, both phase margins and the peak ratio keep their rows on the
extracted svma. The small-signal decay grows by a third. `signoff sim
signoff/chord.toml svma_loop --corner ss_hot` reads 9.67 ns on the extracted
svma, against 7.04 ns on the schematic and the 7 ns budget, with a
differential margin of 60.3 deg. The mirror nodes carry 80 to 103 fF of
wiring (XPP 97, XPN 103, XNP 80, XNN 85 fF) on top of about 0.5 pF of gate.
int1_settle misses its row on every level, for the reason given in Section
7.9.5. The whole extracted integrator1 is three times worse than the
extracted svma alone, because the array loads the outputs and the summing
nodes several times more than the wire estimates of the SPICE level (Section
5.20.6). Only tt was run on the drawn cells, apart from svma_loop at ss_hot.

5.20.4 Gate bar notch at 33.075 um fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When MNBP and MNBN went to two fingers, the top row moved up by 7.5 um, and
DRC found metal1 spacing errors at the gate contacts of MPBP and MPBN (40 of
met1.2 in Magic, 8 of m1.2 in KLayout). Their 33.075 um fingers put the top
of the diffusion between grid points, and at the new height the kit's
contact pads ended 5 nm above the gate bar, which left a 5 nm notch beside
the via pad. The same fingers had passed one row lower. The gate bar, and
the lower bar where it carries a via, is now as tall as the via pad, which
covers the kit's pads whichever way they round.

5.20.5 Array tracks by side
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing kept the array track order of the earlier layout (VSS, BP,
BN, TP, TN, OUTP, OUTN, SP, SN) and the svma order of Section 5.16. The
extracted integrator1 (runs of Section 5.20.3) had 251 fF from SP to OUTN
against 45 fF from SN to OUTP, 373 fF between the summing nodes and 380 fF
between the outputs, and int1_settle read 8.47 % at tt. In the svma
channels, XPN took 10.9 fF from XNP against 0.9 fF from XPP to XNN, and XNN
11.2 fF from FP against 0.1 fF from XNP to FN, because adjacent pairs
touched on one side only.

The array tracks now run BP, TP, OUTP, SP, a grounded track, SN, OUTN, TN
and BN, so each side sees the other alike, and in the svma a grounded track
splits adjacent pairs. A shield track of an order list is now dropped where
no net lies on one side of it. SP to OUTN fell to 37.5 fF (SN to OUTP
37.3 fF), the summing nodes to 144 fF and the outputs to 170 fF, and the
svma pair couplings to 3.6 fF (XPN to XNP) and 3.3 fF (XNN to FP).
int1_settle read 7.39 % with free slots in place of the svma shields and
7.63 % with them, within the scatter of Section 5.17, and the shielded
drawing was kept.

5.20.6 Extracted wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loads of the extracted integrator1 are given in the next table with the
estimates of the SPICE level. The rail load is the sum of the C elements to
VSS and VDD. Cs1 and Ci1 also take a stray between their own plates, which
an element to ground cannot represent.

==========  ========  ================  ==========================================
Nets        Estimate  Rails, P and N    Largest couplings (fF)
            (fF)      (fF)
==========  ========  ================  ==========================================
SP, SN      120       458, 480          OUTP 1,563 (parallel to Ci1P), SN 144
TP, TN      80        151, 109          BP 550 (parallel to Cs1P), OUTP 104
BP, BN      80        301, 265          TP 550, BN 90
OUTP, OUTN  100       577, 503          SP 1,563, OUTN 170
==========  ========  ================  ==========================================

The plate strays are 5.2 % of Ci1 and 5.5 % of Cs1, so they nearly cancel in
a1, which reads 0.3314 in the resonator run. AMPOUTP and AMPOUTN, between
the svma and the output chopper, carry 84 and 104 fF to the rails and 78 fF
between them, and have no estimate.

6. Model
========

The loop model is a timed real-number SystemVerilog module (chord_model,
in model/) that runs the equations of the architecture with finite gain,
slew, settling, noise and comparator offset. Its states are in volts
differential, the input is u = vin + amp sin(2 pi freq n / fs) for decision
n, and the DAC gives +-vfs. Figures in this section are from the model, run
through model_top (`make -C model run SIM=verilator PLUSARGS=...`) and
measured with tools/sndr.py on the decisions that +bits writes.

6.1 Equations
-------------

At the fall of CLK (end of phase 1) the model updates the second integrator
and decides. At the rise of CLK (end of phase 2) it updates the first:

    y2 <- S2(y2, L2(y2, a2 (y1 + n2) - b2 v' vfs)),   v = sign(y2 + offset)

    y1 <- S1(0, L1(y1, a1 (u + n1 - v vfs) - g y2))

v' is the previous decision (0 in the first cycle after reset). L is the
charge balance of an integrator whose summing node carries -y/A, with A the
amplifier gain and c the sum of its input capacitors over its integrating
capacitor (a1 + abs(g) for the first, a2 + b2 for the second):

    L(y, x) = ((1 + 1/A) y + x) / (1 + (1 + c)/A)

S(start, target) slews at the slew rate until the remaining error equals
slew x tau, then decays with tau for the rest of tset. What is left at the
end of tset stays in the state. The first integrator starts every phase 2
from 0, because its outputs are held at VCM through the DAC edge, so its
error is a fraction of the whole of y1 and acts as a leak. The model keeps
the whole output error, while the charge on Ci1 keeps only about (1 - 0.68)
of it, so the model errs on the safe side. n1 and n2 are normal deviates
of rms noise1 and noise2, drawn from two splitmix64 streams with the
Box-Muller transform, so that Icarus and Verilator give the same decisions.
A $dist_normal call would not.

The model takes its parameters from plusargs, given in the next table with
their defaults. model_top adds +cycles (256), the number of decisions after
reset, which it holds for three clock periods.

===================  =================  ==============================================
Plusarg              Default            Meaning
===================  =================  ==============================================
+vin, +amp           0 V, 0 V           DC input and tone amplitude, differential peak
+freq, +fs           0 Hz, 6.4 MHz      tone frequency and clock frequency
+vfs                 0.8 V              VREFP - VREFN
+a1, +a2, +b2, +g    1/3, 0.3, 0.1,     loop coefficients with their signs, g as the
                     6.3e-4             resonator bench prints it
+gain1, +gain2       1e6                amplifier DC gains (V/V)
+slew1, +slew2       1e12 V/s           output slew rates, differential
+tau1, +tau2         1e-12 s            settling time constants
+tset1, +tset2       65 ns              settling time of each phase
+noise1, +noise2     0 V                input-referred noise per sample, rms
+offset              0 V                comparator offset
+seed                1                  seed of both noise streams
+bits                none               file of decisions, 0 or 1 a line
===================  =================  ==============================================

DOUT changes only at the fall of CLK and is unknown until the first decision
after RST falls. The Verilator build sets unknowns to 0.

6.2 SNDR script
---------------

tools/sndr.py reads one value a line (decisions 0 and 1 become -1 and +1),
applies a four-term Blackman-Harris window and takes the largest bin in the
band as the tone, or the bin given by +bin. The tone holds its bin and three
either side, which is exactly where a coherent tone lies under this window,
and bins 0 to 3 hold DC and are left out. Every other bin up to
floor(band N / fs) is noise and distortion. The record must be coherent: a
tone a quarter bin off reads no better than 73 dB. The script fails with a
message on a missing, empty or garbled file, on fewer than 32 bins in the
band, and where no tone stands above the in-band noise. `make check` runs
its 23 tests (tests/test_sndr.py) and compares 8,192 decisions of the model
with noise, offset, finite gain and slewing in Icarus and Verilator.

Two choices were tried before the script was kept. Four signal bins either
side hold a tone a quarter bin off to 89.7 dB against 72.8 dB with three,
but with four a coherent tone can slip a bin unseen, so three are kept. One
record at 25 kHz reads white noise within 0.35 dB rms (20 seeds), so the
known-answer test averages four records and holds them to 0.5 dB, and the
tighter tests use a 400 kHz band (8,192 bins). Faults were planted in a
copy of the script to try the tests: noise doubled, amplitude in place of
power, the band doubled, a Hann or a rectangular window, two signal bins or
a shifted set, the sign of the ratio swapped, DC bins kept, and the smallest
or the first tone picked. Each made at least one test fail.

6.3 Figures
-----------

The record is 2^17 decisions with the tone in bin 101 (4,931.64 Hz) at
amp = 0.4 V (-6 dBFS). The plan's behavioural run is the one quoted in the
architecture, Section 1. The figures at ideal parameters are given in the
next table.

=================  =============  ===================  =============  ===============
Resonator          Defaults       Gains 1e6 to 1e8     Gain 1e15      Plan
=================  =============  ===================  =============  ===============
g = 6.3e-4         88.43 dB       87.96 to 89.63 dB    89.14 dB       87.7 to 88.8 dB
none (g = 0)       83.85 dB       83.85 to 84.98 dB    84.82 dB       84.8 to 85.6 dB
g = -6.3e-4        80.82 dB       80.03 to 81.62 dB    80.31 dB       80.8 dB
=================  =============  ===================  =============  ===============

With a gain of 1e15 the model gives exactly the decisions of a plain
double-precision run of the normalised equations for g = 6.3e-4 and g = 0.
For -6.3e-4 rounding parts the two after 1,996 cycles, and the plain run
reads 80.97 dB. The column of gains 1e6, 1.5e6, 2e6, 3e6, 5e6, 1e7 and 1e8
shows how much a single-bit loop's SQNR moves with its trajectory. A leak of
3e-7 a cycle changes the decisions after about 4,000 cycles, and the SQNR
then lands anywhere in a band about 1.5 dB wide. The default run without
the resonator lies 1 dB under the plan's range for that reason, and the
exact-equation run lies inside it.

The noise of the architecture's budget (Section 4), 8.6e-11 V^2 in band,
is noise1 = sqrt(8.6e-11 x 128) = 105 uV rms per sample when it is taken as
white. With it the record gives the figures of the next table (seeds 1 to
5, other parameters at their defaults).

=================  ==================  =======================
Resonator          SNDR                Budget
=================  ==================  =======================
g = 6.3e-4         85.67 to 86.31 dB   86.0 dB
none (g = 0)       83.07 to 83.78 dB   (seeds 1 to 3)
=================  ==================  =======================

The same noise with the SVMA gain of svma_gain at tt (63.1 dB) and tau1 =
3.97 ns (the decay time of svma_loop at tt) gives 86.02 dB for seed 1, so
neither costs anything at that size. The first-integrator settling error
costs little until it nears 1 %, as the next table shows (tau1 =
tset1 / ln(1 / error), noise off).

==============  ==========  ==========
Error of phase  tau1        SNDR
==============  ==========  ==========
0.05 %          8.55 ns     88.19 dB
0.2 %           10.46 ns    88.20 dB
0.5 %           12.27 ns    88.01 dB
1 %             14.11 ns    87.55 dB
==============  ==========  ==========

One SNDR record takes 5.0 CPU-s in Icarus and 0.13 CPU-s in Verilator,
which first spends about 9 s building the model. tools/sndr.py takes about
0.3 s a record.

6.4 Build notes
---------------

Icarus 13 does not take ref arguments in functions, so the two noise
streams are one state array indexed by stream. A comment line that starts
with the word Verilator is read by Verilator as a pragma and stops the
build. The first model_top ran its clock from an always block whose half
period was read from +fs in an initial block, and a run that ended at a
$fatal hung in a zero-delay loop, because the clock had started before the
period was set. The clock now starts in the same initial block, after
+fs is read.

7. Model parameters
===================

The model bench (`model` in chord.toml, tools/model_bench.py) takes every
parameter of the model of Section 6 from short transistor runs at its own
corner and runs the model for the SNDR record, once with its noise and once
without. The agreement bench (`agreement`, tools/agreement_bench.py) runs
the transistor modulator for 256 cycles at +0.4 V and the model for the
same 256 decisions (Section 7.4). Their decks include the sign-off header
and netlist (extracted svma, the other leaf cells from their schematics)
and then an existing bench deck or one of the two decks in benches/model.
After svma_slew and ota2_loop the model bench adds a few control lines of
its own. Each run writes its deck and log into the bench's folder, and an
ngspice error, a failed measure or a figure outside its range stops the
bench with a non-zero exit. Every parameter is printed with the bench that
gave it. The ngspice and model runs that both benches use are in
tools/bench_runs.py, which tests/test_bench_runs.py tests with known
answers, failed and missing measures, and blank or garbled bitstreams.

7.1 Parameters
--------------

The parameters and the way each is taken are given in the next table.

==============  ==================  =====================================================
Parameter       Bench               Taken as
==============  ==================  =====================================================
gain1           svma_gain           gain_db, small-signal DC gain with the real load
slew1           svma_slew           steepest differential output slope in its step windows
tau1, tset1     int1_settle         tset1 = 68 ns (hold release to the reading); tau1 leaves
                                    error_pct after a 0.67 V step slewing at slew1
a1, g           resonator           as printed; g is positive for Cg cross-coupled
gain2           ota2_loop           gain_db
slew2           ota2_loop           steepest slope of its 0.2 V step after the drive edge
tau2, tset2     ota2_loop           tset2 = 60 ns (step to the reading); tau2 leaves
                                    settle_pct at slew2
a2, b2          int2_coeff          four integration phases each, see 7.2
noise1          int1_noise          chopped in-band noise of the closed first integrator
                                    and phase-1 kT/C of Cs1, see 7.3
noise2          ktc_noise           kT/C of Cs2 in both phases, referred to y1
offset          comparator_offset   abs(mean) + 3 sigma of 8 mismatch samples, seeds 1 to 8
==============  ==================  =====================================================

tau1 is the time constant that makes the model's slew-then-decay step leave
the error that int1_settle measured, so it stands for the ringing of the
class-AB SVMA as well as its decay. The model keeps the whole output error of
each phase (Section 6.1), so the settling figure errs on the safe side. The
ota2_loop step is driven through Cs2 and Cd2, and its 0.5 ns drive edge
first kicks the output 0.23 V the wrong way (tt). The steepest slope of the
whole run, 621 V/us, lies inside that edge, so slew2 is read from 6 ns on,
where the OTA brings its output back through 0.43 V. The mismatch samples use the header with MC_MM_SWITCH set
and the seed of each sample, as signoff does for a row with samples.

7.2 Second-integrator coefficients
----------------------------------

benches/model/int2_coeff.sp drives integrator2 as the modulator does: y1
is VCM while the SVMA output is held and the run's value from the hold
release to the next rise of P1, the DAC selects follow P1D, the comparator
is clocked from the fall of P1D, and each output carries a Cg unit. After
one reset period, four phase-1 integrations give y2. a2 comes from y1 =
+-0.4 V with the DAC alternating, and b2 from y1 = 0 with the DAC held at
v = +1 and at v = -1, so the difference of each pair cancels what the two
runs share. At tt the four runs end at +0.4796, -0.4797, -0.3203 and
+0.3202 V, which gives a2 = 0.2998 and b2 = 0.1001 against 0.3 and 0.1.

7.3 Noise estimates
-------------------

ngspice's devices are silent in transient, so noise1 and noise2 are
estimates from .noise, per sample and differential. noise1 is referred to
the modulator input and comes from int1_noise (Section 7.7) as the sum of
two variances:

- Phase 2: the in-band noise of the closed phase-2 integrator after the fs/2
  chop (inband_v2) times the oversampling ratio, so that the model's white
  noise puts the same power in band. It holds the SVMA, the input and output
  choppers and the summing-node and DAC switches.
- Phase 1: the kT/C of Cs1 on both sides, 2kT/Cs1 with Cs1 and T of the
  corner (ktc1_v2 of int1_noise times the oversampling ratio).

noise2 is the kT/C of Cs2 in both phases and on both sides, referred to y1.
benches/model/ktc_noise.sp integrates the .noise spectrum across one side
of Cs2 with its switches from 1 kHz to 1 THz. The first ktc_noise deck took
.noise's own onoise_total, which read 1.07e-4 V^2 across the 0.3 pF of Cs2,
where kT/C is 1.4e-8 V^2, although the spectrum itself was flat below the
switch's RC corner and fell above it. The deck now sums the spectrum itself
(trapezoids in frequency, 20 points a decade), which gives 1.15e-8 V^2 for
Cs2. noise2 leaves out the noise of the fc_ota and of Cd2, because the first
integrator's gain shapes them.

At tt the model bench reads 2.01e-9 V^2 in band from int1_noise and 1.30e-11
V^2 of phase-1 kT/C, which give noise1 = 509 uV (extracted svma, `signoff
sim signoff/chord.toml model --corner tt`). The in-band total of 2.03e-9
V^2 sets the SNR of the -6 dBFS tone to 10 log(0.08 / 2.03e-9) = 76.0 dB.

Two earlier estimates were replaced. Before the chopper was merged, the
bench took the unchopped in-band flicker of svma_noise (flicker_v2, 1.9e-8
V^2 in band at tt), which set the SNR near 66 dB. With the chopper it took
three terms a sample: the kT/C of Cs1 in both phases from ktc_noise (2.7e-9
V^2), the SVMA's open-loop white floor (white_nv, 37.6 nV/rtHz) over a noise
bandwidth of 1/(4 tau1) with tau1 from the settling error (3.9e-8 V^2), and
chopped_flicker_v2 times the oversampling ratio (2.0e-8 V^2). Their sum,
4.8e-10 V^2 in band and noise1 = 249 uV at tt, gave 81.04 dB of SNDR. That
estimate was 4.2 times under the closed-loop figure, and its thermal term
alone was 6.6 times under the closed-loop term. Three factors multiply to
that. The density of x at fs/2 is the SVMA's whole input-referred density
there (67.6 nV/rtHz in int1_noise against 67.8 nV/rtHz in svma_noise, tt,
extracted svma), of which flicker is 70 %, and not the 37.6 nV/rtHz floor
(3.2 in power). The charge that the input chopper carries adds the referral
factor of 1.23 (1.51 in power). The folded windows add up to the fs/2
density over 37 MHz, where 1/(4 tau1) gave 27 MHz (1.36).

ktc_noise still prints the kT/C of Cs1 in each phase (6.9e-10 and 6.7e-10
V^2 a side at 27 C, against 8.3e-10 V^2 for kT/C of 5 pF). The model no
longer takes them, because int1_noise holds the phase-2 switches and the
phase-1 term is taken from the formula, which is the larger.

7.4 Figures
-----------

The bench's figures are given in the next table (`signoff sim
signoff/chord.toml model --corner C`, extracted svma, the other leaf cells
and the SPICE levels from their sources). The first four columns are from
the integrator before the chopper of Section 2.10, with the unchopped
flicker and the 5 MHz density (thermal_nv) in noise1, and the last from the
chopped integrator at tt. SNDR and
the means are from the model with the parameters above them, and
mean_transistors from the convert deck. sndr_noiseless_db is the same
record with noise1 and noise2 at zero, which no row judges. The last three
rows come from the bench before the agreement run moved to a bench of its
own, whose figures follow.

=====================  ==========  ==========  ==========  ==========  ==========
Figure                 tt          ss_hot      ss_cold     ff_cold     tt, chop
=====================  ==========  ==========  ==========  ==========  ==========
gain1 (dB)             58.43       56.33       60.51       59.83       58.43
slew1 (V/us)           580         535         731         577         580
settle1 (%)            0.229       0.597       0.386       0.019       0.057
tau1 (ns)              11.18       13.28       12.24       7.92        9.11
a1                     0.3328      0.3324      0.3327      0.3328      0.3329
g                      6.196e-4    6.733e-4    6.832e-4    5.716e-4    6.197e-4
gain2 (dB)             69.27       67.34       69.37       69.58       69.27
slew2 (V/us)           42.7        37.7        37.8        48.2        42.7
tau2 (ns)              4.07        4.14        4.02        4.11        4.07
a2                     0.2998      0.2996      0.2998      0.2998      0.2998
b2                     0.1001      0.1000      0.0999      0.1002      0.1001
kT/C (V^2)             2.71e-9     2.83e-9     1.72e-9     2.44e-9     2.71e-9
thermal (V^2)          8.0e-8      9.0e-8      4.7e-8      7.5e-8      3.9e-8
flicker (V^2)          2.42e-6     2.83e-6     1.73e-6     1.83e-6     2.02e-8
noise1 (uV rms)        1583        1710        1332        1382        249
noise2 (uV rms)        214         213         162         199         214
offset (mV)            8.30        8.71        7.67        7.13        8.30
sndr_db                65.94       65.29       67.43       67.10       81.04
sndr_noiseless_db      88.17       87.49       88.90       88.09       88.48
mean_model             0.5         0.4922      0.4922      0.5         0.5
mean_transistors       0.5         0.5         0.5         0.4922      0.5
agreement_pct          0           0.39        0.39        0.39        0
=====================  ==========  ==========  ==========  ==========  ==========

Without the chopper the sndr row (84 dB) is missed at every corner by 16.6
to 18.7 dB, and the shortfall is the SVMA's flicker. With the chopper it is
missed at tt by 3.0 dB, and the shortfall is the SVMA's white floor
(Section 7.3). The other corners with the chopper follow the agreement
table below. With
the noise terms at zero the parameters give 87.5 to 88.9 dB, within a dB of
the ideal model (88.43 dB, Section 6.3), so gain, settling, the measured
coefficients and the comparator offset cost little. model_agreement holds
in every run within one count of 256.

The agreement bench runs resonator and int2_coeff for a1, g, a2 and b2,
builds the model in Icarus and runs it for 256 decisions at +0.4 V with
those coefficients, and then runs the convert deck (benches/convert.sp,
256 cycles at +0.4 V) on the transistors. It prints both means and
agreement_pct, 50 times their difference, which the model_agreement row
holds to 1 % FS. Gain, slew, settling, noise and offset stay at the
model's ideal values, so the bench needs no other parameter run. The
model was run by hand in Icarus at +0.4 V with each column of the table
above, once with every parameter and once with the four coefficients alone.
The 256-cycle means were the same in four columns and one count apart at
ss_hot (0.4922 with every parameter, 0.5 with the coefficients), and one
count is the resolution of a 256-cycle mean. The bench's figures are given
in the next table (`signoff sim signoff/chord.toml agreement --corner C`,
extracted svma, 0.75 ns step limit).

=====================  ==========  ==========  ==========  ==========
Figure                 tt          ss_hot      ss_cold     ff_cold
=====================  ==========  ==========  ==========  ==========
a1                     0.33291     0.33254     0.3328      0.3328
g                      6.1974e-4   6.7307e-4   6.8242e-4   5.7149e-4
a2                     0.29979     0.29964     0.29978     0.2998
b2                     0.10008     0.099977    0.099942    0.10023
mean_model             0.5         0.5         0.4922      0.5
mean_transistors       0.5         0.5         0.5         0.5
agreement_pct          0           0           0.39        0
CPU-minutes            8.54        6.87        7.46        11.35
=====================  ==========  ==========  ==========  ==========

The model_agreement row holds at every corner. At tt the same bench at the
0.5 ns step limit gave the same figures in 8.08 CPU-minutes. The model
bench's own figures at the four corners after the split, with the noise1
of Section 7.3 before int1_noise, were those of the sign-off run of that
time (sndr 81.04, 80.51, 83.39 and 82.88 dB,
sndr_noiseless 88.48, 88.02, 87.73 and 88.41 dB, g as above), in 3.47,
3.81, 3.20 and 3.01 CPU-minutes.

7.5 Resonator fault
-------------------

tests/faults/resonator_own_side.patch dumps each Cg into its own side's
summing node, as a designer copying Cs1's switching would draw it (review
finding R3). The fault is aimed at the row model_resonator of chord.toml,
which holds the g that the model bench takes (model.g) inside 4e-4 to
8e-4, the window of the resonator rows. It is therefore caught by a figure
of the model, and the faults check reruns only the short runs of the model
bench at each corner.

The figures are given in the next table. The first four columns are from
the bench before the split, run by hand at tt on a copy of the project with
the patch applied, with the header and netlist of the clean tt run. The
last two are from `signoff sim signoff/chord.toml model --corner tt` on the
project after the split and on a copy with the patch applied (extracted
svma, chopped integrator).

=====================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                 Clean       Patched     Clean,      Patched,    Clean,      Patched,
                                               chopped     chopped     split       split
=====================  ==========  ==========  ==========  ==========  ==========  ==========
g                      6.196e-4    -6.196e-4   6.197e-4    -6.197e-4   6.1974e-4   -6.1974e-4
sndr_db                65.94       65.76       81.04       78.28       81.04       78.28
sndr_noiseless_db      88.17       81.38       88.48       80.81       88.48       80.81
mean_model             0.5         0.5         0.5         0.5
mean_transistors       0.5         0.5         0.5         0.5
model_resonator                                                        met         missed
=====================  ==========  ==========  ==========  ==========  ==========  ==========

g turns sign and keeps its size, and without noise the SNDR falls from
88.5 to about 81 dB, near the 80.8 dB of the plan's behavioural run. The
DC means do not move. Without the chopper the record is noise-bound in
both cases. With the chopper the fault costs 2.8 dB (81.04 to 78.28 dB),
but the clean bench is itself 3.0 dB under the 84 dB row, so the sndr row
fails with and without the fault and cannot tell them apart. The
model_resonator row can, and every other parameter of the model bench is
the same in both runs. The split columns were run with the three-term
noise1 of the bench at that time (249 uV at tt, Section 7.3), which g does
not depend on. `signoff run signoff/chord.toml --only faults` read g from
-5.71e-4 to -6.82e-4 under the patch at the four corners (Section 4.2).

7.6 Runs and CPU time
---------------------

The attempts are listed in the next table. The first was a hand run of
tools/model_bench.py with the header and netlist of a `signoff sim` at tt,
on the svma before Sections 5.18 and 5.19, and its patched copy. The bench
was then run on the present svma at each corner, again after the change of
slew2, and at tt once more with the chopper, which gives the figures of
Section 7.4. The bench was then split in two (Section 7.4).

=======================  =====================================  ======================================
Run                      Figures at tt                          Why it was changed
=======================  =====================================  ======================================
ktc_noise, onoise_total  1.07e-4 V^2 for Cs2                    four decades over kT/C; the deck now
                                                                sums the spectrum itself
earlier svma, clean      gain1 59.47 dB, tau1 11.20 ns,         the svma of Sections 5.18 and 5.19
                         g 6.197e-4, noise1 1480 uV, sndr       was merged
                         66.50 dB, noiseless 87.73 dB,
                         agreement 0.39 %, 11.56 CPU-min
earlier svma, patched    g -6.197e-4, sndr 66.38 dB,            as above
                         noiseless 81.44 dB, agreement 0.39 %
slew2 over the whole     621 V/us, the kick inside the drive    read from 6 ns on, after the edge
ota2_loop run            edge (time 5.2 ns, output -0.12 V);
                         sndr 65.94 dB, noiseless 88.17 dB,
                         agreement 0 %; patched copy g
                         -6.196e-4, sndr 65.77 dB, noiseless
                         80.92 dB
ff_cold, first run       slew2 as above; stopped at the         the bench took ngspice's warning
                         convert deck                           "Dynamic gmin stepping failed" for a
                                                                failure; it now stops on errors and
                                                                failed measures only
unchopped integrator     Section 7.4, first four columns        the chopper of Section 2.10 was merged
chopped integrator       Section 7.4, last column               the faults check reran the 256-cycle
                                                                run at every corner
split                    Sections 7.4 and 7.5                   kept
=======================  =====================================  ======================================

With the chopped integrator one run at tt took 9.25 CPU-minutes (cpu_minutes
of the bench, user and system time of its simulations), of which about 3
went to the parameter runs and the three model runs and the rest to the
256-cycle convert deck. Before the chopper, tt took 7.26 (2.38 before the
convert deck), ss_hot 7.15, ss_cold 7.25 and ff_cold 9.57 CPU-minutes.
int1_settle and resonator are the longest parameter runs, and the eight
comparator samples take about 4 s each. The four corners added about 35 to
40 CPU-minutes to CI, and the resonator fault, then aimed at the sndr row,
reran the whole bench at every corner, which added as much again.

After the split the model bench took 3.47 CPU-minutes at tt (user and
system time of `signoff sim`, 3.39 of them in its simulations), with
resonator (about 60 s), int1_settle (45 s) and the eight comparator samples
(41 s) the longest parts, and 2.83 CPU-minutes on the patched copy. The
agreement bench took 8.08 CPU-minutes at tt, of which 1.07 went to its
resonator and int2_coeff runs and the model and the rest to the convert
deck.

7.7 First-integrator noise from the closed loop
-----------------------------------------------

int1_noise (benches/int1_noise.sp) runs .noise on integrator1 held in
phase 2 at its settled operating point. P2, P2D and EN are high, P1, P1D,
the hold and the reset are low, the chop clock stands with CH and CHO low,
and the DAC is held at v = +1. Each output is held at VCM, each summing node at VCMI
and the SVMA's CMC node at VBN by a 1e12 H inductor, so the loop is open at
DC only. The outputs carry Cs2 of the second integrator with its phase-2
switch, as in int1_settle. The deck takes the density of the differential
summing-node voltage x = v(SP) - v(SN) and folds it at fs. After the fs/2
chop, the band holds a 50 kHz window around every odd multiple of fs/2.
The density is smooth over 50 kHz there, so a `lin` sweep with one point at
the centre of each window, from fs/2 to 156.5 fs (1.0016 GHz), gives each
window as its centre value times 50 kHz. The same sum over the multiples of
fs, with the band itself integrated from 10 Hz to 25 kHz, gives the
unchopped figure. With CH and CHO high instead, the figures agree to six
digits (schematic svma, tt).

Over a cycle the input chopper moves everything on its amplifier side to
the other summing-node island, so the charge kept in band is (Cs1 + 2
Ccarried) x and x is referred to the input by (Cs1 + 2 Ccarried)/Cs1 (CHORD
architecture, Section 4). The deck takes Ccarried, the capacitance carried
on one side, from an ac run at 1 MHz of a second svma at the same operating
point behind a copy of the input chopper in the same state, with the
amplifier side and the summing-node side driven together and
differentially. Ccarried is the sum of the SVMA's pin capacitance
(cgate_pf) and the amplifier-side part of the six chopper switches
(chopper_pf). Cs1 is taken from an ac run of ten Cs1
units. ktc1_v2 is the phase-1 kT/C of Cs1 on both sides in band,
2kT/Cs1/128, with T read from the circuit. flicker_share is the share of
inband_v2 held by the devices' flicker generators (the .1overf and _1overf
parts of the per-device output of the chopped sweep), which
tools/flicker_share.py sums from the sweep's raw file. It checks that the
device totals add up to the output spectrum within 0.1 % at every point.
Every measurement that fails prints an ngspice error, which voids the run.

The figures are given in the next table (`signoff sim signoff/chord.toml
int1_noise --corner C`, extracted svma, and the schematic svma at tt in the
last column).

=================  ==========  ==========  ==========  ==========  ==========
Figure             tt          ss_hot      ss_cold     ff_cold     tt, sch.
=================  ==========  ==========  ==========  ==========  ==========
cgate_pf           0.473       0.472       0.478       0.475       0.417
chopper_pf         0.098       0.102       0.097       0.094       0.098
cs1_pf             4.974       5.613       5.613       4.374       4.974
referral           1.2296      1.2044      1.2050      1.2602      1.2071
inband_v2          2.01e-9     2.27e-9     1.46e-9     1.61e-9     1.84e-9
unchopped_v2       3.48e-8     3.90e-8     2.39e-8     2.77e-8     3.00e-8
fs2_density_nv     83.2        92.6        66.1        70.8        77.7
flicker_share      0.324       0.285       0.347       0.378       0.294
ktc1_v2            1.30e-11    1.38e-11    8.96e-12    1.15e-11    1.30e-11
=================  ==========  ==========  ==========  ==========  ==========

The int1_noise row (1.1e-10 V^2) is missed at every corner by 13 to 21
times, and the int1_flicker_share row (0.1) by 2.9 to 3.8 times. The cause
is the present SVMA, whose NMOS mirror inputs hold about half of the figure
and whose flicker corner lies above fs/2. The fix is the SVMA redesign,
which is not part of this change, and both rows are on the pending list.
chopped_flicker_v2 of svma_noise reads 1.58e-10 V^2 at tt (1.40e-10 V^2 on
the schematic), so the svma_flicker row, which now judges it, is missed as
well. svma_loop reads gm_ratio = 7.02 at tt (Gm 0.747 mS over 106 uS for
one input device, extracted svma, 7.08 on the schematic).

The windows stop at 1 GHz. The last one holds 0.01 % of inband_v2 and the
windows above 100 MHz hold 18 %. Above 1 GHz, x still carries the channel
and series-resistance noise of the switches through their capacitances,
falling only as f^-1.3 to f^-0.5. Summed as windows, it would add 4.8 % up
to 10 GHz and 15 % up to 1 THz (tt, extracted svma). It is left out,
because the sampling switches open with 0.5 ns edges, which average it.

7.7.1 Referral factor
~~~~~~~~~~~~~~~~~~~~~

The factor was checked with short transients of integrator1 (schematic
svma, tt, 24 periods, 0.1 ns steps, about 45 CPU-seconds each), with the
decisions forced to alternate, zero input and the chop clock of
benches/phases.inc. Each run is compared with a reference run without the
disturbance. y1 then drifts by a constant amount a cycle, and the factor is
Ci1 times the drift over Cs1 times x, with x the summing-node difference
just before P2 falls. The runs are listed in the next table.

=============  ========  ===========  ======  ==========================================
Run            x         y1 drift a   Factor  Disturbance
                         cycle
=============  ========  ===========  ======  ==========================================
series         9.94 mV   3.580 mV     1.081   10 mV square wave at fs/2, differential,
                                              in series with the SVMA pins and toggled
                                              with CH
summing side   9.94 mV   3.495 mV     1.055   10 mV DC, differential, between the
                                              summing nodes and the input chopper
drain current  42.16 mV  17.12 mV     1.218   2 uA in parallel with each input device,
                                              opposite on the two sides, while EN is
                                              high, its sign following CH
=============  ========  ===========  ======  ==========================================

The series run is the transient of CHORD architecture, Section 4.
int1_noise uses 1.2071 at this corner, and the pin capacitance alone would
give 1.1677. A device's noise is a current in its channel, which the loop
answers by moving the pins, so the gates sit at the summing-node voltages
when the chopper swaps them. The drain-current run reproduces that and
agrees with int1_noise's factor within 0.9 %. With a source in series with
the pins, the loop holds the pins together instead, the gates carry no
differential charge, and only the chopper's own switches move charge. That
run therefore cannot see Cgate, and reads 1.081 where (Cs1 + 2 Cgate)/Cs1
gives 1.168. The summing-side run reads 1.055 where the rule gives 1,
because the top-plate parasitics of Cs1 (its switches and wiring) take part
of x away with Cs1 every cycle, and int1_noise leaves that part out.

The parts do not add up one for one. In the drain-current run x has fallen
from 42.2 to 39.8 mV when the chopper swaps, as the SVMA turns off. The
top-plate part (0.055), the chopper's part from the series run (0.026) and
the pins (0.168), the last two scaled by that fall, would give 1.238 against
the 1.218 measured, so the factor is known to about 2 %. The first version
of the deck referred x by the pin capacitance alone (1.1677 and 1.72e-9 V^2
at tt on the schematic), and the drain-current run moved it to the carried
capacitance.

7.7.2 Noise by device
~~~~~~~~~~~~~~~~~~~~~

The noise of x at tt is split by device in the next table, integrated from
100 kHz to 1 GHz and at 3.2 MHz (fs/2), from the per-device output of
`noise v(xint1.sp, xint1.sn) vrp dec 20 100k 1g 1` and of the chopped sweep
of int1_noise (extracted svma, devices matched to the schematic by their
nets).

=========================================  ========  ========  ========  ========
Devices                                    100 kHz   of which  3.2 MHz   of which
                                           to 1 GHz  flicker             flicker
=========================================  ========  ========  ========  ========
NMOS mirror inputs MNAP, MNAN              51.5 %    32.1 %    68.6 %    60.3 %
PMOS flip MF1 to MF4                       19.4 %    0.2 %     9.7 %     0.4 %
NMOS outputs MNOP, MNON                    8.4 %     5.1 %     10.4 %    9.3 %
input pair on MT2, MI3 and MI4             6.9 %     0.0 %     3.8 %     0.0 %
NMOS mirror MNBP, MNBN, MNCP, MNCN         4.1 %     0.1 %     2.0 %     0.3 %
PMOS mirror and outputs, MPAP to MPON      4.0 %     0.2 %     2.8 %     0.5 %
input pair on MT1, MI1 and MI2             3.7 %     0.0 %     2.5 %     0.0 %
summing-node and DAC switches              1.2 %     0.0 %     0.0 %     0.0 %
input chopper                              0.4 %     0.0 %     0.2 %     0.0 %
cascodes, tails, output chopper, rest      0.5 %     0.0 %     0.0 %     0.0 %
=========================================  ========  ========  ========  ========

The schematic svma gives the same order, as the next table shows (same
runs, schematic svma).

=========================================  ========  ========  ========  ========
Devices                                    100 kHz   of which  3.2 MHz   of which
                                           to 1 GHz  flicker             flicker
=========================================  ========  ========  ========  ========
NMOS mirror inputs MNAP, MNAN              49.2 %    29.3 %    67.1 %    58.5 %
PMOS flip MF1 to MF4                       20.0 %    0.2 %     10.0 %    0.5 %
NMOS outputs MNOP, MNON                    8.2 %     4.8 %     10.6 %    9.4 %
input pair on MT2, MI3 and MI4             7.0 %     0.0 %     3.9 %     0.0 %
NMOS mirror MNBP, MNBN, MNCP, MNCN         4.7 %     0.2 %     2.3 %     0.3 %
PMOS mirror and outputs, MPAP to MPON      4.5 %     0.2 %     3.2 %     0.5 %
input pair on MT1, MI1 and MI2             4.1 %     0.0 %     2.8 %     0.0 %
summing-node and DAC switches              1.4 %     0.0 %     0.0 %     0.0 %
input chopper                              0.4 %     0.0 %     0.2 %     0.0 %
cascodes, tails, output chopper, rest      0.5 %     0.0 %     0.0 %     0.0 %
=========================================  ========  ========  ========  ========

Over the chopped windows of inband_v2 the mirror inputs hold 48.5 % (27.5 %
their flicker) and the flip 21.0 % (extracted svma).

7.7.3 Model at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~

noise1 comes from int1_noise as Section 7.3 gives it. The model bench was
run at tt (`signoff sim signoff/chord.toml model --corner tt`, 9.54
CPU-minutes). At the other corners the model was run by hand (the bench's
Icarus build, its tone settings and tools/sndr.py) with noise1 from
int1_noise at that corner, the other parameters from the first four
columns of Section 7.4, and tau1 made again from the chopped int1_settle
errors of the last sign-off run (0.350, 0.380 and 0.017 %), which gives
12.03, 12.20 and 7.83 ns. The hand runs were repeated with model seeds 1
to 4, because a change in the fourth digit of a parameter moves a record by
a few tenths of a dB. The figures are given in the next table.

=====================  ==========  ==========  ==========  ==========
Figure                 tt          ss_hot      ss_cold     ff_cold
=====================  ==========  ==========  ==========  ==========
noise1 (uV rms)        509.4       540.5       434.0       456.1
sndr_db, bench         75.59
sndr_db, by hand       75.73       75.18       76.95       76.66
noiseless, by hand     88.92       88.09       88.90       88.83
=====================  ==========  ==========  ==========  ==========

The hand figures are means over the four seeds, which spread over 0.45 to
0.84 dB. At tt with the bench's parameters as printed, seed 1 reads 75.37 dB
against the bench's 75.59 dB. The sndr row (84 dB) is missed by 7 to 9 dB,
and the first integrator's noise sets it. The same bench run gave
agreement_pct = 0.39 % (the model's DC mean one count of 256 from the
transistors'), where it read 0 % with the earlier noise1.

The sign-off run of the clean clone of commit becb450 (model bench,
extracted svma) gave sndr 75.49, 74.78, 76.77 and 76.50 dB at tt, ss_hot,
ss_cold and ff_cold, 88.96, 88.10, 87.93 and 89.36 dB with the noise at
zero, and agreement_pct 0 at every corner (the agreement bench, with its
convert run at chgtol = 3e-15, Section 4.3).

One int1_noise run takes 3.4 CPU-seconds of ngspice and 0.7 of
tools/flicker_share.py at tt (extracted svma), so the four corners add
about 16 CPU-seconds to CI. The model bench also runs int1_noise, in place
of svma_noise.

7.8 Probes for a quieter SVMA
-----------------------------

The probes below reran int1_noise, svma_loop and svma_slew on copies of
the decks and cells that `signoff sim signoff/chord.toml BENCH --corner C
--schematic` writes, with sizes changed in the svma subcircuit of the copy
only (input pairs MI1 to MI4, tails MT1 and MT2, NMOS mirror MNA, MNB, MNC
and MNO, output devices MPO, flip MF1 to MF4). xschem/svma.sch is
unchanged. svma_loop sizes its gm reference device in the deck, so the
copies resize it with the pairs, or gm_ratio is wrong. The unchanged copies
reproduce the signoff figures to within 0.2 %. Tail currents are set by the
width of MT1 and MT2 against the bias mirror (6/1 gives 15 uA).

The sizings are given in the next table. Each probe keeps the changes of the
probe it starts from, and P0 is the drawn schematic.

=====  =========  =============================================================
Probe  From       Changed sizes (W/L in um)
=====  =========  =============================================================
P0                pairs 6/6, tails 18/1 (45 uA), MNA 4/0.25, MNB 15.75/0.25,
                  MNC 0.5/0.5, MNO 16/0.25, MPO 53.76/0.35, flip 30/1
P1     P0         pairs 48/1, tails 6/1 (15 uA)
P2     P1         MNO 8.48/0.25, MPO 28.49/0.35
P3     P2         MNA 4/0.5, MNB 15.75/0.5, MNC 0.5/1, MNO 8.48/0.5
P4     P2         MNA 8/0.5, MNB 31.5/0.5, MNC 1/1, MNO 16.96/0.5
P5     P4         pairs 48/0.5
P6     P5         flip 15/2
P7     P6         MNO 12/0.5, MPO 20.16/0.35
P8     P6         MNO 8.64/0.5, MPO 14.52/0.35
=====  =========  =============================================================

The figures are given in the next table (schematic netlist copies, tt
unless marked). The P0 figures at ss_hot are from `signoff sim` on the
schematic itself. Quiescent is the SVMA supply current that svma_slew
prints.

=====  =========  =======  ========  =====  =======  ======  ======  =========  =========
Probe  inband_v2  flicker  diff_pm   gm     decay    peak    peak    inband_v2  quiescent
       (V^2)      share    (deg)     ratio  (ns)     ratio   ratio   ss_hot     (uA)
                                                             ss_hot  (V^2)
=====  =========  =======  ========  =====  =======  ======  ======  =========  =========
P0     1.84e-9    0.294    75.8      7.08   2.28     5.20    4.95    2.10e-9    306
P1     7.39e-10   0.091    44.7      8.59   6.20     5.64                       104
P2     3.31e-10   0.124    59.5      4.60   5.90     4.64                       75.0
P3     2.84e-10   0.070    56.9      4.46   6.78     3.99                       75.3
P4     2.72e-10   0.048    53.4      4.43   7.95     4.19                       77.2
P5     2.23e-10   0.048    54.9      4.40   7.18     4.29                       77.2
P6     2.26e-10   0.048    49.6      4.27   9.52     5.44                       78.6
P7     1.63e-10   0.056    57.4      3.04   9.29     4.63    4.98    1.87e-10   69.3
P8     1.25e-10   0.066    64.0      2.19   9.35     3.84    3.83    1.46e-10   62.9
=====  =========  =======  ========  =====  =======  ======  ======  =========  =========

At ss_hot the flicker share reads 0.047 (P7) and 0.054 (P8), and svma_loop
on the P7 copy reads 64.8 deg and a decay of 8.60 ns. P1 and P2 repeat the
probes of CHORD architecture, Section 4, and read 7.4e-10 and 3.3e-10
against 4.7e-10 and 2.05e-10 there.

No row is met by these probes. Wide lvt pairs at 15 uA, smaller outputs and
four times the NMOS mirror area take the figure down by eight times and the
flicker share under 0.1, and the flip at 15/2 raises the peak ratio enough
to pay for a lower K. The redesign should start from P7, which keeps 57 deg
and a peak ratio of 4.6 (5.0 at ss_hot) at 1.6e-10 V^2, still 1.5 times the
specification's 1.1e-10 V^2. There the input pairs hold about a third of the
figure (device sums of the P7 sweep), and P8 shows that K alone cannot close
the rest without losing the peak ratio. The decay of about 9 ns against 2.3
ns today puts 7.6 decay times near the 70 ns of phase 2 (CHORD architecture,
Section 4). int1_settle, svma_loop at the other corners and every run at
ss_cold and ff_cold were not run on any copy.

7.9 Quieter SVMA, schematic
---------------------------

The schematic carries probe P7 of Section 7.8 at twice its widths, with K
lowered a little, and the first integrator drives twice its load. Cs1, Ci1
and Cg have twice their units (20, 60 and 2 a side), so a1 = Cs1/Ci1 and g
are unchanged, and every switch row that charges them has twice its units.
Every SVMA current doubles with its widths (tails of 30 uA), so the loop
keeps the speed of P7 while the sampled noise, which follows K times the
mirror boost over CL, halves. Figures are from the schematic (`signoff sim
signoff/chord.toml BENCH --corner C --schematic`) unless a note names a
trial netlist. Section 5.20 gives the drawn cells at these sizes and their
extracted figures.

7.9.1 Sizes
~~~~~~~~~~~

The SVMA devices are given in the next table. The NMOS core keeps the W/L
ratios of Section 1.1 at twice the length, for the flicker of the mirror
inputs, and the PMOS core keeps three times the NMOS W/L at L = 0.35. K is
the output W/L over that of the mirror input. svma_loop sizes its gm
reference device as MI1 (96/0.5, 8 fingers).

=====================  ==============  ==========  ===  ================================================
Device                 Model           W/L (um)    nf   Reason
=====================  ==============  ==========  ===  ================================================
MI1 to MI4             nfet_01v8_lvt   96/0.5      8    near weak inversion at 15 uA, gm well above the
                                                        core's
MS1, MS2               nfet_01v8_lvt   20/0.15     4    tail switches, twice the width for twice It
MT1 (It), MT2 (Icmfb)  nfet_01v8       12/1        2    30 uA, three 10 uA bias units
MF1 to MF4             pfet_01v8_lvt   30/2        2    low gm/Id for noise, flip ratio held over the X
                                                        swing
MNAP, MNAN (A)         nfet_01v8       16/0.5      2    gate area against the flicker of the mirror
                                                        input
MNBP, MNBN (B)         nfet_01v8       63/0.5      4    B/C = 63 in W/L, boost near 1.3
MNCP, MNCN (C)         nfet_01v8       2/1         1    twice the length of A and B
MNOP, MNON             nfet_01v8       22/0.5      2    K = 1.375
MPAP, MPAN (A)         pfet_01v8_lvt   33.6/0.35   2    three times the NMOS W/L
MPBP, MPBN (B)         pfet_01v8_lvt   132.3/0.35  8    three times the NMOS W/L
MPCP, MPCN (C)         pfet_01v8_lvt   3/0.5       1    three times the NMOS W/L
MPOP, MPON             pfet_01v8_lvt   37/0.35     2    K = 1.1, sets the rest current of both outputs
MCPP, MCPN             pfet_01v8       288/0.5     16   source peak of the doubled core
MCNP, MCNN             nfet_01v8_lvt   300/0.25    16   sink peak of the doubled core
CCP, CCN               cap_mim_m3_1    15.5/15.5   1    0.5 pF, divider gain 0.75 onto MT2
MQNP, MQNN             nfet_01v8_lvt   10/0.15     2    output hold, twice the DAC charge through Ci1
MQPP, MQPN             pfet_01v8_lvt   40/0.35     2    output hold, 0.6 kOhm at 0.9 V, ss_cold
MQN3                   nfet_01v8_lvt   4/0.15      1    divider node to VBN in the hold
MQP3                   pfet_01v8_lvt   4/0.35      1    divider node to VBN in the hold
RTIE                   res_generic_m1  1/1         1    metal tie, the CM loop bench breaks it
=====================  ==============  ==========  ===  ================================================

The first integrator (spice/integrator1.spice) changed as the next table
shows. Each switch keeps its time constant against the capacitor it
charges. The loads of svma_loop, svma_gain, svma_offset and svma_slew, the
Cs1 reference and the chopper copy of int1_noise, and the clock loads of the
phase_gen bench follow the same counts.

=====================================  ================  ================
Item                                   Before            Now
=====================================  ================  ================
Cs1 units a side (0.5 pF)              10                20
Ci1 units a side (0.5 pF)              30                60
Cg units a side (2 x 2 um)             1                 2
sampling switch units                  3                 6
DAC switch units, each of four         3                 6
Cs1 top plate to VCMI, units           3                 6
summing-node switch units              5                 10
Ci1 reset units, each of four          2                 4
input chopper units, each of four      3                 6
output chopper units, each of four     2                 4
wire estimates SP, TP, BP, OUT (fF)    60, 40, 40, 50    120, 80, 80, 100
=====================================  ================  ================

7.9.2 Attempts
~~~~~~~~~~~~~~

The attempts are listed in the next table. q0 and n1 are the schematic.
The others are trial netlists, copies of the project in which a script
doubled (q3 tripled) every svma width in the netlist that xschem wrote and
every unit row of the integrator and of the bench loads, and then changed
the sizes named. Figures are at tt and ss_hot, and the settling error is
at ss_hot.

=====  ==============================  ==================================================  ============================
Trial  Change                          Figures (tt, ss_hot)                                Why it was changed or kept
=====  ==============================  ==================================================  ============================
q0     P7 of Section 7.8               int1_noise 1.63e-10, 1.88e-10; peak ratio 4.72,     noise 1.7 times the line
                                       5.16; diff PM 58.6, 65.8 deg; decay 8.02, 7.62 ns;
                                       settling 2.64 % (ss_hot)
q1     q0 at twice the widths and the  8.76e-11, 1.01e-10; peak ratio 4.56, 4.87; diff PM  too little margin at ss_hot
       load                            57.7, 65.2 deg; settling 1.52 %
q2     q1, MNO 20/0.5, MPO 34/0.35     7.54e-11, 8.78e-11; peak ratio 4.11, 4.22           peak ratio too thin
q3     q0 at three times the widths    5.98e-11, 6.92e-11; peak ratio 4.51, 4.70; diff PM  three times the array and
       and the load                    57.5, 65.1 deg; settling 1.67 %; SVMA 292 uW        the clock loads
q4     q1, NMOS core at twice the      8.26e-11, 9.60e-11; flicker share 0.027; diff PM    slower decay
       length (A 16/1, B 63/1, C 2/2,  54.0, 60.7 deg; decay 9.62 ns (tt)
       O 24/1)
q5     q1, flip 30/3                   9.11e-11, 1.04e-10; peak ratio 5.87, 6.04; diff PM  no noise gained, slower
                                       53.4, 59.9 deg; decay 10.2, 9.80 ns
q6     q1, MNB 31.5/0.25               1.74e-10 (ss_hot); gm ratio 4.13; settling 11.5 %   B no longer tracks A, the
                                                                                           boost rises
q7     q1, NMOS core at L 0.25 (A      1.13e-10 (ss_hot); flicker share 0.114; peak ratio  misses noise, flicker and
       8/0.25, B 31.5/0.25, C 1/0.5,   3.77; settling 0.95 %                               peak
       O 12/0.25)
q8     q1, NMOS core at L 0.35 (A      1.08e-10 (ss_hot); flicker share 0.077; peak ratio  noise at the line
       11.2/0.35, B 44.1/0.35, C       4.28; settling 1.19 %
       1.4/0.7, O 16.8/0.35)
q9     q5, MNO 20/0.5, MPO 34/0.35     8.99e-11 (ss_hot); peak ratio 5.26; settling 6.74   overshoot
                                       %, overshoot 188 %
q10    q1, MNO 22/0.5, MPO 37/0.35     8.14e-11, 9.46e-11; peak ratio 4.35, 4.56; diff PM  built as n1
                                       59.5, 66.7 deg; settling 2.28 %; gain 75.8, 72.4
                                       dB; offset 3.97, 4.25 mV (3 sigma)
n1     q10 with more fingers on the    Section 7.9.3                                       schematic
       widest devices
q11    n1, flip 30/1.5                 diff PM 51.6 deg at ff_cold (48.3 for n1); peak     peak ratio lost
                                       ratio 3.81 (ss_hot)
=====  ==============================  ==================================================  ============================

The load works as planned. Doubling it with the currents takes q0 from
1.63e-10 to 8.8e-11 V^2 at tt, and a lower K takes another 7 % off (q10)
for 0.2 of peak ratio. The flip at L = 3 raises the peak ratio by 1.3 but
slows the F nodes, and the overshoot that follows costs more than the lower
K that it pays for (q9). Shorter NMOS cores settle a little better but miss
the noise or flicker line (q7, q8), and a short B alone breaks the tracking
of A and B (q6). Three times the load (q3) leaves the most margin but
triples the array and the clock loads, which Section 7.9.6 shows to be
tight already at twice.

7.9.3 Figures
~~~~~~~~~~~~~

The figures of n1 are given in the next table (schematic, `signoff sim
signoff/chord.toml BENCH --corner C --schematic`, svma_offset with its 30
samples of the default seed). ss_cold and ff_cold were run once for
information.

===============================  =========  =========  =========  =========  ===========
Figure                           tt         ss_hot     ss_cold    ff_cold    Limit
===============================  =========  =========  =========  =========  ===========
int1_noise inband_v2 (V^2)       8.20e-11   9.53e-11   6.73e-11   6.68e-11   1.1e-10
int1_noise flicker_share         0.059      0.049      0.054      0.076      0.1
int1_noise referral              1.1632     1.1412     1.1577     1.1943
int1_noise cgate_pf              0.615      0.588      0.692      0.662
int1_noise ktc1_v2 (V^2)         6.5e-12    6.9e-12    4.5e-12    5.8e-12
svma_slew peak_ratio             4.38       4.58       6.36       4.77       4
svma_slew quiescent_ua           155.4      158.7      133.1      150.2
svma_slew power_uw               186.6      169.3      147.3      200.4
svma_loop diff_pm_deg            59.4       66.6       58.5       48.3       45
svma_loop diff_ugf_mhz           24.5       19.5       31.0       32.7
svma_loop cm_pm_deg              80.1       81.8       83.0       77.8       45
svma_loop decay_ns               7.67       7.04       6.29       8.68       7 at ss_hot
svma_loop gm_ratio               2.75       2.67       3.27       2.97
svma_gain gain_db                75.8       72.4       78.8       77.9       55
svma_noise chopped_flicker_v2    1.31e-12   1.51e-12   8.0e-13    1.05e-12   4.0e-11
svma_offset offset_mv, 3 sigma   3.96       4.25                             5, stretch
int1_settle error_pct            1.33       2.24       2.09       0.92       0.05
int1_settle overshoot_pct        132        118        72         129
int1_settle excursion_v          0.517      0.534      0.548      0.460
===============================  =========  =========  =========  =========  ===========

At ff_cold the differential margin is 48.3 deg. The drawn svma of Section
1.10 lost 7 deg there against its schematic, so the drawing must keep the X
and F nodes light. A flip at 30/1.5 gives 51.6 deg but a peak ratio of 3.81
at ss_hot (q11).

The SVMA averages 187 uW at tt, against 287 uW for the sizes of Section 1.1
on the schematic. `signoff sim signoff/chord.toml convert --corner tt
--schematic` reads 451 uW for the whole modulator (515 uW for the sizes of
Section 1.1 in the same bench), with an error of 0.00 % FS, no wrong
decision and 0.470 V of first-integrator headroom (0.096 V before).

`signoff sim signoff/chord.toml model --corner tt --schematic` reads
sndr_db = 84.02 against the 84 dB row, with noise1 = 106 uV (509 uV in
Section 7.7.3). With the noise at zero it reads 85.36 dB, against 88.9 dB
before, because tau1 now comes from the 1.33 % settling error (15.75 ns).
The margin of the sndr row is therefore held by the settling of Section
7.9.5 and no longer by the noise.

7.9.4 Noise by device
~~~~~~~~~~~~~~~~~~~~~

The share of inband_v2 at tt held by each group of devices is given in the
next table. It is summed over the chopped windows from the per-device
output that int1_noise writes (int1_noise_chopped.raw, from `noise
v(xint1.sp, xint1.sn) vrp lin 157 3.2meg 1001.6meg 1`).

=========================================  ========  ========
Devices                                    Share     of which
                                                     flicker
=========================================  ========  ========
input pair on MT1, MI1 and MI2             20.2 %    0.0 %
summing-node and DAC switches              17.7 %    0.0 %
NMOS mirror inputs MNAP, MNAN              15.5 %    3.7 %
input pair on MT2, MI3 and MI4             12.1 %    0.0 %
NMOS outputs MNOP, MNON                    9.1 %     1.9 %
PMOS flip MF1 to MF4                       8.6 %     0.0 %
PMOS mirror and outputs, MPAP to MPON      6.8 %     0.2 %
cascodes, tails, output chopper, rest      4.6 %     0.0 %
input chopper                              2.9 %     0.0 %
NMOS mirror MNBP, MNBN, MNCP, MNCN         2.6 %     0.0 %
=========================================  ========  ========

The input pairs now hold a third of the figure and the mirror inputs 16 %,
against 49 % for the mirror inputs of the sizes of Section 1.1 (Section
7.7.2). The switches in series with Cs1 hold 18 %, and they scale with the
load as the SVMA does.

7.9.5 Settling at low current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

int1_settling is missed at every corner, by 18 to 45 times (2.24 % at
ss_hot), where the sizes of Section 1.1 read 0.178 % at ss_hot on the
schematic in the same bench. The cause is the large-signal recovery of the
mirror nodes. A copy of the int1_settle deck at ss_hot (first step, with
the nodes of xint1.xamp saved) shows the summing nodes 1.06 V apart when
the hold releases at 81 ns, so the SVMA wakes fully switched. XNN then takes
12 ns to rise from 0.46 V to 0.87 V and peaks at 1.0 V 19 ns after the
release, because the tail current charges about 0.5 pF of gate on each
mirror node at L = 0.5. The output overshoots to 0.675 V against a final
0.466 V at 120 ns, and the mirror turns round only after the error has
crossed zero, so the output rings with a period near 30 ns and is still
2 % short at the end of the phase. The small-signal decay (7.04 ns at
ss_hot) is near its budget of 7 ns and does not set the error. Shorter
cores recover faster but give back the noise and the flicker (q7, q8), so
the fix is a faster mirror recovery or a smaller starting error at the hold
release (CHORD architecture, Section 4, "Large-signal settling"), and not
sizing.

7.9.6 Effects outside the SVMA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase_gen bench, with its clock loads raised by the unit counts of
Section 7.9.1, meets every row at tt, ss_hot and ff_cold, but hold_window
reads 62.85 ns at ss_cold against 63 ns (63.31 ns with the old loads). The
heavier P2 and P2B lines delay the rise of P2 by 0.68 ns and the hold
release by 0.62 ns. The final P2 and P2B drivers of phase_gen (MNP2, MPP2,
MNP2B and MPP2B, with their predrivers) are sized for 330 fF and 880 fF and
now carry about 480 fF and 1280 fF, so they must grow by about 1.45 times.
Section 2.3 gives the drivers as widened. The resonator reads g = 6.21e-4 at tt and 6.74e-4
at ss_hot, against 6.20e-4 and 6.73e-4 with the old integrator.

layout/integrator1.tcl changed as follows for the redraw of Section 5.20:

- svma_devices takes the sizes of Section 7.9.1, with finger counts chosen
  for its rows.
- switch_rows take the doubled rows (xsip1 to xsip6, xdpp1 to xdpp6, xtcp1
  to xtcp6, xtsp1 to xtsp10, xrsp1 to xrsp4, xcosp1 to xcosp4, xcisn1 to
  xcisn6 and their partners), which may need two rows each.
- resonator_row names the Cg units xcgp0, xcgp1, xcgn0 and xcgn1.
- array_half holds 10 a, 10 b, 30 P and 30 N units (160 in the array against
  80) with a common centroid, and the units are now named xcsp00 to xcsp19
  and xcip00 to xcip59 (xcsn and xcin alike).

Section 5.20.6 gives the extracted loads that can replace the doubled wire
estimates of spice/integrator1.spice. The planted CMFB fault
(tests/faults/cmfb_source_tail.patch) carries the new svma.sch lines. With
the new context, the fault reads -180 deg of CM margin and the resonator
fault g = -2.3e-4 at tt (schematic).

7.9.7 Runs
~~~~~~~~~~

On the schematic, int1_noise, svma_slew, svma_loop, svma_gain, svma_noise
and int1_settle were run at every corner, svma_offset at tt and ss_hot,
phase_gen at every corner, resonator at tt and ss_hot, and convert and
the model bench at tt. No bench of this section was run on an extracted
cell (Section 5.20 has those runs), and transfer, agreement, bias_start,
the comparator benches, ota2_loop and the model bench at the other corners
were not run.

7.10 Settling of the quieter SVMA
---------------------------------

The SVMA of Section 7.9 now drives the first integrator with twice its tail
current, outputs half as wide again and a pair of mirror equalizers (design
e1), and the SPICE level of the integrator carries the wire loads of the
drawn cell. The
schematic figures are from `signoff sim signoff/chord.toml BENCH --corner C
--schematic`, the extracted svma from the same without --schematic, and the
extracted integrator1 from `signoff sim signoff/integrator1.toml int1_settle
--corner C`. Attempts were run on trial netlists, copies of the int1_settle
and svma_slew decks of those runs in which a script changed the svma
subcircuit (schematic netlist or extracted netlist) and saved the inner
nodes.

7.10.1 Wire loads of the SPICE level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimated wire loads of the integrator (Section 7.9.1) were replaced by
the loads of the extracted integrator1 (`signoff sim signoff/integrator1.toml
int1_settle --corner ss_hot`, drawing of Section 5.20 with the sixteen
output hold units). Each coupling of 20 fF or more keeps its own pair of
nets, and the smaller ones are added to the element to VSS. The amplifier
ports carry only the part that lies outside the svma cell, the extracted
integrator less the extracted svma. The totals are given in the next table.
They are larger than those of Section 5.20.6, because the output hold
switches were added to the drawing after that extraction.

==========  ========  ================  ==========================================
Nets        Estimate  Rails, P and N    Couplings kept (fF)
            (fF)      (fF)
==========  ========  ================  ==========================================
SP, SN      120       554, 574          OUTP 1,563 across Ci1P, SN 147, TN 55,
                                        TP 49, VCM 32, VBN 29, VCMI 20
TP, TN      80        201, 145          BP 550 across Cs1P, TN 82, VCMI 57, 25
BP, BN      80        364, 336          TP 550, BN 89, D1N 32, INN 28, VREFP and
                                        VREFN 22 to 24
OUTP, OUTN  100       746, 637          SP 1,563, OUTN 228, VCM 148 and 78, TP
                                        104, HOLDB 66 (N), CHOB 36 (N)
AMPOUT      none      75, 110           between them 62, CHO 36 and CH 31 (P)
AMPIN       none      65, 62            SP and SN 23 to 24 each
==========  ========  ================  ==========================================

With the drawn loads the SPICE level with the extracted svma reads 3.62 %
at ss_hot against 3.82 % for the whole extracted integrator1, where the
estimates gave 2.51 %. On the schematic svma the error rises from 0.51 to
0.81 % and int1_noise falls from 9.5e-11 to 6.4e-11 V^2, because the heavier
outputs narrow the noise bandwidth.

7.10.2 Cause
~~~~~~~~~~~~

A copy of the int1_settle deck at ss_hot that saves the inner nodes
(schematic svma, drawn wire loads) shows three causes. The SVMA is not
awake at the hold release. The flip nodes FP and FN float up to 1.27 V
while EN is low, against 0.99 V at rest, and each carries about 1 pF of
flip gate, so half the tail current needs about 5 ns to pull them down. The
NMOS mirror nodes wake at 0.46 V against 0.63 V at rest. The outputs are
therefore dragged by the rest of the DAC edge after the release, y1 reaches
-0.46 V and x -0.65 V in period 1, and the output then slews 0.93 V
differential. Second, the boosted mirror node (XNP up to 1.03 V) returns
only through the weak C device, so y1 rings with a period near 30 ns and
still moves by 2 mV at the end of the phase. Third, the ringing depends
strongly on the mirror-node load. The wiring of the drawn svma on XPP, XPN,
XNP, XNN, FP and FN (80 to 103 fF each, Section 5.20.3), added to the
schematic as plain capacitors, takes the error from 0.81 to 3.12 %, and the
PMOS mirror nodes alone to 2.77 %. That is why the drawn svma reads four
times the schematic.

7.10.3 Attempts
~~~~~~~~~~~~~~~

The attempts are listed in the next table, int1_settle error (%), overshoot
(%) and final common mode (mV) at ss_hot, on trial netlists of the
schematic svma (sch) or of the extracted svma with the named devices changed
or added (ext). The start is the design of Section 7.9 with the drawn wire
loads. eq L is the length of both mirror equalizers (0.42 um wide, NMOS
from XNP to XNN with its gate on VDD, lvt PMOS from FP to FN with its gate on
VSS). K x1.5 means MNO 33/0.5 and MPO 55.5/0.35.

=====  =====================================  ============================  ===========================
Trial  Change                                 int1_settle, ss_hot           Why changed or kept
=====  =====================================  ============================  ===========================
s0     start (sch)                            0.81, 103, 35                 rings, CM over its row
s1     eq 2 (sch)                             0.067, 51, 20                 damped, see e1
s2     eq 1 (sch)                             0.129, 35, 8                  creeps to its end
s3     eq 2, NMOS half only (sch)             0.214, 60, 21                 flip pole still slow
s4     tails 45 uA (sch)                      0.138, 103, 52                CM falls with It
s5     tails 60 uA (sch)                      0.101, 101, 57                same
s6     eq 2, tails 45 uA (sch)                0.096, 61, 39
x0     start (ext)                            3.62, 152, 30                 drawn svma four times worse
x1     eq 2 (ext)                             1.13, 81, 27                  not enough on the drawn cell
x2     eq 2, tails 45 uA (ext)                0.253, 95, 49
x3     eq 2, tails 60 uA (ext)                0.128, 104, 59                peak ratio 3.71 (sch)
x4     x3, MT2 18/1 (ext)                     0.146, 101, 29                CM held by a smaller Icmfb
x5     eq 2, flip 15/1, MT2 10/1 (ext)        0.082, 50, 10                 peak ratio 2.72 (sch)
x6     eq 2, C halved (ext)                   2.53, 150, 24                 boost too high
x7     PMOS equalizer only, 0.42/1 (ext)      1.86, 114, 33
x8     2.5 uA sinks on FP and FN, eq 2 (ext)  0.637, 57, 29                 keeps the flip awake, small
x9     eq 2, tails 60 uA, K x1.5, MT2 20/1    0.059, 152, 35                peak ratio 4.59 (sch)
       (ext)
x10    x9, eq 1.5, MT2 16/1 (ext)             0.055, 136, 10                0.108 % on the schematic
e1     x9 with MT2 16/1, drawn                0.076, 153, 10                peak ratio 3.16 at ff_cold
                                                                            (ext)
x11    e1, eq 4 (ext)                         0.113, 173, 9                 peak ratio 3.88 at ff_cold
                                                                            with C at 3/4 (ext)
x12    e1, eq 4, C halved (ext)               0.195, 215, 6                 peak ratio 4.19 at ff_cold
                                                                            (ext), built as e2
e2     x12 drawn                              0.076 (sch), 0.288 on the     diff_pm 42.6 deg at ff_cold
                                              extracted integrator1         and CM 38 mV at ss_cold
                                                                            (ext), taken out again
x13    e1, NMOS equalizer as an lvt PMOS      0.136, 176, 9; 0.213 and CM   peak ratio 3.83 at ff_cold
       with its gate on VSS (ext)             30 mV at ss_cold              (ext)
x14    e1, NMOS equalizer 4/1 with its gate   0.135, 186, 9                 peak ratio 3.87 at ff_cold
       on VCASN (ext)                                                       (ext)
x15    x14 at 8/1 (ext)                       0.131, 186, 9                 gate too near its channel
x16    x14, C halved (ext)                    0.284, 224, 7                 peak ratio 4.55 but diff_pm
                                                                            41.5 deg at ff_cold (ext)
=====  =====================================  ============================  ===========================

The peak ratio of these designs is given in the next table (svma_slew on
trial netlists, schematic unless marked). The equalizers take current from
the boosted node, more so at ff_cold, where their gates sit 1.98 V from
the rail, and the drawn svma reads 0.7 to 1.0 less than its schematic at
ff_cold.

=====================================  ======  =======  ============================
Design                                 ss_hot  ff_cold  ff_cold, extracted svma
=====================================  ======  =======  ============================
start (Section 7.9)                    4.58    4.77
eq 2, MT2 10/1                         3.89
eq 2, NMOS half only                   4.09
eq 2, PMOS half only                   4.43
eq 2, C halved                         5.30
eq 2, tails 60 uA                      3.71
e1 (x9 with MT2 16/1)                  4.46    3.85     3.16
e1 without equalizers                          4.73
e1, eq 8                                       4.51
e1, eq 4                                       4.31
e1, eq 4, C at 3/4                             4.70     3.88
e1, eq 4, C halved                             4.57     4.19
e1, eq 2, C halved                             4.57     3.61
e1, eq 4, C halved, MT2 15/1 (drawn)                    3.90
=====================================  ======  =======  ============================

Faster recovery and a lower peak ratio come together. More tail current
speeds the mirror nodes but lowers the ratio, because the peak is held by
the output devices (about 0.7 mA at ss_hot) and not by It. Wider outputs
(K x1.5) give the ratio back at twice It. The equalizers damp the ringing
but take current from the boosted node, and a smaller C gives that peak
back at a cost in settling. A short flip settles best and loses the peak
ratio, because the flip output resistance holds the boosted XN node. A
smaller Icmfb brings the common mode back to VCM (the NMOS output K is 1.25
times the PMOS K) but lowers the sink peak at ff_cold, so MT2 stays at
16/1.

7.10.4 Sizes
~~~~~~~~~~~~

The devices that changed against Section 7.9.1 are given in the next table
(design e1). Every other device keeps its size. The drawn fingers follow
Section 5.20.1, and MEQN sits between MNCP and MNCN in the NMOS row, MEQP
between the two flip groups in the PMOS row. DRC and LVS of svma and
integrator1 pass (`signoff run signoff/svma.toml --only drc,lvs` and the
same for integrator1.toml).

===========  ==============  ==============  ===============  =======  ============================================
Device       Model           Before (um)     Now (um)         Fingers  Reason
===========  ==============  ==============  ===============  =======  ============================================
MT1 (It)     nfet_01v8       12/1            24/1             1        60 uA, charges the mirror nodes twice as
                                                                       fast
MT2 (Icmfb)  nfet_01v8       12/1            16/1             1        40 uA at CMG = VBN, two thirds of It for the
                                                                       output ratio
MNOP, MNON   nfet_01v8       22/0.5          33/0.5           2        K = 2.06, the peak ratio at twice It
MPOP, MPON   pfet_01v8_lvt   37/0.35         55.5/0.35        2        K = 1.65, sets the rest current
MEQN         nfet_01v8       none            0.42/2           1        XNP to XNN, gate on VDD, no current at rest
MEQP         pfet_01v8_lvt   none            0.42/2           1        FP to FN, gate on VSS, damps the flip pole
===========  ==============  ==============  ===============  =======  ============================================

7.10.5 Waveforms at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~

The next two tables give y1 and x (differential, V), XNN (V) and the output
common mode CM (V) of e1 against the time after P2 rises, in periods 1 and 3
at ss_hot on the schematic (first sign, from a copy of the int1_settle deck
that saves the inner nodes and reads the same 0.0997 % as the deck). XNN
rests at 0.67 V.

Period 1, step to +0.47 V.

=========  ========  ========  ========  ========
Time (ns)  y1        x         XNN       CM
=========  ========  ========  ========  ========
+3         -0.218    -0.261    0.456     0.895
+6         -0.476    -0.648    0.571     0.941
+10        -0.378    -0.577    0.923     0.935
+11        -0.311    -0.525    0.983     0.919
+12        -0.237    -0.469    1.019     0.902
+13        -0.158    -0.410    1.032     0.886
+16        +0.083    -0.234    0.984     0.845
+17        +0.160    -0.179    0.958     0.837
+18        +0.235    -0.127    0.932     0.831
+19        +0.306    -0.077    0.909     0.828
+20        +0.374    -0.031    0.888     0.827
+70        +0.466    -0.000    0.671     0.899
=========  ========  ========  ========  ========

Period 3, step to +0.20 V against v = +1.

=========  ========  ========  ========  ========
Time (ns)  y1        x         XNN       CM
=========  ========  ========  ========  ========
+3         +0.280    -0.249    0.460     0.898
+6         +0.693    +0.331    0.549     0.957
+10        +0.710    +0.355    0.612     0.975
+11        +0.669    +0.321    0.610     0.966
+12        +0.616    +0.279    0.605     0.954
+13        +0.555    +0.231    0.599     0.940
+16        +0.345    +0.075    0.584     0.899
+17        +0.272    +0.022    0.580     0.887
+18        +0.201    -0.029    0.576     0.876
+19        +0.139    -0.071    0.575     0.866
+20        +0.095    -0.098    0.579     0.856
+70        +0.196    -0.000    0.674     0.899
=========  ========  ========  ========  ========

In period 1, x crosses zero 20.7 ns after P2 (about 27 ns for the design
of Section 7.9 with the same loads), because the SVMA still wakes with its
NMOS mirror 0.2 V under rest. XNN peaks at 1.03 V and is 0.85 V 2 ns after
the crossing, so the 2 ns recovery rule is still not met.
In period 3, x crosses zero at 4.3, 17.4, 30.9 and 44.7 ns, a damped ring
with a period near 27 ns. The figure at ss_hot is then set by a slow drift
of a few tenths of a millivolt after 50 ns, with the output common mode and
CMG still settling (CM loop crossover near 10 MHz, svma_loop), and by the
DAC bottom plates, which are still 0.1 mV from their final value at the end
of period 1.


7.10.6 Figures
~~~~~~~~~~~~~~

The figures of e1 are given in the next table for the schematic (sch), the
extracted svma (ext) and the extracted integrator1 (int), each from the runs
named at the start of Section 7.10. The power is the svma_slew average over
its three periods.

================================  =========  =========  =========  =========  ===========
Figure                            tt         ss_hot     ss_cold    ff_cold    Limit
================================  =========  =========  =========  =========  ===========
int1_settle error_pct, sch        0.015      0.100      0.249      0.024      0.05
int1_settle error_pct, ext        0.057      0.076      0.236      0.049      0.05
int1_settle error_pct, int        0.040      0.057      0.138      0.030      0.05
int1_settle final_cm_mv, sch      5.9        6.3        19.2       6.7        30
int1_settle final_cm_mv, ext      9.5        9.8        26.8       14.0       30
int1_settle final_cm_mv, int      8.5        8.5        27.1       13.6
int1_settle overshoot_pct, sch    81         107        68         52
int1_settle overshoot_pct, ext    123        153        124        76
int1_settle overshoot_pct, int    131        160        131        82
svma_slew peak_ratio, sch         4.59       4.46       6.10       3.85       4
svma_slew peak_ratio, ext         4.55       4.32       6.07       3.16       4
svma_slew power_uw, sch           347.6      317.2      266.6      362.1
int1_noise inband_v2, sch         7.00e-11   8.74e-11   6.48e-11   5.04e-11   1.1e-10
int1_noise inband_v2, ext         7.23e-11   8.94e-11   6.74e-11   5.33e-11   1.1e-10
int1_noise flicker_share, sch     0.052      0.043      0.052      0.070      0.1
int1_noise flicker_share, ext     0.056      0.046      0.058      0.075      0.1
svma_loop diff_pm_deg, sch        60.9       66.9       62.7       51.6       45
svma_loop diff_pm_deg, ext        54.5       60.6       55.4       45.4       45
svma_loop cm_pm_deg, sch          73.7       76.8       78.7       69.6       45
svma_loop cm_pm_deg, ext          71.4       74.3       76.4       67.7       45
svma_loop decay_ns, sch           3.73       3.33       2.53       4.33       7 at ss_hot
svma_loop decay_ns, ext           5.22       4.82       3.83       5.90
svma_gain gain_db, sch            74.7       71.9       77.3       76.1       55
================================  =========  =========  =========  =========  ===========

svma_offset reads 4.27 mV at tt on the extracted svma (three sigma of 30
samples, against 3.96 mV for the schematic of Section 7.9.3). At ss_hot the
samples spread with a sigma of 1.57 mV about a mean of -0.36 mV, so the
three-sigma figure is -5.07 mV and signoff does not judge it, and the row is
missed there by 0.07 mV. The schematic reads 3.87 mV at ss_hot, with
its lowest mean minus three sigma at -3.95 mV. The power of the SVMA at tt rises
from 186.6 to 347.6 uW (svma_slew, schematic), so the modulator should read
about 624 uW against 900 uW. The convert bench was not run.

7.10.7 Open items and runs
~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows still missed by e1 are these:

- int1_settling at ss_cold on every level (0.14 to 0.25 %) and at ss_hot on
  the schematic (0.100 %) and the extracted svma (0.076 %). The ring is
  damped, and the rest is the slow settling of the output common mode
  after its dip of 80 to 130 mV, which a CM loop near 10 MHz leaves to the
  end of the phase.
- int1_settling_extracted at ss_hot (0.057 %) and ss_cold (0.138 %).
- svma_peak_current at ff_cold (3.85 on the schematic, 3.16 on the
  extracted svma). The equalizers are strongest at ff_cold, where their
  gates sit furthest from their channels. An NMOS equalizer on VCASN (x14)
  gives back 0.7 of the ratio but less than half the damping, so both
  halves need a gate that follows the mirror bias, not a rail.
- svma_offset at ss_hot by 0.07 mV on the extracted svma.

The diff margin at ff_cold is 45.4 deg on the extracted svma, at its row.
On the schematic, int1_settle, svma_slew, int1_noise, svma_loop and
svma_gain were run at every corner, and on the extracted svma int1_settle,
svma_slew, int1_noise and svma_loop at every corner, int1_settle of the
extracted integrator1 at every corner, and svma_offset at tt and ss_hot.
svma_noise, svma_gain on the extracted svma, resonator, phase_gen,
transfer, convert, agreement and the model bench were not run for e1. The
loads of svma_loop, svma_gain, svma_offset and svma_slew still carry the
wire estimates of Section 7.9.1, not the drawn loads of Section 7.10.1.

7.10.8 Noise by device
~~~~~~~~~~~~~~~~~~~~~~

The share of inband_v2 at tt held by each group of devices of the final
design (e1) is given in the next table, summed over the chopped windows of
the per-device output of int1_noise as in Section 7.9.4 (`signoff sim
signoff/chord.toml int1_noise --corner tt --schematic`, inband_v2
7.00e-11 V^2, referral 1.167). Section 7.7.2 gives the same table for the
first SVMA, whose NMOS mirror inputs held about half of 1.3e-9 V^2.

=========================================  ========  ========
Devices                                    Share     of which
                                                     flicker
=========================================  ========  ========
input pair on MT1, MI1 and MI2             28.9 %    0.0 %
NMOS mirror inputs MNAP, MNAN              15.3 %    3.3 %
summing-node and DAC switches              11.2 %    0.0 %
input pair on MT2, MI3 and MI4             9.6 %     0.0 %
PMOS mirror and outputs, MPAP to MPON      9.2 %     0.3 %
NMOS outputs MNOP, MNON                    8.4 %     1.6 %
PMOS flip MF1 to MF4                       7.3 %     0.0 %
input chopper                              3.8 %     0.0 %
NMOS mirror MNBP, MNBN, MNCP, MNCN         2.7 %     0.0 %
cascodes, tails, output chopper, rest      2.6 %     0.0 %
mirror equalizers MEQN, MEQP               1.1 %     0.0 %
=========================================  ========  ========

The input pairs now hold 38.5 % of the figure, more than any other group,
which is where the noise paragraph of CHORD architecture, Section 4 puts
it.

7.11 Peak ratio at ff_cold
--------------------------

svma_peak_current at ff_cold is the row that design e1 of Section 7.10 still
misses on the extracted svma (3.16 against at least 4). The attempts below
were made to bring it to 4.2 without losing the settling, the loop margins or
the noise of e1. None did, so e1 is kept unchanged, and the schematic and the
drawing of Section 7.10.4 stand.

The e1 figures were repeated with `signoff sim signoff/chord.toml svma_slew
--corner ff_cold`, `svma_loop --corner ff_cold` and `int1_settle --corner
ss_hot` and `--corner ss_cold` of the same configuration (extracted svma).
They read 3.16, 45.4 deg, 0.076 % and 0.236 % (final common mode 26.8 mV),
as in Section 7.10.6. Every attempt was then run on copies of those four
decks in which a script changed the lines of the extracted svma (trial
netlists), so the wiring of the drawn cell is kept and the changed device
carries the parasitics of the device it replaces.

7.11.1 Waveforms at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In svma_slew at ff_cold the largest OUTP current is a sink of 1,042.6 uA,
6.9 ns into the second step window (402.4 ns), against a quiescent supply
current of 329.6 uA. The largest OUTP source current is 693 uA. At the sink
peak XNP is boosted to 0.98 V while XNN sits at 0.66 V, against 0.71 V for
both at rest. The NMOS equalizer then has 1.32 V from gate to source and
0.33 V across its channel, so it takes current from the boosted node for as
long as the boost lasts. Without the equalizers XNP reaches 1.04 V and the
sink peak 1,335.6 uA. The flip nodes FP and FN are within 20 mV of each other
at the peak, so the PMOS equalizer costs the peak only through the earlier
part of the step.

7.11.2 Attempts
~~~~~~~~~~~~~~~

The attempts are given in the next table, svma_slew peak_ratio and
svma_loop diff_pm_deg at ff_cold and int1_settle error_pct at ss_hot and
ss_cold (final common mode in mV), all on trial netlists of the extracted
svma. C is MNCP and MNCN (2/1 in e1), an ideal source is a voltage source
from VSS inside the svma that stands for a bias node, and a dash means not
run.

=====  ========================================  =====  =====  ============  =====================
Trial  Change against e1                         Ratio  PM     ss_hot,       Why dropped
                                                        (deg)  ss_cold
=====  ========================================  =====  =====  ============  =====================
t0     none (e1)                                 3.16   45.4   0.076,        kept
                                                               0.236 (26.8)
t1     no MEQN                                   3.88   41.8   -             margin
t2     no MEQP                                   3.35   -      -             small gain
t3     no equalizers                             4.05   39.9   -             margin
t4     MEQP gate on VCASP                        3.32   44.1   -             margin
t5     MEQN 4/1 on VCASN, C 1.5/1                4.22   41.7   -             margin
t6     MEQN nfet_01v8_lvt 1/1 or 4/1 on VCASN    3.88   41.8   -             off, as t1
t7     MEQN 0.42/1                               -      47.9   -             ratio falls
t8     MEQN gate on an ideal 1.5 V               3.77   42.3   0.098         margin, settling
t9     MEQN 0.42/2 on an ideal 1.3 V             3.87   -      -             as t1
t10    MEQN 2/2 on an ideal 1.4 V                3.74   42.0   -             margin
t11    MEQN 4/2 on an ideal 1.4 V                3.60   42.2   -             margin
t12    MEQN 8/2 on an ideal 1.3 V                3.76   41.8   -             margin
t13    MEQN 2/2 on an ideal 1.55 V               3.25   45.0   -             no gain
t14    MEQN 4/2 on an ideal 1.5 V                3.06   45.4   -             no gain
t15    20 kOhm in place of MEQN                  2.90   46.3   -             ratio falls
t16    40 kOhm in place of MEQN                  3.36   44.2   -             margin
t17    C 1.5/1                                   3.40   45.4   0.090,        CM at ss_cold
                                                               0.230 (32.8)
t18    C 1/1                                     3.69   45.3   0.109,        settling, CM
                                                               0.245 (43.7)
t19    C 0.5/1                                   3.96   45.3   0.154,        settling, CM
                                                               0.602 (64.4)
t20    C 1/1, MEQP gate on VCASP                 3.89   43.9   -             margin
t21    C 1/1, MEQN 0.42/1.5                      3.42   46.2   -             ratio
t22    C 0.5/1, MEQN 0.42/1, MEQP on VCASP       3.34   46.5   -             ratio
t23    MNOP and MNON 40/0.5                      3.78   42.7   -             margin, cm_pm 63.4
t24    t23 with MPOP and MPON 67/0.35            3.19   41.7   -             margin
t25    t23 with MEQN 0.42/1                      3.12   45.5   -             ratio
t26    MNAP and MNAN 12/0.5                      3.37   43.6   -             margin, cm_pm 61.9
t27    MNAP and MNAN 20/0.5                      3.01   46.2   -             ratio
t28    MNBP and MNBN 80/0.5                      2.84   46.8   -             ratio
t29    MNBP and MNBN 48/0.5                      3.49   43.3   -             margin
t30    MI1 to MI4 64/0.5                         3.23   46.9   -             small gain
t31    t30 without MEQN                          3.93   43.2   -             margin
=====  ========================================  =====  =====  ============  =====================

At ff_cold VCASN is 0.99 V and VBN 0.72 V, only 0.28 V and 0.01 V above the
NMOS mirror nodes at rest (0.71 V), so an NMOS equalizer on either bias is
off at that corner (t5, t6), and the margin then falls to that of t1. VCASP
sits at 0.44 V and still leaves the PMOS equalizer 0.78 V of gate drive
against FP and FN at 1.22 V (t4).

7.11.3 Result
~~~~~~~~~~~~~

At ff_cold the peak ratio and the differential margin move together. The
NMOS equalizer holds 3.6 deg of the margin and costs 0.7 of the ratio, and
every change of its gate or size, including a gate on a fixed voltage that
lets it saturate (t10 to t14) and a plain resistor (t15, t16), lands on the
same line from (45.4 deg, 3.1) to (41.8 deg, 3.9). The equalizer's damping
of the boosted mirror node is what the margin needs, so a gate that
follows the mirror bias gives no ratio at an equal margin. Wider NMOS
outputs (t23) and other sizes of the mirror devices A and B (t26 to t29) lie
on the same line. Only a smaller C raises the ratio at an equal margin (t17
to t19), and it gives up settling at ss_hot and the common mode at ss_cold,
where the row of 30 mV is missed already at C = 1.5/1. With C at 1.5/1 and
MEQN 4/1 on VCASN (t5) the ratio reaches 4.22, but the margin falls to
41.7 deg.

The miss is therefore kept as an open item of e1, with this cause: the drawn
mirror nodes XNP and XNN carry enough wiring (Section 7.10.2) that the
margin at ff_cold needs the equalizer's damping, and that damping limits the
boost. The schematic reads 51.6 deg and 3.85 at ff_cold. Less wire on the
NMOS mirror nodes in the drawing, or a margin raised by another route, is
needed before the equalizer can be weakened. A lower crossover from a
narrower input pair (t30, t31) gives 1.4 deg, too little for that.

7.11.4 Runs
~~~~~~~~~~~

The e1 runs named at the start of Section 7.11 and the trial netlists of
Section 7.11.2 were run at ff_cold (svma_slew, svma_loop), ss_hot and
ss_cold (int1_settle), all with the extracted svma. The trials were not run
on the schematic, at tt or ss_hot for svma_slew, or on svma_loop at other
corners, and int1_noise, svma_gain, svma_offset and the extracted integrator1
were not run for them. Because no device of e1 changed, the schematic, the
layout, DRC and LVS were not rerun, and tests/faults/cmfb_source_tail.patch
still applies.

8. Decimator
============

The decimator (rtl/chord_decimator.sv) is a sinc3 filter by 128 that turns
DOUT into a 22-bit unsigned word at 50 kS/s for sky130_fd_sc_hd. DOUT high
counts 1 and low counts 0, so a word runs from 0 to 2^21 (2,097,152) and
mid-scale is 2^20. A signed reading would wrap full scale to -2^21, which is
finding R12 of the CHORD design review findings (Section 1).

8.1 Ports and timing
--------------------

The ports are given in the next table.

=====  =========  =====  ==================================================
Port   Direction  Width  Function
=====  =========  =====  ==================================================
clk    input      1      modulator clock, 6.4 MHz, rising edge active
rst    input      1      synchronous reset, active high
dout   input      1      modulator decision, sampled on the rising edge
word   output     22     unsigned sinc3 sum, 0 to 2,097,152
valid  output     1      high for one clock when a new word is present
=====  =========  =====  ==================================================

A frame is 128 decisions, and the first frame starts with the decision
taken on the second rising edge after RST falls. word and valid change on
the rising edge after the one that takes the last decision of a frame. With
DOUT held high the words after reset are 357,760, 1,755,776 and then
2,097,152, and with DOUT held low every word is 0.

8.2 Structure
-------------

Three integrators run at the clock rate and three combs at the output rate,
all in 22-bit modular arithmetic, which holds the whole range of the word.
The integrator sums are chained within one clock, so the next value of the
third integrator already includes the decision being taken, and the tap
takes it on the 128th edge of each frame. The combs work on the next edge
from the tap and their own delay registers, and load the word.

The register idle is RST delayed by one edge, and it clears every other
register. RST falls 3 ns before a rising edge and the modulator's first
decision comes at the falling edge after it, so the first edge that sees RST
low must take nothing. idle is still high at that edge, and accumulation
starts at the next one, so an unknown DOUT never enters an integrator, where
it would never clear. The rst port drives the idle flip-flop alone, which
keeps the 3 ns budget of RST easy to meet. The block holds 186 flip-flops.

8.3 Bench
---------

The bench (tb/decimator_tb.sv, run by tb/run.sh) drives the model
(chord_model) and the decimator from one clock and one RST. It computes its
own reference from the decisions that it samples: at the end of each frame it
forms the weighted sum of the last 384 decisions with the sinc3 weights
(three boxcars of 128 convolved), with decisions before reset taken as 0.
Decisions are sampled on the rising edge from the second edge after RST
falls, and the outputs on the falling edge. One failure is counted for each
word that differs from its reference, each word with no reference, each
reference with no word within 4 clocks, each unknown decision and each word
short of the case's count. The constant cases drive DOUT unknown until the
first falling edge after RST falls, as the model does, and also compare every
word with the exact values of Section 8.1. In Icarus every bit of word and
valid is checked for x or z at every falling edge from the first rising edge
after RST falls.

The cases are given in the next table. The tone (-6 dBFS) lies on bin 25 of
a 256-word record.

=====  =======================================  =====  ==================
Case   Stimulus                                 Words  Simulators
=====  =======================================  =====  ==================
tone   +amp=0.4 +freq=4882.8125 +seed=1         64     Icarus, Verilator
dc     +vin=0.4 +seed=1                         64     Icarus, Verilator
high   DOUT held high                           16     Icarus, Verilator
low    DOUT held low                            16     Icarus, Verilator
reset  tone, RST raised again after 20 words    48     Icarus
=====  =======================================  =====  ==================

`signoff sim signoff/chord.toml decimator --corner tt`, with the model of
Section 6, gave icarus_failures = 0, verilator_failures = 0 and
reset_unknowns = 0 in 17 s. In a copy of the bench that prints its words
(Icarus), words 3 to 12 at +0.4 V lay between 1,572,651 and 1,572,708,
against 1,572,864 for an ideal +0.4 V.

To check that the bench sees a wrong decimator, four slips were put by hand
into a scratch copy of the RTL and run through tb/run.sh with the same
model (the first model and the one of Section 6 gave the same counts). The failures of each are given in the next table. Verilator has no
unknown, so there the first slip only shifts every frame by one decision,
which DOUT held low cannot show.

=================================================  ======  =========  ============
Slip                                               Icarus  Verilator  Unknown bits
=================================================  ======  =========  ============
first edge after RST falls accumulated             208     119        569,536
frame tap one decision early                       167     119        0
third integrator adds the old second integrator    167     119        0
combs signed and the word clamped at zero          14      14         0
=================================================  ======  =========  ============

The last slip is the planted fault tests/faults/word_signed.patch. Its 14
failures are all in the constant-high case, words 3 to 16, where the word is
full scale. The tone and the +0.4 V input never reach full scale, as the
design review expects.

8.4 Flow
--------

flow/run.sh takes the RTL through the stock OpenROAD flow on sky130hd
(flow/config.mk) into build/flow, with the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty of sky130_fd_sc_hd as its two corners. The SDC
(flow/chord_decimator.sdc) gives the values in the next table.

========================  ================================================
Constraint                Value
========================  ================================================
Clock                     156.25 ns, uncertainty 0.2 ns setup, 0.05 ns hold
Derate                    0.95 early, 1.05 late
dout                      0 to 20 ns after the falling edge
rst                       153.25 ns after the rising edge at most, and at
                          least half a period, since it moves nowhere else
word, valid               output delay 30 ns at most, 0 ns at least
========================  ================================================

Timing repair after the clock tree runs from flow/post_cts.tcl, which sources
the SDC again with the clocks propagated. HOLD_SLACK_MARGIN and
SETUP_SLACK_MARGIN are 0.1 ns. After the flow, one OpenROAD session reads
6_final.odb and its SPEF at both corners, takes the worst setup and hold
slack at each and runs check_antennas, and the routing DRC count comes from
the detailed router's report. The script exits 1 when the flow fails or a
figure can't be read.

The flow attempts are given in the next table (`bash flow/run.sh` on 8
cores, figures worst over both corners).

=======  ===========================  ======  ======  ==========  ========  =========
Attempt  Change                       Setup   Hold    Violations  Wall      CPU
=======  ===========================  ======  ======  ==========  ========  =========
1        utilisation 35 %, density    3.00    0.209   0           4 m 35 s  16.1 min
         0.55, default pins
2        pins on top and bottom       2.99    0.209   0           2 m 32 s  7.4 min
         edges only
=======  ===========================  ======  ======  ==========  ========  =========

In the first attempt a word pin on the right edge sat against a VSS via
stack on met3, and two metal spacing violations held the detailed router for
27 iterations (163 s on 8 threads, and 11 min under `signoff sim`, which ran
it on one thread). With the pins on the top and bottom edges the router
converged in 4 iterations. The worst setup path in both attempts is the rst
port to idle at the fast corner, inside its 3 ns budget, and the worst hold
path is bit 0 of the frame counter at the fast corner. Register-to-register
paths have about 139 ns of setup slack, and DOUT to the tap about 43 ns at
the slow corner.

`signoff sim signoff/chord.toml flow --corner tt` on the second attempt gave
setup_slack_ns = 2.99, hold_slack_ns = 0.209 and violations = 0 in 2 m 58 s
of wall time and 2.8 min of CPU time, on one thread. The placed design area
is 12,271 um2 at 40 % utilisation.
