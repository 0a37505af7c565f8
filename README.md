# CHORD

CHORD is a second-order, single-bit, switched-capacitor delta-sigma modulator
in SKY130 for the column converters of an infrared line-scan camera. It
samples at 6.4 MHz with an oversampling ratio of 128 (25 kHz band), takes a
1.6 Vpp differential full scale and runs from 1.62 to 1.98 V over -40 to
85 C. Its first integrator is a switched-opamp stage around a class-AB
switched variable-mirror amplifier (SVMA), which draws its peak current only
while it slews and is cut off in its idle phase. The SVMA is chopped at fs/2
while it is off, which moves its flicker and offset out of the band. The
second integrator uses a folded-cascode OTA with switched-capacitor
common-mode feedback, the quantizer is a StrongARM comparator with an SR
latch, and the phase generator and bias distribution are built from
transistors. A sinc3 decimator by 128 in SystemVerilog turns DOUT into an
unsigned 22-bit word at 50 kS/s, and a timed real-number SystemVerilog model
of the loop gives the SNDR from parameters measured on the transistors. The
datasheet is doc/datasheet.rst.

## 1. Block diagram

The loop is a feedback structure with a local resonator, shown below.

```
            Cs1 (a1 = 1/3)             Cs2 (a2 = 0.3)
  INP/INN --o/o--+--[ SVMA ]--+-- Y1 --||--o/o--[ fc_ota ]--+-- Y2 --[ comparator ]--+-- DOUT
                 |  Ci1 30 pF |               |  Ci2 1 pF   |                        |
                 |            |               |             |                        |
                 +---- Cg (-g*Y2, cross-coupled) <----------+                        |
                 |                            |                                      |
      VREFP/N ---+ DAC1 (b1 = a1)             + DAC2 Cd2 (b2 = 0.1) <----------------+
                             phase_gen (P1, P1D, P2, P2D, EN, CH, CKC)   bias (IREF 10 uA)
```

One clock cycle does, with the input u and the decision v normalised to full
scale:

| Phase | Update |
|---|---|
| 1 | y2 += a2 y1 - b2 v, then v = sign(y2) |
| 2 | y1 += a1 (u - v) - g y2 |

## 2. Results

The figures below come from one sign-off run of every configuration (the
three `signoff run` calls of `make test` at commit 1a7150a, 2026-12-24),
printed by `python3 tools/results.py`. In the chord configuration svma is
the extracted layout and every other block is its schematic (signoff labels
the whole configuration "schematic"); svma and integrator1 are extracted
whole. The sndr and model_agreement rows come from the model, with
parameters measured on those netlists at each corner, and the noise of the
first integrator comes from the closed-loop int1_noise bench. Rows at
several inputs give the worst input at each corner, and mismatch rows give
three sigma of 30 samples at tt. The rows not met are on the pending list
with their causes, and doc/datasheet.rst gives every row with its margin.

