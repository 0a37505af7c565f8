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

The table gives the figures of the typical corner from the schematic. Each
figure comes from the sign-off run `signoff run signoff/chord.toml` (bench
named in the first column) and is a schematic figure; nothing here is from a
model or an extracted layout yet. The rows not met yet are in
signoff/pending with their best figures.

RESULTS_TABLE

## 3. Using it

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

| Path | Contents |
|---|---|
| xschem/ | leaf cells: svma, fc_ota, comparator, phase_gen, bias, tgate |
| spice/ | SPICE levels integrator1, integrator2, chord |
| benches/ | ngspice testbenches |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
