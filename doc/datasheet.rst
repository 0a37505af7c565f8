================
CHORD datasheet
================

CHORD is a second-order, single-bit, switched-capacitor delta-sigma
modulator in SKY130 for the column converters of an infrared line-scan
camera. It samples at 6.4 MHz with an oversampling ratio of 128, so its band
is 25 kHz, and takes a 1.6 Vpp differential full scale from bench references.
Its first integrator is a switched-opamp stage around a class-AB switched
variable-mirror amplifier (SVMA), which draws its peak current only while it
slews, is cut off in phase 1 and is chopped at fs/2 while it is off. The
second integrator uses a folded-cascode OTA with switched-capacitor
common-mode feedback, the quantizer is a StrongARM comparator with an SR
latch, and a sinc3 decimator by 128 gives an unsigned 22-bit word at
50 kS/s.

Every figure below names the run that made it and says whether it comes
from the schematic, the extracted layout or the model. The sign-off run is
the three `signoff run` calls of `make test` at commit 1a7150a (2026-12-24),
in which svma is the extracted layout, integrator1 is extracted whole in its
own configuration, and every other block is its schematic. Rows that are not met
are listed in Section 10 with their causes.

1. Operation
============

The loop is a feedback structure with a local resonator. One clock cycle
does the update below, with the input u and the decision v normalised to
full scale (u = VIN / 0.8 V, v = +1 or -1).

=======  ===============================================================
Phase    Update
=======  ===============================================================
1        y2 += a2 y1 - b2 v, then the comparator decides v = sign(y2)
2        y1 += a1 (u - v) - g y2
=======  ===============================================================

The coefficients are set by capacitor ratios, given in the next table with
the values measured by the model bench at tt (schematic levels, extracted
svma).

===========  ==========  ==========  ==========================================
Coefficient  Design      Measured    Capacitors a side
===========  ==========  ==========  ==========================================
a1           1/3         0.3313        Cs1 10.0 pF over Ci1 30.0 pF
a2           0.3         0.2998        Cs2 0.3 pF over Ci2 1.0 pF
b2           0.1         0.1001        Cd2 0.1 pF over Ci2 1.0 pF
g            6.3e-4      5.86e-4         Cg 19 fF, cross-coupled, over Ci1
===========  ==========  ==========  ==========================================

The SVMA is on (EN) from the rise of P2 to the fall of P2D, so it wakes
while its outputs are still held. The outputs are held at VCM by switches
at the integrator's outputs until 0.8 to 2.1 ns after P2D rises, through the
edge of the feedback DAC. While the SVMA is off its common-mode capacitors
are held at VCM, and the chopper swaps its input and output connections
every other period, between the fall of EN and the start of the hold.

2. Pins
=======

The modulator's pins are given in the next table.

=======  =========  ==========================================================
Pin      Direction  Function
=======  =========  ==========================================================
VDD      supply     1.62 to 1.98 V
VSS      supply     0 V
INP      input      VCM + VIN/2, VIN from -0.8 to +0.8 V differential
INN      input      VCM - VIN/2
VREFP    input      1.3 V from the bench
VREFN    input      0.5 V from the bench
VCM      input      0.9 V, common mode of the integrator outputs
VCMI     input      1.1 V, common mode of the first summing nodes
IREF     input      10 uA from a bench source to VDD
CLK      input      6.4 MHz, 50 % duty; phase 1 while high
RST      input      high clears Ci1 and Ci2; the first decision follows its fall
DOUT     output     bitstream, high for v = +1, valid from the fall of CLK
=======  =========  ==========================================================

The decimator's ports are given in the next table.

=====  =========  =====  ==================================================
Port   Direction  Width  Function
=====  =========  =====  ==================================================
clk    input      1      modulator clock, 6.4 MHz, rising edge active
rst    input      1      synchronous reset, active high
dout   input      1      modulator decision, sampled on the rising edge
word   output     22     unsigned sinc3 sum, 0 to 2,097,152
valid  output     1      high for one clock when a new word is present
=====  =========  =====  ==================================================

3. Operating conditions
=======================

The corners at which every row is judged are listed below. Resistors and
capacitors are at the extreme that matches the process corner.

=========  =======  ======  =======  ===========
Corner     Process  VDD     Temp.    Passives
=========  =======  ======  =======  ===========
tt         tt       1.8 V   27 C     typical
ss_hot     ss       1.62 V  85 C     high
ss_cold    ss       1.62 V  -40 C    high
ff_cold    ff       1.98 V  -40 C    low
=========  =======  ======  =======  ===========

