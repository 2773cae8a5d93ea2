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

The core (int1, G2 and its bias) is drawn, and every sign-off run simulates its extracted layout with capacitance. int2, the comparator and phasegen are simulated from their schematics with estimated wire loads. All figures come from ngspice 45 on the PDK's corner models. Corners: tt at 1.8 V and 27 C, ss at 1.62 V and −40 C with resistors and capacitors high, ff at 1.98 V and 85 C with both low. The run that made each figure is named beside it.

Each figure is given for the source it was simulated on. "Extracted" means the extracted core with int2, the comparator and phasegen from their schematics, which is what the sign-off runs use.

| Figure | Specification | Schematic, tt / ss / ff | Extracted, tt / ss / ff | Run |
|---|---|---|---|---|
| Ones density at x = −0.4 | 0.28 to 0.32 | 0.309 / 0.313 / 0.309 | 0.301 / 0.305 / 0.301 | schematic: CI of 2026-12-22, before the k1 fix; extracted: CI of 2026-12-23 (modulator bench, 256 clocks) |
| Ones density at x = 0 | 0.48 to 0.52 | 0.500 / 0.496 / 0.496 | 0.500 / 0.500 / 0.500 | as above |
| Ones density at x = +0.4 | 0.68 to 0.72 | 0.688 / 0.688 / 0.688 | 0.703 / 0.699 / 0.703 | as above |
| Sine gain, 5 kHz at 0.5 FS | 0.95 to 1.05 | 0.952 before the k1 fix, 0.974 after (tt) | 1.010 (tt) | schematic: CI of 2026-12-22 and a 1024-clock run of the sine deck on the fixed int1; extracted: CI of 2026-12-23 |
| Power from 1.8 V | at most 80 µW (50 stretch) | 22.7 µW (tt) | 30.2 µW (tt) | sine bench, same runs |
| Comparator, 0.5 mV resolved | at most 80 ns at ss | 0.63 / 1.01 / 0.46 ns | not drawn | ss: CI of 2026-12-23; tt, ff: `make bench-comparator` |
| G2 gain through the core | 5.0 to 7.0 (extracted) | 6.02 / 5.97 / 5.95 | 5.93 / 5.83 / 5.92 | schematic: `make bench-g2`; extracted: CI of 2026-12-23 (both configurations) |
| Bias start-up, 1 µs and 100 µs ramps | at most 10 µs | 0.49 / 1.83 / 0.43 µs | 0.37 / 1.39 / 0.83 µs | schematic: CI of 2026-12-22; extracted: CI of 2026-12-23 |
| G2 offset σ, 20 seeds | at most 2 mV (plan budget) | 1.50 / 1.51 / 1.52 mV | 1.18 / 1.14 / 1.24 mV | schematic: the offset deck over seeds 1 to 20; extracted: CI of 2026-12-23 |
| Comparator offset σ, 20 seeds | at most 10 mV (plan budget) | 8.41 / 7.66 / 9.13 mV | not drawn | CI of 2026-12-23 |

The extracted G2 offset reads lower than the schematic's because the layout draws each pair device as two halves, which the kit's models give separate mismatch draws, so the schematic's figure is the one to budget with.

The CI figures are from `bash .ci/run` on a clean clone on 2026-12-23, which ended with signoff/core.toml at SIGNOFF PASS and signoff/penny_gauge.toml at SIGNOFF OPEN, every failing row listed in signoff/pending. The run-time report of that run gave 87.6 CPU-minutes over 200 ngspice runs, against the 150 it is held to.

Block figures:

- int1 in the loop (`make fit-k1 CORNER=..` on the extracted core, 128 clocks at x = 0.4): α1 = 0.0075 (tt), 0.0059 (ss), 0.0097 (ff), k1 = 0.991, 1.000, 0.990, and a previous-bit term of −0.4 %, −0.9 % and −0.1 %. On the schematic the same fit gives k1 of 1.0006, 0.9993 and 1.0023.
- int2 (benches/int2_step.sp, schematic): α2 of about 0.010 (tt), 0.009 (ss) and 0.012 (ff), k2 = 0.131 to 0.134, C2 = 9.8 pF per side.
- Settling residues at the comparator input, where the rule holds (top plate isolated, comparator firing): at most 0.2 µV for C1 (int1_step, schematic and extracted int1) and 7.7 µV for C2b (int2_step), against 0.1 mV.
- Crossings (ss at −40 C and 1.62 V with passives low, ff at 85 C and 1.62 V with passives typical and high) are in doc/crossings.md, from `make crossings` on the schematics.

