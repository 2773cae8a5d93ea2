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

Every cell is drawn: the core (int1, G2 and its bias), int2, the comparator and phasegen. Every sign-off run simulates their extracted layouts with capacitance, and the routes between the cells are capacitors estimated from the floorplan (doc/floorplan.md), so the whole-modulator figures are on extracted cells with estimated top routes. All transistor figures come from ngspice 45 on the PDK's corner models. Corners: tt at 1.8 V and 27 C, ss at 1.62 V and −40 C with resistors and capacitors high, ff at 1.98 V and 85 C with both low. The model figures come from the Python model with its parameters fitted to the extracted cells at each corner, and its noise is an estimate from .noise with 4kT·R added for every poly resistor.

Every figure below is from `bash .ci/run` on a clean clone of commit cbba4e2 on 2026-12-25, with an empty HOME and shared/ beside it, on the eight cores of a host that ran nothing else. It exited 0 in 77 minutes with signoff/comparator.toml, core.toml, int2.toml and phasegen.toml at SIGNOFF PASS and penny_gauge.toml at SIGNOFF OPEN, whose only failures are the two SNDR rows of the decimated word and the 80 dB goal on the peak SNDR, all in signoff/pending. The same figures, with the curves, are in doc/datasheet.md (`make datasheet`, run on that clone after the CI run). The run-time report of that run gave 133.3 reference CPU-minutes (396.4 CPU-minutes on this host, about three for each reference minute) against the 150 it is held to; on two cores of a host this slow the run would take well over the 120 minutes that CI allows (Run time with the decimator and the word figures, in doc/design_notes.md). In every whole-modulator run the StrongARM decided before the last timestep mark of every clock. The budget is counted from each run's Newton iterations and matrix size, because CPU seconds moved with the host (doc/design_notes.md, CPU seconds that moved with the host). The transistor figures equal those of the earlier clean-clone CI runs of commits 7e3442c, 4c6deb4 and 16b97aa, whose circuits are the same, and commit 842dd0f (the decimator without the model changes) ended at SIGNOFF PASS on all five configurations on two pinned cores (Run time with every cell drawn, in doc/design_notes.md).

| Figure | Specification | Worst (corner) | Source |
|---|---|---|---|
| Peak SNDR in the 10 kHz band, 3.05 kHz tone (0.3 of the band), mean of 64 noise seeds | at least 72 dB (78 stretch) | 72.24 dB (ss), 76.03 (tt), 76.05 (ff), stretch missed | model |
| Standard error of that peak | at most 0.1 dB (project) | 0.079 dB (tt), 0.065 (ss), 0.075 (ff) | model |
| Model against transistors, ones density | within 0.015 | 0.0000 (every corner) | model and extracted |
| Ones density at x = −0.4, 0, +0.4, 256 clocks | within 0.02 of (1 + x)/2 | 0.3086 (tt and ss), 0.5000 (every corner), 0.6914 (ss) | extracted |
| Sine gain, 5 kHz at 0.5 FS, 1024 clocks | 0.95 to 1.05 | 0.977 (tt) | extracted |
| Power from 1.8 V | at most 80 µW (50 stretch) | 58.8 µW (tt), stretch missed | extracted |
| Comparator, 0.5 mV resolved | at most 80 ns at ss | 4.79 ns (ss), clocked by phasegen; 4.76 ns on the comparator alone | extracted |
| G2 gain through the core | 5.0 to 7.0 | 5.67 (ss), 5.78 (tt and ff) | extracted |
| Bias start-up, 1 µs and 100 µs ramps | at most 10 µs | 2.25 µs (ss) | extracted |
| Test-mode count, 20 seeds, start states 0 to ±2 FS | 492 to 532 | 509 to 515 | model with extracted offsets |
| Test-mode count with α at −40 C and 85 C resistance | 492 to 532 | 508 to 515 | model with extracted offsets |
| Counter bench failures, outputs unknown after reset | 0, 0 | 0, 0 | RTL in Icarus |
| Decimator words and flags that differ from its twin, outputs unknown after reset | 0, 0 | 0 of 87,517 clocks and 257 words, 0 | RTL in Icarus |
| pg_digital setup and hold slack, routed, worst of the slow and fast corners (the locked rows say counter) | at least 0 | 76.6 ns (slow, on BIT_IN), 0.124 ns (fast) | OpenROAD on sky130_fd_sc_hd |
| pg_digital routing DRC and antenna violations | 0 | 0 (2,720 cells, 26,552 µm² of cells in an 80,808 µm² core) | OpenROAD |
| Peak SNDR of DATA, 10 kHz at R = 128, tone at 0.3 of the band | at least 79 dB (project) | 73.31 dB (ss), 76.64 (ff), 76.73 (tt), missed | model through the decimator's twin |
| Peak SNDR of DATA, 1.25 kHz at R = 1024 | at least 86 dB (project) | 78.12 dB (ss), 82.14 (ff), 83.70 (tt), missed | model through the decimator's twin |
| INL of DATA, 41 inputs over ±0.5 FS, R = 1024 | at most 100 ppm (project) | 79.2 ppm (ss), 43.1 (tt), 40.5 (ff) | model through the decimator's twin |
| Slope of DATA within ±1 mV against the gain | within 2 % (project) | 0.036 % (ss) | model through the decimator's twin |
| Offset after calibration, R = 1024, 16 words, 20 seeds | at most 50 µV (project) | 2.97 µV (ff) | model with extracted offsets |
| Gain error of DATA against 2²³/V_R | printed | −1.92 % (tt and ff), −2.19 % (ss) | model through the decimator's twin |
| k2 of int2, step bench | 0.12 to 0.15 (plan) | 0.125 (ss), 0.129 (tt), 0.130 (ff) | extracted int2 |
| G2 offset σ, 20 seeds | at most 2 mV (plan budget) | 1.70 mV (ff) | extracted |
| Comparator offset σ, 20 seeds | at most 10 mV (plan budget) | 2.75 mV (ff) | extracted |
| φ1d high time, phasegen alone with its loads | at least 85 ns (plan) | 86.1 ns (ss) | extracted phasegen |

