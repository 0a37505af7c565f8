=============================
CHORD design review findings
=============================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had no part in it
and read only the specification and the plan. Each finding below was worked
from a concrete failing case, the plan was changed, and a bench or run now
covers it. The table lists the failing case, its severity, the fix and the
check.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The capacitive CMFB drives the tail that sets the source current, so a
       +10 mV common-mode error grows each phase; a bench that reads only the
       phase margin can print 180 degrees and pass.
     - blocks rows
     - The CMFB drives the sink-side tail MT2, so a rising output common mode
       raises the sink current.
     - svma_loop checks the sign of both return ratios at 10 Hz and fails a
       margin over 180 degrees (row svma_cm_stability); the planted fault
       cmfb_source_tail of the modulator's configuration must fail that row;
       transfer headroom rows.
   * - R2
     - The SVMA turns off and its outputs precharge on the fall of P2, so
       charge leaves Ci1 through Cs1 (1.8 % a cycle costs 3.5 dB SQNR).
     - blocks rows
     - The SVMA is on from the hold release to the fall of P2D; the hold
       starts with P1, after P2 and P2D have fallen.
     - phase_gen prints pre_gap_ns, the fall of P2 or P2D to the start of
       the hold, at every corner (row precharge_gap); convert and transfer.
   * - R3
     - Cg switched like Cs1 gives +g, 80.8 dB SQNR, and no DC row sees it.
     - blocks SNDR, silent
     - Cg is cross-coupled: CgP samples Y2P and is dumped into SN.
     - The resonator bench measures g and a1 with their signs (row
       resonator, every corner, schematic and extracted integrator1). The
       model bench takes g with its sign into the sndr row and prints it
       (row model_resonator, 4e-4 to 8e-4), and the planted fault
       resonator_own_side dumps Cg into its own side, which turns g to
       -5.7e-4 to -6.8e-4 and fails model_resonator at every corner. With
       noise at zero the model's SNDR falls from 88.5 to 80.8 dB at tt
       (design notes 7.5).
   * - R4
     - A PMOS input pair at a 0.9 V summing node needs 0.87 V at ss_cold and
       1.62 V, and half the amplifier is off.
     - blocks rows
     - Low-Vt NMOS input pairs only, summing nodes at VCMI = 1.1 V.
     - svma_gain, svma_peak_current and int1_settling at ss_cold, on the
       extracted svma.
   * - R5
     - At ss_hot the first integrator settles to 0.2 to 0.9 % with 1 kOhm
       switches and the DAC step.
     - blocks int1_settling
     - Budget at ss_hot, summing-node switch below 250 Ohm.
     - int1_settle at every corner (row int1_settling); tgate row
       summing_switch.
   * - R6
     - The SVMA on with Ci1 alone (74 to 78 ns) crosses near 220 MHz at
       ff_cold.
     - loses margin
     - The tail switches close with the whole load attached.
     - EN rises at the hold release, after P2 and P2D (phase_gen prints
       en_lag_ns); int1_settle at ff_cold; svma_loop at the
       integration-phase load.
   * - R7
     - Mid-rail switches at ss_cold: the low-Vt NMOS is off at 0.9 V and the
       PMOS has 0.13 V of overdrive.
     - loses margin
     - Summing-node switches at VCMI; input switches sized at 0.9 to 1.0 V.
     - tgate prints the unit on-resistance at 0.5, 0.9, 1.1 and 1.3 V at
       every corner (rows input_switch, summing_switch); transfer at ss_cold.
   * - R8
     - Peak-current points in the plan missed the 4x limit before bias
       branches were counted.
     - blocks a row
     - Class-AB index set by A/C with every SVMA branch counted.
     - svma_slew at every corner (row svma_peak_current).
   * - R9
     - Amplifier noise grows with the output mirror ratio and the flicker
       share leaves 0.9 dB SNDR margin.
     - loses margin
     - Cs1 5 pF, Ci1 15 pF, a flicker line in the budget; the model takes
       noise from .noise.
     - The model bench prints kT/C, the SVMA's white floor and its chopped
       flicker, each an estimate from .noise, and takes their sum into the
       sndr row at every corner. The white floor (about 38 nV/rtHz at tt)
       leads, and the row is pending.
   * - R10
     - Five serial 256-cycle runs make one transfer bench 25 to 75 minutes a
       corner.
     - misses CI aim
     - The five points are points of one bench, run side by side.
     - Design notes 4.2 records the CPU time of each part from the
       sign-off run.
   * - R11
     - Bookkeeping errors in the power, swing and Cg figures of the plan.
     - cosmetic
     - Figures corrected (616 uW, +-0.34 V and +-0.28 V, g = 6.3e-4).
     - convert power row; transfer headroom rows; int1_settle steps to
       +-0.67 V.