The bench drives CLK, RST and the inputs through 50 Ohm with 0.5 ns edges,
and IREF from a current source with 10 MOhm in parallel. DOUT drives 50 fF.

4. Rows at every corner
=======================

The next table gives every row of the specification and of the project's own
configurations at each corner, with the smallest margin to its limit over
the corners (negative where the row is missed). Rows at several inputs give
the worst input at each corner, and mismatch rows give three sigma of their
fixed-seed samples at tt. The Netlist column says what was simulated: in the
chord configuration svma is extracted and every other block is its
schematic (signoff labels that configuration "schematic"), and "layout"
marks the svma and integrator1 configurations, which are extracted whole.
Model rows come from the model with parameters measured on those netlists.

.. include:: results.rst

5. Modulator performance
========================

The model bench measures each parameter of the loop model at its corner
from short transistor runs and runs the model for 2^17 decisions with a
-6 dBFS tone in bin 101 (4.93 kHz). The agreement bench compares the model
with the transistor modulator over 256 cycles at +0.4 V, with a1, g, a2 and
b2 from its own short runs. Their figures in the sign-off run (extracted
svma) are given below. Noise terms are estimates from
.noise, because ngspice's devices are silent in transient, and each is the
input-referred variance per sample. The first integrator's term is the
in-band noise of the closed phase-2 integrator after the fs/2 chop
(int1_noise), spread as white noise with the same in-band power, plus the
phase-1 kT/C of Cs1.

==========================  ==========  ==========  ==========  ==========  ==============================================
Parameter                   tt          ss_hot      ss_cold     ff_cold     Source
==========================  ==========  ==========  ==========  ==========  ==============================================
SVMA gain (dB)              74.6        71.9        77.2        76.0        svma_gain
First slew (V/us)           334         290         397         303         svma_slew, steepest output slope
First settling error (%)    0.057       0.076       0.236       0.049       int1_settle, in 68 ns
First time constant (ns)    9.11        9.47        11.24       8.92        from that error at that slew
a1                          0.3313      0.3314      0.3316      0.3313      resonator
g                           5.86e-04    6.51e-04    6.80e-04    5.35e-04    resonator, positive when cross-coupled
OTA gain (dB)               69.3        67.3        69.4        69.6        ota2_loop
Second slew (V/us)          42.7        37.7        37.8        48.2        ota2_loop
Second time constant (ns)   4.07        4.14        4.02        4.11        ota2_loop, error in 60 ns
a2                          0.2998      0.2996      0.2998      0.2998      int2_coeff
b2                          0.1001      0.1000      0.0999      0.1002      int2_coeff
Phase-2 noise, band (V^2)   7.23e-11    8.94e-11    6.74e-11    5.33e-11    int1_noise, chopped band at the input
Referral factor             1.190       1.165       1.179       1.222       int1_noise, (Cs1 + 2 Cgate)/Cs1
kT/C of Cs1 (V^2)           8.33e-10    8.81e-10    5.74e-10    7.36e-10    int1_noise, phase 1, per sample
First noise (uV rms)        100         111         96          87          band figure times OSR, plus kT/C
Second noise (uV rms)       214         213         162         199         ktc_noise, Cs2 referred to y1
Comparator offset (mV)      8.06        8.77        7.80        7.67        comparator_offset, 8 samples
SNDR, noise off (dB)        88.35       88.29       88.17       88.67       model
SNDR (dB)                   86.79       85.28       86.63       85.81       model, limit 84
Mean, model                 0.4922      0.5000      0.5000      0.5000      agreement, 256 cycles at +0.4 V
Mean, transistors           0.4922      0.4922      0.5000      0.5000      agreement, convert deck, 256 cycles
Agreement (% FS)            0.00        0.39        0.00        0.00        limit 1.0
==========================  ==========  ==========  ==========  ==========  ==============================================

The model agrees with the transistors within one count at every corner,
and the SNDR meets its 84 dB row at every corner with 1.3 to 2.8 dB of
margin. With the noise terms at zero the same records give 88.2 to 88.7 dB,
so the first integrator's noise (5.3e-11 to 8.9e-11 V^2 in band against its
1.1e-10 V^2 line) and the Cs2 kT/C take 1.5 to 3.0 dB. The first
integrator's settling error enters the model as its time constant, which
at ss_cold (11.2 ns) is the longest.

6. Power
========

The power at tt is given by block in the next table. The total comes from
the convert bench (schematic, extracted svma, 256 cycles at +0.4 V), and the
blocks from their own benches in the same run, so the parts need not add
up to the total exactly.