The modulator's SNDR is taken with a 3.05 kHz tone, at 0.3 of the band, so that its second and third harmonics fall inside the band and count. Each level of the sweep to +1 dBFS is the mean of 64 noise seeds. The peak is 76.03, 72.24 and 76.05 dB at tt, ss and ff, at −6.0, −5.5 and −5.5 dBFS, so the 72 dB row holds at ss by 0.24 dB, while the 78 dB stretch row and the project's 80 dB goal are missed (signoff/pending). Above the peak the SNDR falls with the harmonics, and the maximum stable amplitude (the highest level within 6 dB of the peak) is −2.0, −1.5 and −1.0 dBFS, with a dynamic range of 81.6, 80.0 and 83.1 dB. The distortion comes mostly from int1's charge per clock, which differs between the two bits and moves with x (α1(x, d), measured on the extracted core at 11 inputs, doc/model.md) and bends the transfer by about 100 ppm of V_R at tt and ff and 200 to 290 ppm at ss. With the tone at half the band, where both harmonics fall outside it, the same fits give 81.64, 81.01 and 82.67 dB (the model's sweep run by hand on them), which is the noise floor left by three noise steps: C1 doubled with R1 halved, G2 at twice the tail current with R2 halved and C2 doubled, and a quieter comparator whose pair integrates on 100 fF of MIM a drain (noise estimate 0.21, 0.13 and 0.17 mV at tt, ss and ff on the extracted comparator). The same bend makes the decimated word miss both of its SNDR rows at every corner, while it meets its INL, slope and offset rows. No design change has been tried for it yet (signoff/pending). The power stretch row is missed too. Power rose from 40.3 µW, with only the core drawn, to 58.8 µW: the routes between the cells take about 8.3 µW of phase charge and 1.9 µW on D and DB, and the drawn wiring in phasegen, int2 and the comparator about 7 µW (signoff/pending). The words of the locked comparator row still say schematic; its figure is from the extracted comparator.

Block figures:

