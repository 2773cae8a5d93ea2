# penny-gauge

penny-gauge is a second-order passive sigma-delta modulator IP on SKY130 for the current and voltage monitor of a battery. It turns a ±0.6 V differential input into a 1-bit stream at 5.12 MHz for a 10 kHz band (oversampling ratio 256). Both integrators are switched RC branches working under ultra incomplete settling (UIS), so the loop has no operational amplifier. The only gain stage is G2, a resistor-loaded differential pair with a constant-gm bias, between the two integrators. A StrongARM comparator with an SR latch and a DFF closes the loop, and a phase generator drives every switch. A test mode shorts the input to the common mode.

```
 VINP/VINN ─ TM mux ─ R1 ─ S1(φ1d) ─┬─ S2(φ2d) ─ G2 (gm·R2 ≈ 6) ─ S3(φ2d) ─┬─ comparator ─ DFF ─ DOUT
                                    C1                 │                    C2a + C2b      (φ1d)   (φ1↓)
              bottom: VREFP/VREFN by d (φ1), VCM (φ2)  bias (β-multiplier)  C2b bottom: VREFP/VREFN by d (φ2), VCM (φ1)
 CLK ─ phasegen ─ φ1 φ1d φ2 φ2d and complements
```

The first integrator (int1) integrates the input through R1 onto C1 in φ1d while the C1 bottom plates carry the previous bit's reference. In φ2d the C1 top plates drive G2, whose 1 MΩ loads charge the C2 top plates of the second integrator (int2). The comparator decides in φ1d and the DFF updates DOUT when φ1 falls.

## Results

All figures are from the schematic with estimated wire loads, simulated in ngspice 45 on the PDK's corner models. Corners: tt at 1.8 V and 27 C, ss at 1.62 V and −40 C with resistors and capacitors high, ff at 1.98 V and 85 C with both low. The run that made each figure is named beside it.

| Figure | Specification | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Ones density at x = −0.4 | 0.28 to 0.32 | 0.309 | 0.313 | 0.309 | `signoff run` in CI, modulator bench (256 clocks) |
| Ones density at x = 0 | 0.48 to 0.52 | 0.500 | 0.496 | 0.496 | `signoff run` in CI, modulator bench (256 clocks) |
| Ones density at x = +0.4 | 0.68 to 0.72 | 0.688 | 0.688 | 0.688 | `signoff run` in CI, modulator bench (256 clocks) |
| Sine gain, 5 kHz at 0.5 FS | 0.95 to 1.05 | 0.952 | | | `signoff run` in CI, sine bench (1024 clocks) |
| Power from 1.8 V | at most 80 µW (50 stretch) | 22.7 µW | | | `signoff run` in CI, sine bench |
| Comparator, 0.5 mV resolved | at most 80 ns at ss | 0.63 ns | 1.01 ns | 0.46 ns | ss: `signoff run` in CI; tt, ff: `make bench-comparator` |
| G2 gain through the core | 5.0 to 7.0 (extracted) | 5.93 | 5.82 | 5.92 | `signoff run` in CI, g2 bench (schematic) |
| Bias start-up, 1 µs and 100 µs ramps | at most 10 µs | 0.49 µs | 1.83 µs | 0.43 µs | `signoff run` in CI, bias bench |

The CI figures are from `bash .ci/run` on a clean clone on 2026-12-22, which ended SIGNOFF OPEN with every failing row listed in signoff/pending. `make sim` runs the same modulator deck with its own defaults (tt, 1.8 V, 27 C); pass VDD and TEMP with CORNER to run a corner at its specified supply and temperature. On 2026-12-22 it gave 0.496 (127 of 256) at tt and x = 0, one bit from the CI figure: signoff composes the same netlists into one file in another order, and the one-bit difference is taken to come from that numerical order; it was not traced further.

Block figures from the block benches: α1 = 0.0067 (tt), 0.0049 (ss), 0.0088 (ff), α2 = 0.0103, 0.0091, 0.0116, k2 = 0.131 to 0.134, C1 = 14.4 pF and C2 = 9.8 pF per side (benches/int1_step.sp and benches/int2_step.sp). The G2 gain row asks for the extracted core, which is not drawn yet, so its figure here is the schematic's.

Rows that are not met yet, and parts of the specification that are not built yet (the Python model, the test-mode counter and its flow, the drawn core and the planted faults), are listed with their reasons in signoff/pending.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | core supply |
| VINP, VINN | input | 0.9 V ± 0.3 V | differential input, full scale ±0.6 V |
| VREFP, VREFN, VCM | input | 1.2, 0.6, 0.9 V | references and common mode |
| CLK | input | CMOS | 5.12 MHz, 50 % duty |
| TM | input | CMOS | 1 shorts the input to VCM |
| DOUT | output | CMOS | bitstream, 1 for a positive input |

## Use

```
make sim                                   # whole modulator on transistors, 256 clocks, tt, 1.8 V, 27 C, x = 0
make sim CORNER=ss VDD=1.62 TEMP=-40 XIN=0.4
make test                                  # what CI runs: unit tests, then signoff run on each configuration
```

`make sim` writes the deck, log and bitstream under build/sim/ and prints the ones density and power. A 256-clock run takes about 5 minutes of CPU at tt. `make bench-NAME CORNER=..` runs one block bench from benches/, and `make review-r1` runs the start-state check of the design review.

## Tools

The project needs ngspice (45), xschem, the SKY130 PDK under `$PDK_ROOT` (sky130A), GNU make, Python 3.11 with NumPy and pytest, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/penny_gauge.toml` runs every bench at the locked corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics: int1, g2, g2bias, int2, comparator, phasegen |
| spice/ | hand-written levels: core.spice (int1, G2, bias) and penny_gauge.spice (whole modulator) |
| benches/ | ngspice testbenches; loop.spice holds the sources and start state shared by the whole-modulator benches |
| penny_gauge/ | deck composer, bitstream density and sine fit, run-time report |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