## Drawn core

![Core layout](doc/core_layout.png)

layout/core.tcl draws the core in Magic from the kit's own device cells: int1 (layout/int1.tcl), G2 (layout/g2.tcl) and its bias (layout/g2bias.tcl) as leaf cells, and the core cell that places them and draws the routes between them. C1p and C1n are one MIM array, with columns in the order P N N P and a ring of dummy units tied to the supplies. R1 and R2 are interleaved strips between dummies. The G2 pair is common-centroid with dummies and the bias mirror's 4:1 ratio is common-centroid, each inside a guard ring. The core's area is 89,763 µm² and its extracted wiring 2,973 fF (core.area_um2 and core.wiring_fF of the CI sign-off run). `make layout` builds it under build/layout/ and runs `signoff run signoff/core.toml`, which holds DRC in KLayout and Magic, LVS in netgen and the G2 gain on the extracted core, and checks that a core whose int1 outputs cross on their way to G2 fails LVS. `make doc/core_layout.png` writes the picture above from the GDS.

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
make layout                                # draws the core and runs signoff run signoff/core.toml
make fit-k1 CORNER=ss                      # int1's alpha1, k1 and beta1 fitted in the loop, extracted core
make crossings                             # each block's shortest bench at the crossings of the ranges
make model CORNER=ss                       # Python model fitted to the extracted core, peak SNDR from a long sine sweep
make model-noise CORNER=ss                 # peak SNDR with each noise source alone, from that fit
make model-k2 CORNER=ss                    # k2 against alpha x0.66 to x1.37 and G2 5 to 7, from that fit
make testmode                              # test-mode count over 20 mismatch seeds at tt, ss and ff
make counter                               # the counter's self-checking bench and reset test in Icarus
make flow                                  # the counter through the OpenROAD flow on sky130_fd_sc_hd
make datasheet                             # doc/datasheet.md and its plots from the last sign-off runs
make test                                  # what CI runs: unit tests, then signoff run on each configuration
```

`make sim` writes the deck, log and bitstream under build/sim/ and prints the ones density and power. It simulates every block from its schematic, the drawn core too, while the sign-off runs use the core's extraction. A 256-clock run takes about 3 minutes of CPU at tt. `make bench-NAME CORNER=..` runs one block bench from benches/, and `make review-r1` runs the start-state check of the design review.

## Tools

The project needs ngspice (45), xschem, Magic, netgen and KLayout (with its Python module for the layout picture), Icarus Verilog 13, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A with sky130_fd_sc_hd), GNU make, Python 3.11 with NumPy, SciPy and pytest (and Matplotlib for `make datasheet`), and `signoff`, the sign-off command installed on the machine. `signoff run signoff/penny_gauge.toml` runs every bench at the locked corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics: int1, g2, g2bias, int2, comparator, phasegen |
| layout/ | Magic Tcl of the drawn core and its leaves, and the script of the layout picture |
| spice/ | hand-written levels: core.spice (int1, G2, bias) and penny_gauge.spice (whole modulator) |
| benches/ | ngspice testbenches; loop.spice holds the sources and start state shared by the whole-modulator benches |
| penny_gauge/ | deck composer, bitstream density and sine fit, in-loop fit of int1, the Python model with its fits and SNDR, the test-mode and counter benches, datasheet writer, run-time report |
| rtl/ | test-mode counter (tm_counter.sv) |
| flow/ | the counter's OpenROAD flow: configuration, constraints and the script that reports slack and violations |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, design notes, model notes, crossings table and the core's layout picture |
| tests/ | unit tests, their cases, and the planted faults of the sign-off configurations |