- Model fits in the same run (model bench, loop input stepped from +0.4 to −0.4): α1 = 0.0067, 0.0051 and 0.0089 at tt, ss and ff, k1 = 0.995, 0.997 and 0.996, α2 = 0.0122, 0.0099 and 0.0156, β2 = 0.988, 0.975 and 0.984, k2 = 0.144, 0.134 and 0.141 with a previous-bit share of 0.021, 0.017 and 0.018, G2 = 5.78, 5.67 and 5.78.
- int1 in the loop (`make fit-k1 CORNER=..` on the four extracted cells with the estimated top routes, 128 clocks at x = 0.4, 2026-12-24, on the design of commit 7e3442c): k1 = 0.9935, 0.9917 and 0.9949 at tt, ss and ff, against a bar of at least 0.993 that ss misses by 0.0013, about one standard error of the fit (0.0012). With only the core drawn the same fit gave 0.9932, 0.9929 and 0.9949 (signoff/pending, after five recorded attempts). On the schematics with their wire loads, before the leaves were drawn, the same fit gave k1 of 1.0006, 0.9993 and 1.0023.
- Settling residues at the comparator input, where the rule holds (top plate isolated, comparator firing): at most 0.2 µV for C1 (`make bench-int1_step`, doc/design_notes.md) and 23 µV for C2b (int2_step on the extracted int2 in the CI run of commit 7e3442c, when the comparator fires at ss), against 0.1 mV.
- Crossings (ss at −40 C and 1.62 V with passives low, ff at 85 C and 1.62 V with passives typical and high) are in doc/crossings.md, from `make crossings` on the schematics with their wire loads after the noise steps. They were not run again after int2, the comparator and phasegen were drawn, and phasegen's delay lengths changed then, so its rows there describe the earlier schematic. G2's output common mode at ff, 85 C and 1.62 V is 1.158 V, above the 1.15 V of the headroom budget.

## Drawn cells

Every cell is drawn in Magic from the kit's own device cells by a short Tcl script, with each route drawn by hand, and checked as its own cell: DRC in KLayout and Magic, LVS in netgen and one row on its extraction. `make layout` builds the four cells under build/layout/ and runs their four configurations. The floorplan that places them, with the estimated routes between them, is in doc/floorplan.md.

| Cell | Script | Configuration and its row | Area | Extracted wiring |
|---|---|---|---|---|
| core (int1, G2, bias) | layout/core.tcl | signoff/core.toml, G2 gain | 126,833 µm² | 4,627 fF |
| int2 | layout/int2.tcl | signoff/int2.toml, k2 from the int2 step bench | 74,730 µm² | 2,983 fF |
| comparator | layout/comparator.tcl | signoff/comparator.toml, 0.5 mV resolved at ss | 3,670 µm² | 248 fF |
| phasegen | layout/phasegen.tcl | signoff/phasegen.toml, φ1d high for at least 85 ns | 814 µm² | 146 fF |

![Core layout](doc/core_layout.png)

layout/core.tcl draws the core in Magic from the kit's own device cells: int1 (layout/int1.tcl), G2 (layout/g2.tcl) and its bias (layout/g2bias.tcl) as leaf cells, and the core cell that places them and draws the routes between them. C1p and C1n are one MIM array of 16 units a side, with columns in the order P N N P P N N P and a ring of dummy units tied to the supplies. R1 and R2 are interleaved strips between dummies. S1 and its dummy are mirrored between the NMOS and PMOS rows, so that each R1-to-S1 node couples equally to both C1 tops. The G2 pair is drawn as two common-centroid groups with dummies and the bias mirror's 4:1 ratio is common-centroid, each inside a guard ring. signoff/core.toml checks that a core whose int1 outputs cross on their way to G2 fails LVS. `make doc/core_layout.png` writes the picture above from the GDS.

![int2 layout](doc/int2_layout.png)

int2's switches and logic sit at the left of the cell, with the S3 and C2b switches of the two sides mirrored about the block's axis, and the C2 array fills the rest. C2a and C2b of both sides are one common-centroid array of 8 × 6 units: rows in the order P N N P, the four C2b units in the two middle columns point-symmetric about the centre, and a ring of 24 dummy units on VSS. The array keeps the schematic's 10 C2a and 2 C2b units a side. INP and INN rise at the block's left end, away from every switching track, because each fF from a C2b bottom to a floating input moves k2 by about 2.8 %. The planted fault c2b_two_units draws four C2b units a side in dummy places and fails the k2 row.

