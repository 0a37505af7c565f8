# CHORD

CHORD is a second-order, single-bit, switched-capacitor delta-sigma modulator
in SKY130 for the column converters of an infrared line-scan camera. It
samples at 6.4 MHz with an oversampling ratio of 128 (25 kHz band), takes a
1.6 Vpp differential full scale and runs from 1.62 to 1.98 V over -40 to
85 C. Its first integrator is a switched-opamp stage around a class-AB
switched variable-mirror amplifier (SVMA), which draws its peak current only
while it slews and is cut off in its idle phase. The second integrator uses a
folded-cascode OTA with switched-capacitor common-mode feedback, the
quantizer is a StrongARM comparator with an SR latch, and the phase
generator and bias distribution are built from transistors.

## 1. Block diagram

The loop is a feedback structure with a local resonator, shown below.

```
            Cs1 (a1 = 1/3)             Cs2 (a2 = 0.3)
  INP/INN --o/o--+--[ SVMA ]--+-- Y1 --||--o/o--[ fc_ota ]--+-- Y2 --[ comparator ]--+-- DOUT
                 |  Ci1 15 pF |               |  Ci2 1 pF   |                        |
                 |            |               |             |                        |
                 +---- Cg (-g*Y2, cross-coupled) <----------+                        |
                 |                            |                                      |
      VREFP/N ---+ DAC1 (b1 = a1)             + DAC2 Cd2 (b2 = 0.1) <----------------+
                             phase_gen (P1, P1D, P2, P2D, EN, CKC)   bias (IREF 10 uA)
```

One clock cycle does, with the input u and the decision v normalised to full
scale:

| Phase | Update |
|---|---|
| 1 | y2 += a2 y1 - b2 v, then v = sign(y2) |
| 2 | y1 += a1 (u - v) - g y2 |

## 2. Results

Every figure below is a schematic figure from one sign-off run,
`signoff run signoff/chord.toml` through `make test` on a clean clone
(bench named in the second column). Nothing here comes from the model or an
extracted layout yet. The typical value is given beside the worst over the
corners that the row names, and the rows not met are on the pending list.

| Row | Bench | tt | Worst (corner) | Limit | Status |
|---|---|---|---|---|---|
| convert_typical | convert | 0.00 % FS | tt only | <= 1 % FS | met |
| power | convert | 546 uW | tt only | <= 900 uW | met |
| transfer_error | transfer | 0.00 % FS | 0.39 % FS (ff_cold, -0.6 V) | <= 2 % FS | met |
| transfer_order | transfer | 1 | 1 | = 1 | met |
| int1_headroom | transfer | 0.030 V | 0.019 V (ff_cold, -0.3 V) | >= 0.3 V | pending |
| int2_headroom | transfer | 0.217 V | 0.174 V (ss_cold, +0.6 V) | >= 0.3 V | pending |
| int1_settling | int1_settle | 1.01 % | 18.1 % (ss_cold) | <= 0.05 % | pending |
| svma_gain | svma_gain | 63.0 dB | 57.9 dB (ss_hot) | >= 55 dB | met |
| svma_peak_current | svma_slew | 3.74 | 3.48 (ss_hot) | >= 4 | pending |
| svma_offset (stretch) | svma_offset | 15.9 mV, 3 sigma of 30 | tt only | <= 5 mV | printed |
| svma_diff_stability | svma_loop | 58.2 deg | 47.8 deg (ff_cold) | >= 45 deg | met |
| svma_cm_stability | svma_loop | 58.9 deg | 53.1 deg (ff_cold) | >= 45 deg | met |
| ota2_diff_stability | ota2_loop | 79.7 deg | 78.4 deg (ff_cold) | >= 45 deg | met |
| ota2_cm_stability | ota2_loop | 83.6 deg | 82.9 deg (ff_cold) | >= 45 deg | met |
| bias_startup | bias_start | 0 us | 0 us (every corner) | <= 10 us | met |
| comparator_delay | comparator | 0.99 ns | 1.56 ns (ss_cold) | <= 4.5 ns | met |
| comparator_decisions | comparator | 0 | 0 | 0 | met |
| phase_gap | phase_gen | 3.33 ns | 1.95 ns (ff_cold) | >= 1.5 ns | met |
| precharge_gap | phase_gen | 3.45 ns | 1.95 ns (ff_cold) | >= 1.5 ns | met |
| phase2_width | phase_gen | 72.8 ns | 68.8 ns (ss_cold) | >= 65 ns | met |
| input_switch | tgate | 457 Ohm | 2400 Ohm (ss_cold) | <= 4500 Ohm | met |
| summing_switch | tgate | 794 Ohm | 1076 Ohm (ss_hot) | <= 1250 Ohm | met |

Every 256-cycle mean of the transfer bench lands on its ideal count but one
(ff_cold at -0.6 V, one count off). The bias branches settle inside the
10 us supply ramp at every corner (last branch at 9.6 us, ss_cold), so the
start-up figure after the ramp is zero. The SNDR, model agreement and
decimator rows have no bench yet.

The CPU time of each bench at tt was taken from `signoff sim
signoff/chord.toml BENCH --corner tt` on one core per run.

| Bench | CPU time at tt |
|---|---|
| convert, one 256-cycle run | 7.4 min |
| transfer, one 256-cycle point (+0.6 V) | 6.7 min |
| int1_settle | 23 s |
| svma_offset, 30 samples | 19 s |
| svma_slew | 10 s |
| phase_gen | 7 s |
| comparator | 3 s |
| svma_loop, svma_gain, bias_start, ota2_loop, tgate | 2 s each or less |

The whole `make test` took 156 CPU-minutes and 23 minutes of wall time on
8 cores, almost all of it in the 21 modulator runs.

## 3. Using it

The make targets are listed below.

| Command | Does |
|---|---|
| `make sim` | the typical conversion of +0.4 V over 256 cycles; prints the mean, its error and the power |
| `make test` | builds every netlist from source, runs `signoff run` on each configuration in signoff/ and prints the pending list |
| `make netlist` | xschem netlists of the leaf cells in build/xschem |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## 4. Tools

The project needs the tools below; all were used as installed on the
machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failure is on the pending list |
| ngspice 45 | every transistor bench |
| xschem 3.4.7 | netlists of the leaf cells |
| SKY130A PDK ($PDK_ROOT) | devices and models |
| make, git | the build |

## 5. Layout of the tree

The sources are arranged as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cells: svma, fc_ota, comparator, phase_gen, bias, tgate |
| spice/ | SPICE levels integrator1, integrator2, chord |
| benches/ | ngspice testbenches |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