| Row | Configuration | Netlist | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|---|
| sndr | chord | schematic | 86.79 | 85.28 | 86.63 | 85.81 | >= 84 dB |
| sndr_stretch | chord | schematic | 86.79 |  |  |  | >= 90 stretch dB |
| model_agreement | chord | schematic | 0 | 0.3906 | 0 | 0 | <= 1 % FS |
| int1_settling | chord | schematic | 0.05738 | 0.07602 | 0.2363 | 0.049 | <= 0.05 % |
| svma_gain | chord | schematic | 74.65 | 71.92 | 77.21 | 76.03 | >= 55 dB |
| svma_peak_current | chord | schematic | 4.546 | 4.322 | 6.072 | 3.163 | >= 4 x |
| svma_offset | chord | schematic | 4.265 |  |  |  | <= 5 stretch mV |
| convert_typical | chord | schematic | 0.3906 |  |  |  | <= 1 % FS |
| transfer_error | chord | schematic | 1.172 | 0.7812 | 0.7812 | 0.3906 | <= 2 % FS |
| transfer_order | chord | schematic | 1 | 1 | 1 | 1 | >= 1 1 = true |
| int1_headroom | chord | schematic | 0.2088 | 0.2226 | 0.1782 | 0.3515 | >= 0.3 V |
| int2_headroom | chord | schematic | 0.6295 | 0.5131 | 0.4391 | 0.6436 | >= 0.3 V |
| power | chord | schematic | 644.9 |  |  |  | <= 900 uW |
| svma_diff_stability | chord | schematic | 54.53 | 60.62 | 55.44 | 45.44 | >= 45 deg |
| svma_cm_stability | chord | schematic | 71.4 | 74.33 | 76.41 | 67.72 | >= 45 deg |
| ota2_diff_stability | chord | schematic | 79.75 | 81.07 | 80.59 | 78.38 | >= 45 deg |
| ota2_cm_stability | chord | schematic | 83.68 | 84.25 | 84.06 | 82.97 | >= 45 deg |
| bias_startup | chord | schematic | 0 | 0 | 0 | 0 | <= 10 us |
| decimator_icarus | chord | configured | 0 |  |  |  | <= 0 failures |
| decimator_verilator | chord | configured | 0 |  |  |  | <= 0 failures |
| decimator_reset | chord | configured | 0 |  |  |  | <= 0 outputs |
| decimator_setup | chord | configured | 2.99 |  |  |  | >= 0 ns |
| decimator_hold | chord | configured | 0.2091 |  |  |  | >= 0 ns |
| decimator_routed | chord | configured | 0 |  |  |  | <= 0 violations |
| comparator_delay | chord | schematic | 0.987 | 1.363 | 1.557 | 0.759 | <= 1.8 ns |
| comparator_decisions | chord | schematic | 0 | 0 | 0 | 0 | <= 0 errors |
| phase_gap | chord | schematic | 3.346 | 5.549 | 5.172 | 1.971 | >= 1.5 ns |
| precharge_gap | chord | schematic | 4.081 | 7.034 | 6.182 | 2.381 | >= 1.5 ns |
| phase2_width | chord | schematic | 72.76 | 69.08 | 68.78 | 74.91 | >= 65 ns |
| hold_window | chord | schematic | 69.76 | 64.2 | 63.32 | 73.06 | >= 63 ns |
| hold_release | chord | schematic | 1.264 | 2.005 | 2.066 | 0.7897 | >= 0.5 ns |
| decision_window | chord | schematic | 4.802 | 7.98 | 9.372 | 2.873 | >= 2.6 ns |
| int1_common_mode | chord | schematic | 9.458 | 9.776 | 26.79 | 14.05 | <= 30 mV |
| svma_flicker | chord | schematic | 8.577e-13 | 9.666e-13 | 6.267e-13 | 7.263e-13 | <= 4e-11 V^2 |
| int1_noise | chord | schematic | 7.225e-11 | 8.944e-11 | 6.739e-11 | 5.326e-11 | <= 1.1e-10 V^2 |
| int1_flicker_share | chord | schematic | 0.0561 | 0.04637 | 0.05764 | 0.07496 | <= 0.1 1 |
| input_switch | chord | schematic | 456.7 | 1312 | 2400 | 206.1 | <= 4500 Ohm |
| summing_switch | chord | schematic | 794.4 | 1076 | 1044 | 301.1 | <= 1250 Ohm |
| resonator | chord | schematic | 0.0005861 | 0.0006512 | 0.0006798 | 0.0005355 | >= 0.0004 <= 0.0008 1 |
| model_resonator | chord | schematic | 0.0005861 | 0.0006512 | 0.0006798 | 0.0005355 | >= 0.0004 <= 0.0008 1 |
| transfer_decisions | chord | schematic | 0 | 0 | 1 | 0 | <= 0 decisions |
| convert_decisions | chord | schematic | 0 |  |  |  | <= 0 decisions |
| agreement_decisions | chord | schematic | 0 | 0 | 0 | 0 | <= 0 decisions |
| comparator_offset | chord | schematic | 6.566 |  |  |  | <= 10 mV |
| svma_gain_extracted | svma | layout | 74.65 | 71.92 | 77.21 | 76.03 | >= 55 dB |
| int1_settling_extracted | integrator1 | layout | 0.04026 | 0.05715 | 0.1381 | 0.02963 | <= 0.05 % |
| resonator_extracted | integrator1 | layout | 0.0006564 | 0.0007142 | 0.0007449 | 0.000616 | >= 0.0004 <= 0.0008 1 |