2. Second reading
=================

A second reading of the plan found two more cases by hand calculation.
Both hold for the plan and are kept here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A sinc3 by 128 has a gain of 2^21. With v = +-1 and a signed 22-bit
       word, a saturated pixel (DOUT high for more than 382 samples) gives
       +2097152, which wraps to -2097152, so the brightest pixel reads as the
       darkest.
     - wrong output at full scale
     - The decimator counts DOUT high as 1 and low as 0 and gives an unsigned
       word from 0 to 2^21 in 22 bits.
     - The decimator bench (Icarus and Verilator) checks a DOUT held high
       (357760, 1755776, then exactly 2097152) and held low (0) beside the
       tone and the +0.4 V input. The planted fault word_signed of the
       modulator's configuration reads the word as signed and must fail
       decimator_icarus.
   * - R13
     - A 9.5 fF stray from Cg's switched plate to the opposite Cs1 top plates
       cancels g. SQNR falls to about 85.2 dB and SNDR to 83.9 dB, while LVS
       and every row that compares the extracted cell with itself pass.
     - blocks SNDR, silent
     - g, with its sign, is measured on the extracted integrator1 at every
       corner and held to 4e-4 to 8e-4 in its analog configuration.
     - Row resonator_extracted of the integrator1 configuration (extracted,
       every corner, 6.5e-4 to 7.4e-4), beside row resonator on the
       schematic level.

3. First simulation of the whole circuit
========================================

The first transistor build showed that the settling budget was linear.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Each phase 2 starts from outputs at VCM while the DAC step lands on
       floating outputs, so the summing nodes jump about 1 V differential
       and the SVMA slews at its class-AB peak every cycle. A core with
       B/C = 63, A much smaller than B + C and non-cascoded boosters
       overshoots and rings near 30 MHz.
     - blocks rows
     - A = B + C with a moderate B/C, a short class-AB core, tails on before
       the DAC step, damping judged at the peak.
     - int1_settle at every corner prints error, overshoot and summing-node
       excursion and runs v opposite to u (rows int1_settling and
       int1_settling_extracted); transfer headroom rows. The overshoot is
       still 230 to 300 %, and A = B + C was not adopted (pending).

4. Review of the revised plan
=============================