=====================  ==========  ===============================================
Block                  Power       Run
=====================  ==========  ===============================================
SVMA                   375 uW      svma_slew, over its on and off phases
Second-integrator OTA  104 uW      ota2_loop, 57.6 uA at 1.8 V
Phase generator        200 uW      phase_gen, with the doubled switch loads
Bias                   64 uW       bias_start, 35.4 uA at 1.8 V
Comparator             2.5 uW      comparator
Whole modulator        645 uW      convert, supply and references, limit 900 uW
=====================  ==========  ===============================================

7. Decimator
============

The decimator sums DOUT high as 1 and low as 0, so its word is unsigned: a
DOUT held high gives exactly 2,097,152 from the third word after reset (the
first two are 357,760 and 1,755,776), a DOUT held low gives 0, and
mid-scale is 2^20. A frame is 128 decisions, and the first frame starts
with the decision taken on the second rising edge of clk after rst falls,
so the unknown DOUT before the first decision never enters an integrator.
word and valid change on the rising edge after the one that takes the last
decision of a frame.

The decimator's bench runs it around the loop model in Icarus and
Verilator and checks every word against a reference sum computed in the
bench, for the -6 dBFS tone, +0.4 V, DOUT held high and DOUT held low. Its
figures and those of the stock OpenROAD flow (sky130hd, slow and fast
corners, 5 % derate) in the sign-off run are given below.

=====================================  ==========  ==========
Figure                                 Value       Limit
=====================================  ==========  ==========
Word mismatches, Icarus                0           0
Word mismatches, Verilator             0           0
Unknown output bits after reset        0           0
Worst setup slack (fast corner)        2.99 ns     >= 0
Worst hold slack (fast corner)         0.209 ns    >= 0
Routing and antenna violations         0           0
=====================================  ==========  ==========

8. Curves
=========

The first integrator's response to steps of +0.47, +0.67 and +0.20 V
differential is shown at each corner below (int1_settle, extracted svma,
rerun by `make plots` at the commit of the sign-off run).

.. image:: int1_step.png

The five-point DC transfer of the transistor modulator is shown below
(transfer, 256-cycle means from the sign-off run).

.. image:: transfer.png

The model's output spectrum at tt, with the parameters measured in the
sign-off run and the -6 dBFS tone, is shown below.

.. image:: model_spectrum.png

9. Layout
=========

svma and integrator1 are drawn by one Magic script. integrator1 places the
svma beside its switches and a common-centroid array of Cs1, Ci1 and Cg for
both sides with dummy units on its edge. Both cells are clean in DRC and
match their schematics in LVS. Their sizes from the sign-off run are given
below.

======================  ==============  ================
Cell                    Area            Wiring
======================  ==============  ================
svma                    29,243 um^2     2.41 pF
integrator1             319,343 um^2    15.97 pF
======================  ==============  ================

.. image:: svma_layout.png
   :width: 45 %

.. image:: integrator1_layout.png
   :width: 45 %

10. Open items
==============

The rows below are not met in the sign-off run. Each is listed in the
project's pending list with its cause and the attempts made, which the
design notes record.

==========================  ======================  =========  =============================================================
Row                         Worst                   Limit      Cause
==========================  ======================  =========  =============================================================
int1_settling               0.236 %, ss_cold        0.05 %     slow common-mode recovery after the output CM dip
int1_settling_extracted     0.138 %, ss_cold        0.05 %     the same, with the whole cell's wiring
int1_headroom               0.178 V, ss_cold        0.3 V      the output swings past its final value after the hold release
svma_peak_current           3.16, ff_cold           4          the mirror equalizers take current from the boosted node
transfer_decisions          1, ss_cold (2 points)   0          large y2 at the decision, the signature of the solver latch flip
==========================  ======================  =========  =============================================================

The stretch row sndr_stretch reads 86.8 dB at tt against 90 dB, which no
second-order single-bit loop at OSR 128 reaches, and the stretch row
svma_offset is met at 4.27 mV (three sigma of 30 samples at tt). The
planted resonator fault is caught by the model's g (model_resonator),
which it turns negative at every corner. Outside CI, the svma_gain row
reads 69.8 dB at ff, 85 C and 1.62 V with low passives
(doc/crossings.rst), where the earlier SVMA read 54.4 dB. At the crossings
int1_settling reads 0.243 % at ss, -40 C and 0.107 % at ss, 85 C (both at
1.62 V with low passives), and svma_peak_current 3.76 at ff, 85 C and
1.62 V (schematic), which the pending list also holds.