![Comparator layout](doc/comparator_layout.png)

The comparator's input pair is drawn as ABBA fingers with a dummy at each end, mirrored about the StrongARM's axis with the two MIM drain capacitors above it. The latch sits in two facing rows over the pair, and its cross-couple runs on two lines that swap at the axis, so each latch node sees the same neighbours. The SR latch, the DFF and the output inverters follow to the right. The planted faults draw the pair at 1 µm a side (comparator_pair_narrow, caught by the offset row of the whole modulator) and swap the input pins (comparator_inputs_swapped, caught by LVS).

![phasegen layout](doc/phasegen_layout.png)

phasegen is one row pair of 41 columns, PMOS above NMOS, with the clock buffer in the middle, the φ1 path running left and the φ2 path running right, and the eight phase outputs on its top edge toward the cells they drive.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | core supply |
| VINP, VINN | input | 0.9 V ± 0.3 V | differential input, full scale ±0.6 V |
| VREFP, VREFN, VCM | input | 1.2, 0.6, 0.9 V | references and common mode |
| CLK | input | CMOS | 5.12 MHz, 50 % duty |
| TM | input | CMOS | 1 shorts the input to VCM |
| DOUT | output | CMOS | bitstream, 1 for a positive input |

## Digital block

The modulator's bitstream is read by pg_digital (rtl/pg_digital.sv), which holds the sinc³ decimator (rtl/decimator.sv) and the test-mode counter. It is synthesised and routed by the OpenROAD flow on sky130_fd_sc_hd and placed beside the modulator, clocked by the modulator's CLK with DOUT on BIT_IN. The decimator gives a 24-bit two's complement word in which full scale is ±2²³, so a differential input V gives DATA ≈ 2²³·V/0.6 V in every mode. Its clock-by-clock behaviour is in doc/decimator.md, and penny_gauge/decimator.py is its bit-exact Python twin.

| Port | Direction | Function |
|---|---|---|
| CLK, RST_N | input | modulator clock, asynchronous reset (low) |
| BIT_IN | input | DOUT |
| OSR[1:0] | input | decimation ratio, see the modes below |
| CAL | input | offset calibration, raised together with TM |
| PD | input | the modulator's power-down, held low until power-down is built |
| DATA[23:0] | output | the word, offset-corrected once a calibration has finished |
| VALID | output | high for one clock with each usable word |
| CAL_DONE | output | high while an offset word from the latest calibration is held |
| START | input | starts the test-mode count |
| COUNT[10:0], DONE, PASS | output | test-mode count of ones over 1024 clocks after 512, and its 492 to 532 window |

Every input must be synchronous to CLK. The flow times BIT_IN as arriving 99 to 105 ns after CLK rises, around DOUT's change when φ1 falls (100.6 to 103.6 ns over ff, tt and ss in the modulator deck at x = 0), and the other inputs up to 39 ns after it (flow/constraint.sdc). The usable band is a quarter of the word rate, where the sinc³ droop is about 2.7 dB.

| OSR | R | Word rate | Band | First valid word after reset or a change of OSR |
|---|---|---|---|---|
| 0 | 128 | 40 kS/s | 10 kHz | the fourth, 100 µs |
| 1 | 256 | 20 kS/s | 5 kHz | the fourth, 200 µs |
| 2 | 512 | 10 kS/s | 2.5 kHz | the fourth, 400 µs |
| 3 | 1024 | 5 kS/s | 1.25 kHz | the fourth, 800 µs |

VALID stays low after reset, a change of OSR, either edge of CAL and the end of PD, until the first word whose whole impulse response (3R − 2 clocks) lies after that event. After PD it waits 512 clocks more, for the loop to recover, and it is low throughout PD. Words with VALID low are never to be used.

To calibrate the offset, TM on the modulator and CAL on pg_digital are raised together. The decimator waits 512 clocks for the loop to settle on the shorted input, then averages 8 whole words into the offset word, and raises CAL_DONE, at most 512 + 11R clocks after CAL rose (2.3 ms at R = 1024). TM and CAL are then released together, and from the next valid word on DATA is the corrected word. While CAL is high DATA is the uncorrected word. A calibration that is cut short by PD or by CAL falling early keeps the previous offset word, and CAL_DONE stays low. A reset clears the offset word.