The revised plan was read again, with hand cases and behavioural runs of
the loop equations. Five findings held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - At 1.62 V, +0.6 V input and v = -1, the bottom plates step 1.4 V
       differential and the floating outputs follow through Ci1 to 0.09 to
       0.19 V from VDD, however well the SVMA is damped.
     - blocks int1_headroom
     - Outputs and CMFB capacitors held at VCM from P1 until about 1 ns
       after P2D rises; the tails close at the release.
     - Transfer int1_headroom at every corner; phase_gen rows
       hold_release (at least 0.5 ns after P2D rises) and precharge_gap.
   * - R16
     - At 48 degrees the loop decays at half its crossover, and the 65 ns
       phase with P2D 3.5 ns late leaves less time than the settling needs.
     - blocks int1_settling
     - Decay time constant of 7 ns or less at ss_hot; hold release to P2
       fall of 63 ns or more at ss_hot.
     - int1_settle at every corner; phase_gen row hold_window (at least
       63 ns at every corner); svma_loop prints decay_ns.
   * - R17
     - A 0.15 um, 5 um^2 core device adds about 31 times an input device's
       flicker, which costs about 7 dB of SNDR.
     - blocks sndr
     - Core lengths the shortest that keep the whole SVMA's flicker from
       .noise inside its line; chopping at fs/2 as the fallback.
     - svma_noise prints the whole SVMA's flicker from .noise (row
       svma_flicker, pending at about 500 times the line), so the
       integrator is chopped at fs/2; the flicker folded into the band
       (chopped_flicker_v2) is 2.4 to 4.1 times the line, and the model
       bench takes it into the sndr row (pending).
   * - R18
     - The peak-ratio design point sits on its own bound while the first
       build realised about half of its Equation (3) peak.
     - blocks svma_peak_current
     - A bound near 7 so that 4 holds at ss_hot.
     - svma_slew at every corner (row svma_peak_current, 4.28 at ss_hot on
       the schematic).
   * - R19
     - 25 runs of 256 cycles at 6.3 CPU-minutes take about 109 minutes on
       a 2-core machine before the model's own runs.
     - risks landing
     - 256-cycle run budgeted at 4 CPU-minutes and the whole test at about
       200 CPU-minutes.
     - CPU of each bench in design notes 4.2; the 256-cycle runs take
       chgtol = 3e-15 and xmu = 0.4 at a 2 ns step limit (design notes
       4.3).

5. Review of the drawn design
=============================

With the first integrator drawn and the model and decimator built, the
whole design was read again. The noise, the int1_settle waveform at ss_hot
and the CI time were measured afresh.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The model took the SVMA's open-loop white floor over 1/(4 tau1),
       with tau1 from the large-signal tail, and left out the flicker
       shoulder above the band. A .noise run of the closed phase-2
       integrator reads 2.7 times that power, so the SNDR is several dB
       below the model's figure.
     - blocks sndr, silent
     - Noise budgeted, measured and modelled as the charge that the first
       integrator keeps at the end of phase 2, with a line of 1.1e-10 V^2
       in band.
     - int1_noise at every corner, met on the quieter SVMA (7.2e-11 to
       8.9e-11 V^2, extracted svma, sign-off run of 1a7150a); the model
       bench takes noise1 from it (design notes 7.3 and 7.7), and the sndr
       row is met at every corner (85.3 to 86.8 dB).
   * - R21
     - The NMOS half of the SVMA holds nearly all the noise (mirror inputs
       about half, much of it flicker; PMOS flip a fifth), and the flicker
       corner lies above fs/2.
     - blocks sndr
     - Small K, input pairs in moderate inversion, core and flip at lower
       gm/Id, CL larger where power allows.
     - The breakdown by device at tt before (design notes 7.7) and after
       the redesign (7.9.4); rows int1_noise and int1_flicker_share, met at
       every corner (flicker share 0.046 to 0.075).
   * - R22
     - The hold does not hold: at ss_hot the outputs move 0.45 to 0.68 V a
       side within 2 ns of the DAC edge with the SVMA off, so the SVMA
       wakes at its class-AB peak.
     - blocks int1_settling, int1_headroom
     - The hold keeps each output inside the swing budget; see R26.
     - Sixteen output hold switches a side at the integrator outputs and EN
       rising with P2 (design notes 1.11, 2.3); int1_settle prints
       hold_excursion_v at every corner (0.09 to 0.18 V in the sign-off run
       of 1a7150a). The rows int1_settling and int1_headroom are still
       pending.
   * - R23
     - The mirror node stays boosted 6 to 8 ns after the error reverses, so
       the output overshoots by 80 to 180 % and its common mode ends 80 to
       90 mV under VCM.
     - blocks int1_settling, int1_headroom
     - Mirror nodes at rest within about 2 ns of the error reversing;
       output common mode within 30 mV of VCM at the end of phase 2.
     - Mirror equalizers (design notes 7.10); int1_settle prints
       overshoot_pct and final_cm_mv at every corner, and the row
       int1_common_mode is met (9.5 to 26.8 mV). The 2 ns recovery rule is
       still missed (pending item int1_large_signal_rules).
   * - R24
     - CI took 245 to 281 CPU-minutes, at least 123 minutes on a 2-core
       machine against CI's 120, and the resonator fault reran the model
       bench with its 256-cycle run at every corner.
     - blocks landing
     - .ci/run budgeted at 150 CPU-minutes; each fault aimed at the
       shortest bench that catches it.
     - The CI budget of design notes 4.2, built from the measured CPU of
       each bench, and the CPU total and two-core wall time of the
       clean-clone run (202 CPU-minutes on 8 cores, 114 minutes on 2);
       still over 150, so the budget is on the pending list.
   * - R25
     - At K = 2 and B/C = 15 the peak-current bound of Equation (3) is 3.2,
       under the row before any loss.
     - blocks svma_peak_current
     - K and B/C chosen together for a bound near 7.
     - svma_slew at every corner (row svma_peak_current): K = 2.06 (NMOS)
       and 1.65 (PMOS) give 4.3 to 6.1 at tt, ss_hot and ss_cold, and 3.16
       at ff_cold, where the mirror equalizers cost the ratio (pending,
       design notes 7.11).