The clean-clone run of `.ci/run` at commit e45ab88 (same circuits as
1a7150a, empty HOME, cores 2 to 7, at most four runs side by side) passed
in 64.8 minutes of wall time and took 216.8 CPU-minutes (user plus
system), against the 150 of the CI budget, while a two-core run of the same
commit ran beside it. The 25 modulator runs (20 transfer points, convert
and the agreement bench's transistor run at each corner) took 5.3 to 9.0
minutes each, three quarters of the total. The budget is on the pending
list, and design notes Section 4.2 gives the time of each part.

## 3. Using it

The make targets are listed below.

| Command | Does |
|---|---|
| `make sim` | the typical conversion of +0.4 V over 256 cycles; prints the mean, its error and the power |
| `make test` | runs `make check`, builds every netlist and the layout from source, runs `signoff run` on each configuration in signoff/ and prints the pending list |
| `make check` | the tests of the SNDR script (tests/) and the model's Icarus and Verilator runs compared bit for bit |
| `make netlist` | xschem netlists of the leaf cells in build/xschem |
| `make layout` | svma and integrator1 drawn by layout/integrator1.tcl into build/layout, with the LVS source of integrator1 |
| `make pictures` | doc/svma_layout.png and doc/integrator1_layout.png from the layout |
| `make plots` | the datasheet curves in doc/ from the last `make test` (needs matplotlib; `PLOT_PYTHON` names the interpreter) |
| `make crossings` | each block's shortest bench at four corner crossings, outside CI; writes doc/crossings.rst |
| `make -C model run SIM=icarus PLUSARGS=...` | one run of the loop model, in Icarus or Verilator |

CI runs `.ci/run`, which installs what it uses and calls `make test`.
`python3 tools/results.py` prints the results table of Section 2 from the
last sign-off run, and `python3 tools/sndr.py FILE` gives the SNDR of a
bitstream or sample record.

## 4. Tools

The project needs the tools below; all were used as installed on the
machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failure is on the pending list |
| ngspice 45 | every transistor bench |
| xschem 3.4.7 | netlists of the leaf cells |
| Magic, netgen | layout of svma and integrator1, extraction and LVS (through signoff) |
| Icarus Verilog, Verilator | the loop model and the decimator bench |
| Yosys, OpenROAD (the flow under $FLOW_HOME) | the decimator through the stock flow, platform sky130hd |
| KLayout Python module ($PYTHON_EXE) | the layout pictures |
| SKY130A PDK ($PDK_ROOT) | devices, models and sky130_fd_sc_hd |
| make, git, Python 3.11 or later with numpy | the build, the scripts and the SNDR script |
| matplotlib | the datasheet curves only (`make plots`), not needed by CI |

## 5. Layout of the tree

The sources are arranged as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cells: svma, fc_ota, comparator, phase_gen, bias, tgate |
| spice/ | SPICE levels integrator1, integrator2, chord |
| layout/ | the Magic script of svma and integrator1, and the picture script |
| benches/ | ngspice testbenches; benches/model/ holds the model bench's own decks |
| model/ | the timed real-number loop model and its top |
| rtl/ | the sinc3 decimator |
| tb/ | the decimator's self-checking bench |
| flow/ | the decimator's OpenROAD flow script, configuration and SDC |
| signoff/ | the configurations (chord, svma, integrator1), the locked limits and the pending list |
| crossings/ | the configuration of the corner crossings, run outside CI |
| tests/ | the SNDR script tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| tools/ | the model bench, the SNDR script, the crossings, results and plot scripts |
| doc/ | datasheet, design review, design notes, crossings table, pictures |