## Use

On a fresh machine, install the Python packages that the project imports (NumPy, SciPy, pytest, Matplotlib and KLayout's module, listed in requirements.txt) once:

```
make setup                                 # python3 -m pip install -r requirements.txt
```

```
make sim                                   # whole modulator on the extracted cells, 256 clocks, tt, 1.8 V, 27 C, x = 0
make sim CORNER=ss VDD=1.62 TEMP=-40 XIN=0.4
make layout                                # draws the four cells and runs their four configurations
make fit-k1 CORNER=ss                      # int1's alpha1, k1 and beta1 fitted in the loop, extracted cells
make crossings                             # each block's shortest bench at the crossings of the ranges
make model CORNER=ss                       # Python model fitted to the extracted cells, peak SNDR from a long sine sweep
make model-noise CORNER=ss                 # peak SNDR with each noise source alone, from that fit
make model-k2 CORNER=ss                    # k2 against alpha x0.66 to x1.37 and G2 5 to 7, from that fit
make model-alpha2 CORNER=ss                # peak SNDR with alpha2 x1 to x2 and k2 moved with it, from that fit
make testmode                              # test-mode count over 20 mismatch seeds at tt, ss and ff
make counter                               # the counter's self-checking bench and reset test in Icarus
make decimator                             # the decimator's bench against its twin and its reset test in Icarus
make decimate CORNER=ss                    # figures of DATA through the twin, from the last model bench run at that corner
make flow                                  # pg_digital through the OpenROAD flow on sky130_fd_sc_hd
make datasheet                             # doc/datasheet.md and its plots from the last sign-off runs
make test                                  # what CI runs: unit tests, then signoff run on each configuration
```

`make sim` runs sign-off's own modulator deck (`signoff sim`) at the corner's models with the supply, temperature and input given, on the extracted cells with the estimated top routes, and prints its figures line (ones density, power, the late-decision check) and the view it ran. `VIEW=schematic` runs the schematics instead, which carry no wiring and so read low in power: at ss, 1.62 V and −40 C and x = 0 the extracted cells gave 46.2 µW in 652 s of CPU (`make sim CORNER=ss VDD=1.62 TEMP=-40`, 2026-12-24, on a host shared with a CI run). The deck, log and bitstream lie under build/sim/. `make bench-NAME CORNER=..` runs one block bench from benches/, and `make review-r1` runs the start-state check of the design review.

## Tools

The project needs ngspice (45), xschem, Magic, netgen and KLayout (with its Python module for the layout picture), Icarus Verilog 13, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A with sky130_fd_sc_hd), GNU make, Python 3.11 with the packages of requirements.txt (`make setup`), and `signoff`, the sign-off command installed on the machine. `signoff run signoff/penny_gauge.toml` runs every bench at the locked corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics: int1, g2, g2bias, int2, comparator, phasegen |
| layout/ | Magic Tcl of the four drawn cells (the core with its three leaves, int2, the comparator and phasegen), and the script of the layout pictures |
| spice/ | hand-written levels: core.spice (int1, G2, bias) and penny_gauge.spice (whole modulator) |
| benches/ | ngspice testbenches; loop.spice holds the sources, timestep marks and start state shared by the whole-modulator benches, and late_decisions.spice fails any of them whose StrongARM decides after the last mark |
| penny_gauge/ | deck composer, bitstream density and sine fit, in-loop fit of int1, int1's charge per bit, the Python model with its fits and SNDR, the figures of the decimated word, the test-mode and counter benches, the decimator's twin and its bench runner, datasheet writer, run-time report |
| rtl/ | digital block pg_digital.sv with the sinc³ decimator (decimator.sv) and the test-mode counter (tm_counter.sv) |
| flow/ | pg_digital's OpenROAD flow: configuration, constraints and the script that reports slack, violations, cells and area |
| signoff/ | sign-off configurations (the whole modulator and each drawn cell), the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, design notes, model notes, floorplan, crossings table and the layout pictures |
| tests/ | unit tests, their cases, and the planted faults of the sign-off configurations |