6. Review of the plan after the drawn design
============================================

The rewritten plan was read once more against the drawn design. Five findings held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - A hold that keeps the outputs within 50 mV through the DAC edge
       needs switches of 5 to 19 Ohm and 6 to 14 pF of switched gate, and
       even a perfect hold leaves the islands displaced by the state.
     - blocks power or int1_settling
     - The hold keeps the outputs inside the swing budget, the DAC edge
       settles to three time constants before the release, and the
       overshoot is left to the mirror recovery.
     - int1_settle prints the output excursion from the DAC edge to the
       release (hold_excursion_v, 0.09 to 0.18 V). The DAC edge settles to
       about one time constant at the release, which the pending item
       int1_large_signal_rules records.
   * - R27
     - A small K is undone by the mirror's boost, and a strong-inversion
       core at K = 2 cannot reach a peak ratio of 4 at 1.62 V.
     - blocks svma_peak_current or sndr
     - Noise budgeted on the measured gain from the input pairs to the
       outputs; mirror and output devices where their peak fits.
     - svma_loop prints gm_ratio, Gm over one input device's gm (2.9 to 3.4
       at the four corners against 7.0 to 7.1 before the redesign);
       int1_noise and svma_slew at every corner.
   * - R28
     - Besides the resonator fault the plan named no CPU saving, and a
       fault aimed at the model's sndr reruns the 256-cycle transistor run
       at every corner.
     - blocks landing on 2 cores
     - The model bench is split into a short model bench and an agreement
       bench, and the resonator fault aims at the g that the model takes.
     - model and agreement benches (design notes 7); fault
       resonator_own_side on row model_resonator; CPU of each bench in
       design notes 4.2.
   * - R29
     - The chopper carries the SVMA's gate charge from one island to the
       other every cycle, so referring the stored charge by (Cs1 + Cp)/Cs1
       reads the noise about 1.4 times low.
     - loses margin, silent
     - int1_noise refers the density of x by (Cs1 + 2 Cgate)/Cs1 with
       Cgate from the operating point.
     - int1_noise prints its referral at every corner (1.165 to 1.222, the
       carried capacitance of the chopper switches included); two
       confirming transients in design notes 7.7.
   * - R30
     - A 300 kHz flicker corner asks five times more than the fs/2 chop
       needs, and done by area it breaks the 2 ns recovery rule.
     - loses margin
     - int1_noise prints the chopped flicker share of its figure, held
       under 10 %.
     - Row int1_flicker_share at every corner, met (0.046 to 0.075).
