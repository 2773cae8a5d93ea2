# Design notes

Each entry is a failure we met while building the modulator, with its cause and the fix that went in. Figures are from the schematic with wire loads unless an entry says otherwise.

## Comparator held at its metastable point in the loop

The first whole-modulator run at tt gave a density of 0.457 at x = 0, long runs of equal bits and 48.6 µW. Probing the loop showed v2 at +3 to +20 mV while the comparator kept deciding 0. Both StrongARM outputs sat at 0.865 V through the whole of φ1d, with 55 µA flowing, so the SR latch saw neither set nor reset.

- Cause: the modulator deck ran with a 2 ns maximum step. With steps far longer than the latch's regeneration time constant (tens of ps), the trapezoidal rule maps the unstable latch mode onto a factor close to −1 a step, and each step's Newton solution stays at the symmetric operating point. The comparator bench ran with 20 ps steps and resolved 0.5 mV in 0.64 ns at tt, so it did not show this.
- Fix: the loop bench (benches/loop.spice) carries a source on a node of its own whose corners put a timepoint every 0.1 ns from 4 to 14 ns after each CLK rise, which covers φ1d's edge and the regeneration at every corner. Over 64 clocks at tt the decisions then matched a run with a 50 ps maximum step everywhere (no decision against the sign of v2, smallest |v2| 16 µV). A 0.2 ns spacing still gave four wrong decisions in 64 clocks, and a global 0.25 ns maximum step gave one.
- Result: density 0.500 at tt, x = 0, and 22.8 µW, because the stuck latch had been drawing static current. The 256-clock run costs about 300 s of CPU at tt instead of 115 s.

## Test-mode mux compressing the input at ss

With the comparator fixed, the densities at ss, 1.62 V and −40 C came out at 0.336 and 0.660 for x = −0.4 and +0.4, outside the rows, while the plan's equations with the ss block figures give 0.3125 and 0.6875. Fitting the per-clock change of v1 in a 16-clock run at ss showed the input term 17 % short of the feedback term (k1 of 1.17 against 1.03 at tt). The shortfall appeared only in clocks where R1 carried about 0.42 V, so a series element was compressing the current.

- Cause: the test-mode mux in series with R1 was a minimum-size transmission gate of regular-threshold devices. At ss and −40 C neither device is well on between 0.78 and 1.02 V, so the mux added a few hundred kΩ that rose with the current.
- Fix: the mux uses low-threshold devices, 2 µm wide (PMOS at L = 0.35 µm). The same 16-clock run then gave an input-to-feedback ratio of 0.384 against 0.4 ideal (k1 of 1.04). An 8 µm mux gave 0.384 as well, so the mux no longer sets it. A 6 µm S1 made it worse (0.368), which points to S1's charge injection at the 0.6 V and 1.2 V top-plate levels for the remaining 4 %.

## Phase generator latch with a memory

The first phase generator used a cross-coupled NAND latch. Its φ1 and φ2 outputs carried different loads, so the latch's switching point depended on the state it came from, and t_no differed between the two edges. The NAND latch was replaced by inverters and a NOR set-reset latch with equal loads. PH1D is now gated from the buffered CLK, which gave a fall margin of 0.3 to 0.6 ns between PH1D and PH1 at every corner. The block's operating point needs gmin stepping, which ngspice applies on its own.

## Second integrator residue at ss

At ss, 1.62 V and −40 C the C2b bottom plates did not settle back to VCM before φ1d. The VCM switches pass 0.9 V, where a standard NMOS is close to off. The VCM switches were widened from 6 to 40 µm and made low-threshold, which leaves a top-plate residue of −0.077 mV at PH1D at ss. A decoupling capacitor on VCM had been tried first and did nothing, because the two bottom plates swap their charge through the switches and the VCM source carries almost none of it.

## First integrator reference load

The first estimate of the reference load assumed that each C1 bottom plate draws its full charge from VREFP or VREFN every clock. The bottom plate moves while its top plate floats, so the references see only the plate's parasitic capacitance and the charge that the other bottom plate swaps with it. No decoupling is needed on the first integrator's references.

## Bias start-up check that passed a dead bias

The start-up bench first measured the settling time of each supply ramp against its own final current. A bias that never starts settles at zero and passed. The bench now takes the final current from a separate operating point seeded with .nodeset at the running state, fails if the ramp ends more than 10 % away from it, and fails if that operating point carries less than 0.5 µA. A copy of the bias with the start-up device removed and 10 pF holding PG to VDD and VBN to VSS ended at 0.02 µA and the bench printed its error. Without the holding capacitors the bias also started from the ramp alone, so the ramp does not prove the start-up device on its own.

## Bench arithmetic in ngspice

ngspice's `let` did not accept a number with a scale suffix (`4m`), so the G2 gain came out as no value at every corner. Benches write such numbers with an exponent (`4e-3`). A `let a = b > c` is read as a redirection, so comparisons use `gt`.

## Run-time report without wall time

The first CI report of run times printed n/a for the wall time of every run. The benches ended with `rusage time`, which prints only ngspice's analysis (CPU) time. They now end with a bare `rusage`, which prints the total elapsed time as well, and the report fails when a run log lacks either figure.

## Corner parameters overriding the deck

The deck composer first placed the corner parameters after the deck's own `.param` lines. Because the last definition of a parameter wins, a command-line override such as `xin` could be replaced by the deck's default. Overrides are now written last, just before `.end`.

## Sine gain close to its floor: S1's channel charge

The 1024-clock sine at tt gave a gain of 0.952 against the 0.95 floor, and a least-squares fit of v1 in the loop gave k1 of 1.024, 1.020 and 1.030 at tt, ss and ff. k1 rose with the width of S1 (1.006, 1.015, 1.029 and 1.050 for 0.42, 1, 2 and 4 µm in benches/int1_loop.sp), and the excess scaled as 1/α1.

- Cause: S1 closes with the C1 top plate at VCM ± V_R/2, a level set by d, and its channel charge, whose slope is the sum of both devices' gate capacitances, is drawn from C1. At opening part of it goes to the R1 side, where it leaks away through R1 in phase 2. In the loop at tt the R1-to-S1 node jumped by +77 mV and −69 mV at opening, which is ±0.7 fC a clock with the sign of d and predicts the whole excess. The DFF's change of d just after PH1D falls carries no share: driving d in the middle of phase 2 instead moved k1 by at most 0.0005, because S1 is off 0.4 ns before d moves.
- Fix: S1 is 1 µm instead of 2 µm, and a dummy transmission gate of 0.42 µm sits on each R1-to-S1 node with both terminals on it, clocked against S1. It takes S1's charge at opening and gives its own back at the input's level when S1 closes, so the channel then acts as a capacitor on that node, which adds to α1 for input and feedback alike. Dummies on the C1 side cannot do this, because both their terminals are on C1.
- Result on the schematic: k1 in the loop 1.0006, 0.9993 and 1.0023 at tt, ss and ff, and a sine gain of 0.974 at tt (1024 clocks, 948 s of CPU).

## Ringing in the in-loop fit

The trapezoidal rule rings v1 by about ±60 µV at the sample points in phase 2, which gave a fit residual of 100 µV a clock. The fit deck (benches/loop_fit.sp) averages v1 over the last 20 ns of each phase 2, which brings the residual to 8 µV on the schematic.

## Timestep marks in the int1 loop bench

The first int1_loop bench repeated its 0.1 ns marks every 1.5 clocks, and the StrongARM then made one or two wrong decisions in 96 clocks at ss even with ±10 mV at its input. The marks now follow each PH1D edge, as in the loop bench.

## Residue at the PH1D edge that was a voltage drop

The old int1_step printed a 0.53 mV residue at PH1D. It was the drop of the integration current across the 1 kΩ reference source, not a settling residue. The bench now takes each residue 0.3 ns before its edge leaves the rail and against the moment that matters: when S1 and S2 open.

## G2 gain from the split pair

The drawn input pair is two parallel halves per device for the common centroid. The halves fall into another model size bin than one device of the full width, and the extracted gain came out 2 % lower (5.80 against 5.93 at tt). The schematic with the pair split the same way gives the same 5.80, so it is the model and not the wiring.

## PG shorted to VBN in the bias leaf

The first LVS of g2bias found PG and VBN shorted. The PMOS gate riser overlapped the MN2A gate riser on metal1, and DRC stayed clean because both were the same layer. The riser was moved.

## Stale cell contents in Magic

`load CELL -force` reads a CELL.mag left in the working folder, so a rebuild painted over the old drawing and a short survived its fix. Each leaf's draw procedure now empties its cell after loading it, and the core is built in its own folder under build/.

## G2 offset over its budget

The G2 input-referred offset came out at σ 2.8 mV over 20 seeds (2.0 to 2.2 mV on the first extracted core) against the 2 mV budget. The input pair dominated: twice its area gave 2.16 mV on the schematic. A pair at 6.4/6 µm gave 1.5 mV but a gain near 9, because a wider pair at the same tail current raises gm. The pair is now 3.2/12 µm, four times the area at the same W/L, which gives σ of 1.5 mV on the schematic and 1.04 to 1.28 mV on the extracted core, with the extracted gain at 5.83 to 5.94. The extracted figure is the lower one because the layout draws each device as two halves, and the kit's models give each its own draw, so the schematic's 1.5 mV is the figure to budget with.

## Mismatch draws that follow the compatibility mode

A seeded deck composed by hand did not give signoff's sample of the same seed, because the kit's mismatch draws depend on ngspice's compatibility mode. The deck composer's `--seed` writes a .spiceinit with `ngbehavior=hsa`, the mode signoff uses, and `make bench-g2_offset BENCH_ARGS="--seed 3"` then gives signoff's sample 3 (3.40 mV on the old pair).

## Timestep marks per corner

The 0.1 ns marks ran from 4 to 14 ns after every CLK rise, which cost 260 s of CPU for 256 clocks at tt. They now run from 0.6 ns before each corner's own PH1D edge to 3.4 ns after it (8.09 ns after CLK at tt, 11.39 ns at ss, 6.52 ns at ff, regeneration 0.25 to 0.9 ns), 170 s at tt. Away from the locked corners the deck composer sets `corner_conditions=0` and the window spans the edges of every process and temperature at the run's supply. Against a run with a 50 ps maximum step the decisions matched for 128 clocks at tt and ff and for 107 at ss, where the runs parted at a clock with v2 = −0.9 µV. Each decision followed the sign of its own v2 down to 3 µV. The runs part sooner at the default reltol, because v2 drifts 20 to 100 µV from the 50 ps run, which is accuracy of v2 and not the latch. reltol 1e-4 holds them together but doubles the CPU, so it is not used. The window was later cut to 1.8 ns after the edge, under Run-time budget with no margin.

## PH2D and PH2 falling together in the int2 bench

With PH2D and PH2 falling at the same instant in int2_step, the switches turning off together gave a false C2b residue of 0.05 mV. PH2D now falls 0.3 ns before PH2, as phasegen makes it, which moves α2 by 0.3 %.

## Via landings on narrow device contacts

The first int1 layout used square via1 landings of 0.26 µm, the width Magic asks for. KLayout's deck and Magic's full rules both flagged 1,300 places, because a via1 needs 0.085 µm of metal on two adjacent sides and Magic centres the cut in the landing. Every landing is now 0.32 µm square (via2 and via3 0.4 µm), and the source and drain landings of each transistor sit 0.25 µm (0.35 µm for L = 0.35 µm) off its centre so that two landings of one device stay 0.18 µm apart.

## Gate stubs of stacked rows shorting two gate nets

The first int1 LVS found TM shorted to D and PH2B to DB. The NMOS gate stubs run up and the PMOS gate stubs run down into one metal3 channel, and where an NMOS and a PMOS stood at the same x their metal2 stubs overlapped between their two tracks. The PMOS row now sits half a device pitch to the right of the NMOS row.

## Floating dummy column in the C1 array

The right-hand column of dummy MIM units was shorted plate to plate but tied to nothing, because both plate buses leave the array through the channels beside it. LVS passed, since a shorted dummy is dropped, but the extracted netlist had a floating net and the operating point of every bench through the core failed with a singular matrix. The column now reaches the bottom dummy row, which is tied to VSS, through a metal2 strap under the channel.

## Supply routes crossing the VBN bridges

The first core had VDD shorted to VSS. The supply routes landed on the G2 and bias straps at their labels, halfway along, where the metal3 bridge that carries VBN across each strap lies. The routes now land near the left end of each strap.

## Pin look-up in batch Magic

The core script finds each leaf's pins with findlabel. In batch Magic findlabel needs a box in the loaded cell and leaves the box where it was, without an error, when the label is missing, so the first core's routes ran to the previous pin. The look-up now sets a box first and fails when it did not move.

## Bias start-up hidden by the core's own time constants

The bias bench now runs on the core, since the core is simulated from its extraction and the bias has no bench of its own there. Its first form took the current at the core's VDD and reported 19 µs at tt. That current holds G2's load current, which settles with R2 and the 8 pF int2 load, and the G2 gates reach their common mode only through R1 and C1 (14 µs). The bench now takes the current at each core's VSS, where the bias and G2 tail currents return, and starts the ramps with the C1 plates at VCM. At tt it gives 0.49 µs, the figure of the bias leaf alone (`make bench-bias CORNER=tt`).

## Probes inside the extracted core

signoff turns a probe v(x1.n) of a listed cell into the flattened name x1_n only when the deck instantiates that cell at its own top level. A probe or .ic through another level (a bench subcircuit, or the penny_gauge subcircuit) keeps the schematic path, which does not exist in the extraction, and ngspice stops with an .ic syntax error. The benches that reach inside the core now instantiate it at the top level.

## The drawn R1-to-S1 node

On the first drawn core the loop's own fit gave k1 of 0.80 and α1 of 0.0115 at tt, far from the schematic's 1.00 and 0.0065. The R1-to-S1 nodes ran through the whole switch block to R1 strips at its far end and carried 41 fF, which the node shares with C1 at each S1 closing. R1 now sits beside S1, in four 33.75 µm segments between the NMOS and PMOS channels, and the node carries 21 to 23 fF. The fit then needed a term for the bit before, which took its residual from 54 µV to 7 µV: the node still settles through R1 during phase 2, so part of the previous top-plate level, which d sets, reaches C1 at the next closing. With that term the fit gave k1 of 1.010, 1.022 and 1.000 at tt, ss and ff and previous-bit terms of −1.8 %, −2.8 % and −0.9 % (`make fit-k1`). The RP and RN risers were then set 4 µm apart, because a coupling between the two nodes counts twice for the differential signal, which gave 0.968, 0.973 and 0.967 and −0.7 %, −1.4 % and −0.2 %. k1 moves by several percent for a few fF here.

The cause was coupling, not the node's size. With the extracted netlist of the second drawing at tt, deleting the two 5 fF couplings between each R1-to-S1 node and its own C1 top (RP to T1P, RN to T1N) and the 3.4 fF from RN to G2's positive gate took the fit from 0.968 to 1.000. Deleting every capacitor on RP and RN gave 0.994, and adding 5 fF from each node to the other side's top gave 1.014. The node swings by a bit-dependent step in phase 2, so a coupling to its own top plate takes charge from C1 with the sign of d, about 0.9 % of k1 for each fF. In the drawing, RP's metal3 track lay beside T1P's and RN's beside T1N's. RP and RN now take the two tracks nearest the switches, which leaves 0.74 and 0.97 fF to their own tops and 0.1 fF across (`signoff sim signoff/core.toml g2` extracts the core in a few seconds, which made the track order quick to try). `make fit-k1` then gave k1 of 0.991, 1.000 and 0.990 at tt, ss and ff, with previous-bit terms of −0.4 %, −0.9 % and −0.1 %. That meets half of the old excess at tt and ss but not at ff, where 0.993 is the bar. The row stays open (int1_k1_extracted) after three attempts. The remaining coupling of under 1 fF comes from the stubs and vias around S1, and a matched cross coupling to the other side's top would be the next step.

## Operating point of the extracted core at ff

The first modulator and fit runs at ff on the extracted core stopped with "out of range for ^" in the body of an R1 segment. The R1-to-S1 nodes and the joints between R1's segments float at the operating point while S1 is open, and in the compatibility mode that sign-off uses the poly body model's first Newton step overflowed. The loop decks start the R1-to-S1 nodes at VCM with .nodeset. That alone was enough for one drawing of the core but not for the next, and the joints cannot be set, because the extraction names them by position. Starting every operating point from gmin stepping (`.option noopiter`) cured ff, but at ss the loop then stalled with DOUT low for all 256 clocks (density 0 in a CI run), which is not explained yet. The modulator, sine and fit decks therefore use gmin stepping only above 1.9 V. 24-clock runs at ss and ff and the CI run of 2026-12-23 then gave no error and densities within 0.005 of (1 + x)/2 at every corner.

## Reference settling on the extracted int1

With its extracted wiring, each C1 bottom plate carries about 150 fF to the substrate against the 30 fF estimate, and the 1 kΩ reference source dips by 100 mV when the bottoms switch at the start of phase 1. The step is 0.3 to 0.7 mV from its final value, referred to the comparator input, when PH1D rises at tt, ss and ff. The top plates then hang on R1, so that part of the step still reaches them and scales k1 with the present bit alone, as the settling rule allows. The residues that the rule holds, when S1 and S2 open, stay under 0.2 µV.

## Routed counter reporting false DRC faults

The first routed test-mode counter showed 565 shorts and spacing faults from `drt::check_drc`, which ran after `extract_parasitics`. Extraction reorders the wires in the database, so the check read a wrong picture. flow/flow.sh now checks DRC and antennas before extraction, and the count is 0. A short planted on metal2 gave 8 faults, so the check sees real ones. After extraction, 162 drivers had no parasitics, because extraction does not load them into the timer. The script writes the SPEF and reads it back, which leaves only `clkload0/Y`, a dummy load that clock-tree synthesis leaves, unannotated.

## X outputs in the gate-level reset test

The routed counter, run once by hand with the kit's functional cell models, showed 13 unknown output bits when they were sampled 1 ns after RST_N fell, because the reset path has several gate delays. The reset test now samples a quarter of a half-period later and gives 0 on the RTL and on the routed netlist. The gate-level run is not part of CI.

## Two circuits in one test-mode process

The test-mode sample first held the G2 offset deck and the comparator's bisection in one circuit. ngspice stopped on two sources of one name, and after renaming each sample took 21.6 s of CPU, because every transient trial also solved the held G2 core and its gmin stepping kept failing. The sample's control script now sources the G2 deck as a second circuit in the same process, which takes about 6 s. The seed is set again as each circuit loads, so a sample draws the same mismatch as the row's own deck (G2 at seed 3: 0.5938 mV both ways).

## Second integrator's share of the bit before

The first fit of int2 in the loop gave β2 = 0.57 and α2 = 0.038 with a residual of 121 µV. Moving the v2 sample point showed no settling residue. v2 depends on the bit before, because G2's output node holds part of the last C2 top-plate level through phase 1 and shares it with C2 when S3 closes (about 50 fF explains the size). The fit now has a column for d[n−1], which takes the residual to 10 µV, and the model folds that share into k2 as it does for k1. At tt the present-bit k2 is 0.134 and the share 0.039, so the model's k2 is 0.173, while the step bench, which holds the bit, gives 0.133.

## Model fits that needed care

- In the three-input fit of the agreement bench β2 came out as 1.005, because the DC level of v2 follows x by about 0.6 %. That fit gets a column for x when its runs have more than one input, and the model leaves the term out.
- The composed model decks first included benches/loop.spice by path, so signoff did not rename its .ic and .nodeset nodes to the extracted core's, and the runs stopped on missing nodes. The composer now copies the project's own includes into the deck before the names are mapped.
- A tanh through the whole G2 sweep gave a gain of 6.27 against the bench's 5.93. G2 and its offset now come from a cubic within ±20 mV, and V_L from the tanh.

## Comparator noise and the in-loop G2 offset

The model's estimate of the comparator's input noise is 0.82 mV at tt, 0.52 mV at ss and 1.19 mV at ff, against the plan's 0.5 mV. It rests on the pair's integration time (0.09 to 0.31 ns), which is itself an estimate, and it is the source that sets the SNDR (75.0 dB alone at ff, doc/model.md). The 72 dB row holds at every corner, and the 78 dB stretch row is missed. The constant of the int2 fit puts 2.4 to 2.6 mV of offset at G2's input at every corner, against a DC-sweep offset near zero and the plan's 1 mV of systematic offset. The density rows and the test-mode counts (508 to 515 over 20 seeds) hold with it.

## G2 outputs starting above the supply

The whole-modulator decks now solve with KLU, which took a 256-clock run at ss from 353 s to 322 s of CPU. Its first run at ss, x = 0.4, gave a density of 0: the operating point that starts the transient had G2N at 3.15 V, above the 1.62 V supply, and the loop never took DOUT high. A .nodeset on G2's outputs did not move that point. PH2D holds S3 closed at the start, so G2's outputs sit on the C2 tops, and an .ic now starts them at the C2 tops' own values. The same run then gave 0.695 (`signoff sim signoff/penny_gauge.toml modulator --corner ss --at xin=0.4`). The stall with gmin stepping at ss in the notes above had the same symptom and may have had the same cause, but that was not run again.

## G2's output common mode at the fast, hot, low-supply crossing

At ff, 85 C and 1.62 V, G2's output common mode was 1.140 V, below the 1.15 V that the headroom budget leaves the comparator's input (doc/crossings.md). The constant-gm bias sets gm by R_B, so a longer R_B lowers the tail current and lifts the outputs. R_B went from 10.3 µm to 10.6 µm (two 5.3 µm strips in the layout), which gave 1.158 V there and a schematic gain of 5.80, and the extracted gain fell from 5.83 to 5.68 at ss (`signoff run signoff/core.toml`), still inside 5 to 7.

## Run-time budget with no margin

The CI run of commit 7f83cc6 gave 135.2 CPU-minutes, under the 150 that .ci/run holds. Two runs of commit e33957a, whose decks are the same, gave 159.3 and 162.3 and failed that budget, while both sign-offs passed, and a later CI run of the same decks gave 174.9. The same decks took 10 to 65 % more CPU there (a 256-clock modulator run at tt 316 s against 345 to 454 s, a test-mode sample 2.7 s against 4.5 s), with nothing else running on the machine, so the host was slower. The 256-clock modulator decks of the density rows and of the agreement bench take 92 of the 135 minutes, and the 1024-clock sine 20 more.

- Cause: the work had no margin for a slower host. Of the 365 timepoints a clock at tt took, 186 fell in the 5 ns around the 0.1 ns marks, about 80 at the two CLK edges and about 100 over the settled parts of each phase, where the 2 ns maximum step set them. With the marks narrowed and a 5 ns step, one clock still took about 1,070 Newton iterations: about 700 in the 8 ns after each CLK edge, where phasegen, the switches and the latch move, 235 over the marks and 130 over the remaining 175 ns.
- Fix: the marks now run from 0.6 ns before each corner's PH1D edge to 1.8 ns after it (25 timepoints instead of 41), since the latch regenerates in 0.25 to 0.9 ns; the maximum step is 5 ns; and the charge floor of the timestep control (chgtol) is 3e-14 C, which loosens the bound only on nodes under about 20 fF. Over 64 clocks at tt and x = 0.4 the Newton iterations fell from 90,260 to 63,292. A 20 ns maximum step saved a little more but stepped over a PH1D edge at tt and gave a decision against the sign of a 654 µV v2, so it is not used. A bench-side element that senses the latch's differential mode, meant to make the timestep control follow regeneration in place of the marks, failed: with no marks the latch stuck in 21 of 64 clocks at tt and 29 at ss, because the implicit solution settles on the metastable point, whose smooth waveform gives the timestep control nothing to bound.
- Check against a 50 ps maximum step, run by hand on the sign-off's own modulator decks cut to 64 clocks at tt (x = 0.4), ss (x = 0) and ff (x = −0.4), with only the marks, the step and chgtol changed: no decision against the sign of its own v2 at any corner, down to 10, 27 and 39 µV. The bitstreams matched the 50 ps run for 61, 40 and 39 clocks; the old plan matched for 64, 40 and 19. Before the runs parted, v2 differed from the 50 ps run by at most 275, 176 and 405 µV, against 33, 190 and 209 µV for the old plan. The old plan drifts as far at ss and ff, so this is the accuracy of v2 at the default reltol (see Timestep marks per corner), which grows with the clocks until the runs part, and not the latch. The in-loop fit of int1 over 128 clocks at tt gave k1 of 0.9908 with the new plan, 0.9931 with the old and 0.9918 with the 50 ps step (fit standard error 0.001).
- The PH1D edge now lands 0.18 to 0.23 ns later than in the 50 ps run (0.02 to 0.08 ns with the old plan), inside the marks at every corner.
- Result: the CI run of commit 8a08a2b on a clean clone gave 96.1 CPU-minutes over 293 ngspice runs, against 135.2 for 7f83cc6 on a host of the same speed, with 256-clock modulator runs of 186 to 209 s and the sine at 841 s. Both sign-offs passed, with the densities, the model agreement and the test-mode counts as before and the sine gain at 0.9785. On a host 30 % slower, as the run at 174.9 was, the same work would come to about 125 CPU-minutes; that is an estimate, not a run.

An earlier CI run gave 165.1 CPU-minutes while other simulations ran on the same machine beside it, with 256-clock runs at about 850 s instead of 350 s. With more ngspice runs than cores the runs slow each other far more than their share of the cores, so .ci/run now keeps the model and agreement decks to one at a time inside signoff's own jobs.

## Fault patch after the comparator redraw

Redrawing the comparator moved the lines around its input pair, so tests/faults/comparator_pair_narrow.patch no longer applied. The patch was written again against the new drawing with the same change (M2 and M3 at W 1, L 0.5), and the netlist of the patched copy carries W = 1 for both.

## C1 doubled and R1 halved

For the 80 dB aim C1 went from 8 to 16 units of 30 × 30 µm a side (about 29 pF) and R1 from L = 135 µm to 64.4 µm, so R1's noise power halves while α1 stays where it was. Halving L alone (67.5 µm) gave α1 of 0.00625 against 0.00653 at tt in the step bench, because S1 and the test-mode mux keep their resistance and become a larger share of the branch. The figures below are from `make bench-int1_step` on the schematic, at commit 66df4d0 before the change and 8b5be99 after it.

| Corner | α1 before | α1 after | k1 before | k1 after |
|---|---|---|---|---|
| tt | 0.006534 | 0.006540 | 1.0016 | 1.0011 |
| ss | 0.004932 | 0.004876 | 1.0037 | 1.0025 |
| ff | 0.008728 | 0.008849 | 1.0002 | 1.0001 |

The S1 dummies stay at 0.42 µm, since the step bench shows no k1 error to take up. The C1 array now has eight active columns in the order P N N P P N N P inside the dummy ring, and each R1 is two 32.2 µm strips, interleaved P N P N between dummies beside S1. The core is 116,425 µm² with 4,565 fF of extracted wiring (core.area_um2 and core.wiring_fF of `signoff run signoff/core.toml`, commit eb011b3), against 89,763 µm² and 2,971 fF before.

## k1 on the extracted core after C1 was doubled

The in-loop fit of the first drawing with the larger C1 (attempt 4, commit 8b5be99, `make fit-k1`) gave k1 of 0.9928 at tt and 0.9925 at ff, against the 0.993 bar, with previous-bit terms of +0.07 % and +0.08 %. The sum of k1 and its previous-bit term went from 0.987 to 0.9935 at tt, so the total error did halve with C1. The present-bit k1 gained less, because the R1-to-S1 node now settles through half the resistance in phase 2 and carries almost none of the bit before into the next clock, which had offset part of the error.

- Cause: the couplings of RP and RN to their own top plates were 0.74 and 0.97 fF, and to the other tops only 0.11 and 0.04 fF. Most of it sits in S1 itself and its stubs. In the extracted netlist at tt, deleting the two own couplings gave k1 of 0.9959, and adding cross couplings equal to them gave 0.9958, so a matched cross coupling does as well as none.
- Fix (attempt 5): S1 and its dummy are mirrored between the NMOS and PMOS rows, so that one T1P stub and one T1N stub cross the RP and RN tracks. A metal4 spur of T1N stands on the outer side of the RP riser (5.5 µm), and one of T1P on the outer side of the RN riser (5.8 µm). The lengths were set from the extracted netlist of `signoff run signoff/core.toml --only lvs,pex`, which takes seconds.
- Result (commit eb011b3): RP couples 0.731 fF to T1P and 0.730 fF to T1N, RN 0.889 fF to T1N and 0.898 fF to T1P. `make fit-k1` gave the figures below, which meet the bar at every corner.

| Attempt | tt | ss | ff |
|---|---|---|---|
| 4: C1 at 16 units, R1 at 64.4 µm, tracks as before | 0.9928 | not run | 0.9925 |
| 5: S1 mirrored, cross-coupling spurs | 0.9976 | 1.0001 | 0.9962 |

With attempt 5 the previous-bit terms are +0.07 %, +0.15 % and +0.05 % and α1 in the loop is 0.00680, 0.00517 and 0.00900 at tt, ss and ff. These values are lower than the model fits of the old core (0.0075, 0.0059 and 0.0097), because the drawn R1-to-S1 node now shares its charge with a C1 twice as large.

## G2 and int2 scaled for half of G2's noise power

G2 now runs at twice the tail current (MTAIL1 and MTAIL2, two copies of the bias unit MN1) with R2 halved (L = 67.5 µm a side) and the pair twice as wide (6.4/12 µm, drawn as two common-centroid groups of four 1.6 µm halves between dummies). gm·R2 and the output common mode are unchanged, and the bias is unchanged. int2 has C2a of ten units and C2b of two, so k2 keeps its unit ratio. The figures below are from `make bench-int2_step` on the schematics at commit 07d823f, against commit 66df4d0 for the old design.

| Figure | tt | ss | ff |
|---|---|---|---|
| α2, before and after | 0.01024, 0.00976 | 0.00910, 0.00867 | 0.01159, 0.01106 |
| k2, before and after | 0.1334, 0.1328 | 0.1311, 0.1286 | 0.1337, 0.1334 |
| C2b residue at firing, after | 0.007 µV | 8.3 µV | 0.06 µV |

- The first cut doubled the capacitors and halved R2 alone, and the C2b residue at firing came out at 0.31 mV at ss, against 0.1 mV. The VCM switches see twice the charge with the same on-resistance. Widening only their NMOS (80/0.15) made it worse (1.3 mV), because at 0.9 V and −40 C the low-threshold PMOS carries most of the current. The PMOS is now 80/0.35 with its driver at 16/4, which leaves 8.3 µV in int2_step and 0.019 mV at PH1D in int2_comparator at ss. A 60/0.35 PMOS gave 0.051 and 0.078 mV, too close to the limit for the second bench.
- With the reference switches unchanged, k2 at ss fell from 0.131 to 0.124, because C2b now settles through the 1 kΩ source and the switches twice as slowly while its top plate hangs on half the resistance. The reference switches and their gates are twice as wide, which gives 0.129.
- α2 is 4.6 to 4.8 % lower at every corner. About 9 fF at int2's input (its wire load and S3's junctions) charges to G2's output level while S3 is open and is shared with C2 when S3 closes, which acts as a conductance beside R2. Its share of α2 halves when C2 doubles. S3 is twice as wide for R2 halved, which recovered 1.3 % of it. The extracted G2 output nodes carry twice the wiring capacitance of the old drawing (16.9 and 19.1 fF against 7.7 and 10.2 fF), so the same share in the loop should hold better than on the step bench, but the loop fit has not been rerun.
- int2's supply power in int2_step at tt rose from 3.87 µW to 6.12 µW, from the wider switches and gates, and the G2 tail current from 0.81 µA to 1.63 µA (`make bench-g2_bare CORNER=tt`). With C2b's reference charge doubled as well, the modulator deck at tt and x = 0 gives 35.8 µW against 30.0 µW (`signoff sim signoff/penny_gauge.toml modulator --corner tt`, extracted core, commit 0e8c6b9). That is more than the 2 µW planned for this step. Rescaling the bias (R_B longer, four tail units) would take back an estimated 1.5 µW, which was not tried.

### Output tracks beside the inputs

The first drawing of the wider G2 ran the OUTP track beside the INN track for 60 µm. The extraction gave 4.7 fF from OUTP to G2's negative gate against 1.1 fF from OUTN to the positive gate, and the model's fit at tt put int1's β1 at 0.9870 and k1 at 0.973, against 0.9918 and 0.987 for the old core. That coupling runs from each half's drain to its own gate, so it feeds G2's output swing back onto C1 through S2. A VSS track now lies between the input and output tracks, which leaves 0.9 and 1.1 fF, and the fit gives β1 = 0.9901 and k1 = 0.981.

### Model with the new G2 and int2

The model bench at tt (`MODEL_JOBS=2 signoff sim signoff/penny_gauge.toml model --corner tt`, extracted core, int1 unchanged) gives these fits before (commit 66df4d0) and after (commit 473129d).

| Figure | Before | After |
|---|---|---|
| α1, β1, k1 | 0.00750, 0.99183, 0.987 | 0.00742, 0.99009, 0.981 |
| α2, β2 | 0.01305, 0.98196 | 0.01254, 0.97519 |
| k2 (share of the bit before) | 0.171 (0.038) | 0.139 (0.011) |
| e2 estimate | 23.2 µV | 16.3 µV |
| G2 only | 82.1 dB | 82.9 dB |
| Comparator only | 78.7 dB | 73.8 dB |
| Peak SNDR | 76.7 dB | 72.4 dB |

G2's noise falls as planned, but both integrators leak more, and the comparator's share grows by 5 dB. `python3 -m penny_gauge.model noise` on the new tt parameters with β1, k1, k2 and int2's excess leak (1 − β2 − α2, 0.0050 before and 0.0123 now) set back to the old fit gives 76.1 dB, with G2 alone at 84.8 dB, so the loss comes from the fitted leaks and not from G2's noise. int1's part follows the G2 gate node, whose pair capacitance doubled while C1 did not, and should shrink once C1 is doubled. The extra leak of int2 has no mechanism yet. It moved from 0.0071 to 0.0123 when the shield added about 6 fF to VSS on the G2 outputs, which is far more than charge sharing on 19.6 pF explains.

The same bench at ss and ff (commit 473129d) gives these figures, against 76.1 and 74.1 dB in the CI run of commit 8a08a2b.

| Figure | ss | ff |
|---|---|---|
| α2, β2 | 0.00879, 0.99918 | 0.01614, 0.96988 |
| k2 (share of the bit before) | 0.148 (0.007) | 0.137 (0.008) |
| e2 estimate | 10.8 µV | 22.6 µV |
| Comparator only | 85.3 dB | 72.4 dB |
| Peak SNDR | 78.8 dB | 70.9 dB |

At ff the peak falls below the 72 dB row. The drawing without the shield (commit 59c86c5) gives 71.0 dB there, with β1 = 0.98646 and β2 = 0.97475, so the shield is not the cause, and the fit moves leak between the two integrators from one drawing to the next. At ss β2 + α2 comes out above 1, which no passive integrator can do, so the single-input fit of int2 does not pin its leak, and the comparator's share follows that leak by several dB either way. The fit needs a better-conditioned form (the agreement bench's three inputs, or a longer run) before the G2 step can be judged on the SNDR.

## Comparator noise from a short integration

The model's estimate of the comparator's input noise was 0.82, 0.52 and 1.19 mV rms at tt, ss and ff, against the 0.3 mV that an 80 dB peak needs. The StrongARM's pair (4/0.5 µm) ran in strong inversion on a 1/0.15 µm tail and discharged its drains, which carried little more than their own junctions, in 0.09 to 0.31 ns.

- Cause: the sampled variance goes as (I/gm)/(C_drain·ΔV), and both terms were poor: a low gm/I and a few fF on each drain.
- Fix: the pair is 20/0.5 µm, near weak inversion, the tail 1/0.5 µm, and each pair drain carries a 7 × 7 µm MIM capacitor (about 100 fF) to VDD. MIM was chosen over MOS capacitors because it is linear, so the integration gain does not move as the drains fall, and it sits over the devices. The drains start each decision at VDD, so the capacitors start from zero volts. The latch, SR latch and DFF are unchanged.
- The noise copy in benches/model_comparator.sp was a hand copy of the old pair and tail. It is now written from the comparator's own netlist when the model bench composes the deck (penny_gauge/pair.py finds the devices by connectivity: gates on INP and INN, and a tail gated by PH1D between the pair's common source and VSS), and the bench fails when the pair's sides differ or the copy differs from the comparator. For a block bench, `python3 -m penny_gauge.pair build/schematic/comparator.spice -o build/schematic/comparator_pair.spice` writes the copy, and `make bench-model_comparator CORNER=tt BENCH_ARGS="--netlist build/schematic/comparator_pair.spice"` runs it.
- The offset deck's bisection ran each trial with 50 ps marks over 3 ns and stopped 6 ns after the edge. A decision a few µV from the offset now takes about 5 ns at ss, so every trial runs at a 50 ps maximum step to 10 ns after the edge.

Results on the schematic, commit b1ad000:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Pair input density | 7.39e-17 V²/Hz | 5.51e-17 V²/Hz | 9.07e-17 V²/Hz | `make bench-model_comparator` with the copy |
| Integration time | 1.12 ns | 1.51 ns | 0.89 ns | the same |
| Noise estimate, sqrt(S/(2T)) | 0.18 mV | 0.14 mV | 0.23 mV | the same |
| 0.5 mV resolved, positive and negative | 2.63, 2.55 ns | 3.67, 3.54 ns | | `make bench-comparator` |
| 10 µV resolved, positive and negative | 3.14, 3.06 ns | 4.49, 4.36 ns | 2.28, 2.23 ns | `make bench-comparator BENCH_ARGS="--param vin_mv=0.01"` |
| Comparator power (supply current) | 6.99 µW (3.9 µA) | 5.97 µW | 8.17 µW | `make bench-comparator` |
| Offset σ, 20 seeds | 2.53 mV | 2.28 mV | 2.79 mV | `signoff sim signoff/penny_gauge.toml comparator_offset --samples 20 -j 2` |

The comparator's power at tt was 1.52 µW before, so the drain charge costs 5.5 µW there. The common-mode kickback on the inputs grew from 2.4 to 11.6 mV at tt with the wider pair, and the differential part is 0.24 mV. The model bench on the extracted core at tt (`signoff sim signoff/penny_gauge.toml model --corner tt`, commit dde2817) composed the noise copy from its own netlist and gave noise_comparator_estimate_uv = 181.4 and a peak SNDR of 79.61 dB at −2 dBFS, against 76.7 dB before, with R1 and G2 unchanged. With the pair narrowed to 1 µm (tests/faults/comparator_pair_narrow.patch) the offset σ is 12.1 mV at tt, so the row still catches that slip.

## Timestep marks for the slower comparator

The marks of the whole-modulator decks ran from 0.6 ns before each corner's PH1D edge to 1.8 ns after it, because the old latch regenerated in 0.25 to 0.9 ns. The quieter comparator integrates for 0.9 to 1.5 ns and resolves 10 µV 2.3 to 4.5 ns after the edge (ff to ss), so regeneration fell past the end of the marks.

- Fix: the marks now start 0.6 ns before the end of integration and end 0.25 ns after the 10 µV decision, at 0.1 ns spacing: 0.3 to 2.7 ns after the edge at ff, 0.5 to 3.4 ns at tt and 0.9 to 4.8 ns at ss. A second window extends the first per corner, and at a corner's own conditions its points fall on the first's. Away from the locked corners the four windows follow each other from the earliest edge, 9.6 ns in all.
- The first form left no timepoint in the last nanosecond before the edge, where the fit decks average v2, and every v2 sample failed with "out of interval". Three timepoints now sit there.
- Check against a 50 ps maximum step, by hand on the sign-off's own modulator deck (`signoff sim signoff/penny_gauge.toml modulator --corner tt --at xin=0.4`, commit b1ad000) cut to 64 clocks, moved to ss (x = 0) and ff (x = −0.4), with per-clock v2 samples and the marks of commit 0c50875. The 50 ps runs used the default chgtol.

| Figure | tt, x = 0.4 | ss, x = 0 | ff, x = −0.4 |
|---|---|---|---|
| Decisions against the sign of their own v2, marks | 0 of 64 | 0 of 64 | 0 of 64 |
| Smallest v2 decided, marks | 53 µV | 1.1 µV | 16 µV |
| Decisions against their own v2, 50 ps | 0 | 1, at v2 = 3.4 µV | 0 |
| Clocks until the bitstreams part | 21 | 50 | 19 |
| v2 at the parting clock, marks and 50 ps | 53 and −28 µV | −11 and 118 µV | 73 and −119 µV |
| Largest v2 difference before parting | 73 µV | 140 µV | 183 µV |
| PH1D edge later than in the 50 ps run | 0.16 to 0.22 ns | 0.13 to 0.20 ns | 0.24 to 0.27 ns |
| CPU, marks | 158 s | 195 s | 158 s |
| CPU, 50 ps | 1,687 s | 1,679 s | 1,750 s |

Every parting came at a clock where the two runs' v2 had different signs, so it is the accuracy of v2 at the default reltol, as under Timestep marks per corner, and not the latch. The same 64-clock deck at tt with the old comparator and the old marks took 149 s of CPU, against 158 s now (both on the shared machine, so only the ratio counts), and gave 29.9 µW against 35.0 µW for the whole modulator. The 6 % more CPU at tt comes partly from the slower circuit and partly from 33 timepoints a clock from the marks instead of 25 (43 at ss, 28 at ff).

## k1 after the noise steps were joined

With C1 doubled, the R1-to-S1 nodes balanced (attempt 5) and the old G2 and comparator, the loop's fit gave k1 of 0.9976, 1.0001 and 0.9962. With G2 at twice the pair width and the quieter comparator joined to it, `signoff sim signoff/penny_gauge.toml loop_fit --corner ..` (commit 43782ac) gives 0.9932, 0.9929 and 0.9949 at tt, ss and ff, with fit standard errors of 0.0006, 0.0013 and 0.0010. ss misses the 0.993 bar by 0.0001, inside one standard error, so the row stays in signoff/pending with these figures. We did not look for which of the two changes moved k1. G2's input now carries twice the gate area, which C1 sees in phase 2, and that is the first place to look.

## Timestep marks checked on the joined design

The 64-clock check against a 50 ps maximum step was repeated on the joined design, with the same decks as before (the sign-off's own modulator deck at tt, moved to ss and ff, commit 43782ac, marks of commit 0c50875).

| Figure | tt, x = 0.4 | ss, x = 0 | ff, x = −0.4 |
|---|---|---|---|
| Decisions against the sign of their own v2, marks | 0 of 64 | 0 of 64 | 0 of 64 |
| Smallest v2 decided, marks | 21.5 µV | 7.4 µV | 27.0 µV |
| Decisions against their own v2, 50 ps | 0 | 0 | 0 |
| Clocks until the bitstreams part | 64 (never) | 64 (never) | 30 |
| Largest v2 difference before parting | 28 µV | 26 µV | 132 µV |

## Decisions after the last mark

The marks sit at fixed times after each corner's PH1D edge, so a slower comparator or a moved edge can put a decision past them, where the 5 ns steps hold the latch at its metastable point and the run still ends normally. Every whole-modulator deck (modulator, sine, model_loop and loop_fit) now includes benches/late_decisions.spice after its own control block. It fails the run when, in any clock, the StrongARM outputs are on one side of half supply at the last mark, or either output crosses half supply between the last mark and the CLK fall, and also unless exactly one timepoint falls on the last mark of each clock (every CI run found exactly one). It prints decisions_after_last_mark, undecided_at_last_mark and marks_found.

- 16 clocks of the modulator deck at tt and x = 0.4 on the schematics (`python3 -m penny_gauge.deck`, clocks cut by hand): no late or undecided clock, 17 marks found, 11 ones.
- The same deck with the marks moved to end 0.6 ns before the PH1D edge: all 17 clocks undecided at the last mark, 95 crossings after it, exit 1, and 8 ones instead of 11.
- 32 clocks at ss and ff, x = −0.4, on the schematics: no late or undecided clock.
- tests/test_late_decisions.py runs the check on StrongARM outputs from sources: a decision before the mark passes, a decision after it and a crossing after it fail, a crossing after CLK falls (the reset) passes, and a missing timepoint on the mark fails.
- The CI run of commit 6b0c727 ran the check in all 22 whole-modulator runs (9 modulator, 1 sine, 9 agreement, 3 model fits): no late or undecided clock, exactly one timepoint on the last mark of every clock, and every figure equal to that of the run before the check.

## CPU seconds that moved with the host

The CI run of commit 8a08a2b gave 186 to 209 s of CPU for a 256-clock modulator run. On the host of this work the same deck of that commit took 518 s with one other run beside it, and today's deck 581 s, so the host was about 2.6 times slower. With ten runs on eight cores, a 256-clock run of today's deck took 878 s instead of 581 s. A budget in CPU seconds therefore moved by 2.6 with the host and by 1.5 with the load, while the work itself had grown by 12 %, and on this host the whole CI would have been about 270 CPU-minutes.

- Cause: the report summed ngspice's CPU seconds, which measure the host as much as the work.
- Fix: every deck ends with `rusage all`, and the report counts each run's work as its Newton iterations times the matrix's original non-zeroes. Its budget stays at 150 minutes, converted at the rate of the reference host (1.49e7 units a second, from the runs above), and the report still prints the CPU seconds beside the count. A small deck does more units a second than the modulator (1.07e7 against 5.7e6 on this host for the comparator offset deck), so the count overstates small decks against the modulator, which errs on the safe side.

## Operating point overflow at tt after the noise steps

The CI run of commit 4357b0b failed density_m04 and model_agreement at tt, x = −0.4: the operating point of the loop deck stopped at "9.66e+193 out of range for ^" in a res_xhigh_po body of the drawn core, the same overflow that the gmin-stepping start already avoided at ff. The run went on and gave a density of 0.3086, but a run with an error line gives no figure. The decks now start from gmin stepping above 1.7 V, so at tt as well as ff, and ss keeps the plain start. Three-clock runs of the modulator deck at tt with that start, at x = −0.4, 0 and +0.4, gave no error line. The whole CI on clean clones of commits 3655949 and 6b0c727 then gave every density and agreement figure at tt, ss and ff with no error line.

## int2, the comparator and phasegen drawn

Each of the three leaves is drawn by its own Magic script (layout/int2.tcl, layout/comparator.tcl, layout/phasegen.tcl) and signed off in its own configuration, with DRC, LVS and one row on its extraction. The failures met on the way:

- phasegen, PH1D too short at ss. The first two layouts gave 80.2 and 83.5 ns against 85. Each delay node carries about 2 fF of drawn wiring, which is 20 % of a 2.45 µm gate load and 50 to 140 % on the lightly loaded nodes. With the wiring capacitors taken out of the extraction the old sizes gave the schematic's timing exactly, so the wiring alone was the cause. The wiring was cut first (gate contacts in line, one local track between the rows, long nets under the NMOS row), and then the delay chain went from L = 2.45 to 2 µm and the feedback inverters from 1.5 to 1 µm, with every W kept.
- phasegen, an LVS short that DRC could not see: the metal1 ties of the NAND stacks reached the gate contacts and joined clk_a, clk_b and k2. They now stop at the diffusion.
- Magic exits with status 0 after a Tcl error, so make copied an old GDS. Each build now removes its old GDS first and fails on an error line in Magic's log.
- int2, MIM spacing (capm.2b_a in KLayout, capm.11 in Magic) between the VDD strap, the B2 lines in the column gaps and the capm of the units. The strap moved out to 1.6 µm and the column pitch went from 34 to 35 µm.
- int2, latch-up spacing (LU.2, LU.3): the 40 µm and 16 µm switches were more than 15 µm from a tap. Vertical tap strips now run along the block axis.
- int2, k2 of 0.1459 at tt on the first extraction. The INN riser ran beside the B2P riser (7.2 fF) and INP to INN was 14.8 fF. INN floats in φ1, so a bit-dependent charge injected there reaches C2 through S3 without the α factor, and each fF from B2P to INN raised k2 by about 2.8 %. The INP and INN risers now rise at the block's left end, where no other track runs. k2 on the extraction is 0.129, 0.125 and 0.130 at tt, ss and ff, about 2.4 % below the schematic, from the parasitic capacitance on the C2 tops.
- comparator, offsets of 3 mV and then −1.2 mV with no mismatch. outn_n's gate track ran beside PH1D and picked up 0.9 fF more than outp_n, the xn columns sat between tail columns, one riser was 2 µm longer and one stub pair ran 2 µm further on one side. The tracks were shielded and reordered until the offset at ss with no mismatch was 0.03 mV, as on the schematic.
- comparator, slower regeneration on the extraction. The first layout's latch nodes carried about 21 fF of wiring each (the schematic's estimate was 1 fF), much of it the VSS shields of the offset fix, so 0.5 mV resolved in 4.23, 6.34 and 3.14 ns at tt, ss and ff against 2.54, 3.59 and 1.93 ns on the schematic. Decisions from a few microvolts then took over 8 ns at ss, and by our estimate from 64-clock runs the timestep marks of the loop decks would have taken the CI about 5 % over its CPU budget. The latch was redrawn in two facing rows just above the pair, with the cross-couple mirrored so that each node runs on the near line over its own half and on the far line over the other, and the two lines swap at the axis. The shields are gone. outp_n and outn_n now carry 3.2 fF each and xp and xn 22.4 fF, equal within 0.05 fF, and 0.5 mV resolves in 3.36, 4.76 and 2.56 ns. The offset at ss with no mismatch is 0.031 mV.
- comparator, a redrawn latch that passed LVS and then decided outp_n on every clock at 0.5 mV. outp_n's cross line ran 0.5 µm closer to the xp and xn via stacks (0.43 against 0.36 fF) and outn_n coupled more to PH1D. The mirrored cross-couple with the swap at the axis balances both.

## Routes between the cells

The schematics' wire loads held part of the routes between the cells. With the leaves drawn they are gone, so spice/penny_gauge.spice carries one capacitor to VSS for each route, sized from the floorplan in doc/floorplan.md, and benches/phase_loads.spice gives the phasegen and comparator benches the same loads: the gates each phase drives, their wiring in the drawn cells from the extractions, and the route. The phasegen bench loads, estimated at 60 to 170 fF before, are now 67 to 150 fF, and with them the PH1D edge came 8.82, 13.03 and 6.97 ns after the CLK edge at tt, ss and ff, with PH1D high for 90.0, 86.1 and 91.7 ns (`signoff sim signoff/phasegen.toml phasegen`, one run at each corner on the extraction).

The routes cost power. Each phase line swings once a clock, so the 503 fF of phase routes take about 8.3 µW at 1.8 V, and D and DB with 227 fF about 1.9 µW more. The drawn wiring in phasegen, int2 and the comparator adds about 7 µW, most of it on the phase nets and the comparator's latch nodes.

## Timestep marks on the extracted cells

With phasegen drawn and loaded by its routes, the PH1D edge in the loop moved from 8.09, 11.39 and 6.52 ns after the CLK edge at tt, ss and ff to 8.86, 13.08 and 7.01 ns, and the extracted comparator decides later than the schematic did. The first 256-clock run on the four extracted cells with the old marks stopped at tt with "the StrongARM decided after the last timestep mark", so the check of the section above did its job. The marks were derived again from 64-clock runs of the sign-off's own modulator deck at a 50 ps maximum step, at x = 0 and one other input at each corner, after the comparator's latch was redrawn (commit d5b9292):

- Decisions, taken as the last time before CLK falls that both StrongARM outputs are on the same side of half supply, came 2.6 to 3.5 ns after the edge at tt, 3.4 to 5.2 ns at ss and 2.0 to 2.5 ns at ff.
- At x = 0 the loop holds v2 near the comparator's threshold, so some decisions start from a few microvolts and take longer. With the first layout of the comparator (21 fF on each latch node) two of 64 decisions at ss took 8.0 and 8.5 ns.
- The 0.1 ns marks now start 0.5, 0.8 and 1.2 ns after the edge (ff, tt, ss) and end 3.0, 4.0 and 5.7 ns after it, about 0.5 ns past the slowest decision, and a tail of 0.2 ns marks runs 2.4 ns more. The deck composer's windows away from the corners now cover 12 ns from the earliest edge before the tail.
- int2_step's firing time follows the new t_d of phasegen: 4.7, 6.9 and 3.7 ns at tt, ss and ff.

Check against a 50 ps maximum step, by hand on the same decks cut to 64 clocks (build/ on the design of commit 914878b), with only the maximum step changed:

| Run | tt, x = 0.4 | tt, x = 0 | ss, x = 0 | ss, x = −0.4 | ff, x = −0.4 | ff, x = 0 |
|---|---|---|---|---|---|---|
| Late or undecided clocks, marks | 0 | 0 | 0 | 0 | 0 | 0 |
| Slowest decision after the edge, marks and 50 ps | 3.35, 3.51 ns | 3.24, 3.33 ns | 4.74, 5.16 ns | 4.61, 4.38 ns | 2.35, 2.32 ns | 2.48, 2.45 ns |
| Threshold that separates every decision, marks | −140 to −87 µV | −111 to −79 µV | −84 to −76 µV | −130 to −70 µV | −146 to −49 µV | −78 to −70 µV |
| Same, 50 ps | −149 to −95 µV | −119 to −88 µV | −44 to −37 µV | −147 to −56 µV | −141 to −58 µV | −106 to −76 µV |
| Clocks until the bitstreams part | none part | 17 | 35 | none part | 46 | 16 |
| Largest v2 difference before that | 37 µV | 42 µV | 86 µV | 128 µV | 88 µV | 10 µV |
| Newton iterations a clock, marks | 1,226 | 1,231 | 1,442 | 1,439 | 1,206 | 1,209 |
| CPU, marks and 50 ps | 84, 767 s | 85, 766 s | 96, 752 s | 100, 751 s | 85, 798 s | 84, 823 s |

In every run each decision follows v2 against one fixed threshold, with no exception, so the latch follows its input at the marks' spacing. The threshold is not zero: the comparator in the loop decides 1 down to a v2 of about −40 to −150 µV, while its offset bench gives +0.03 mV at ss with no mismatch. A fixed offset at the comparator is shaped by the loop like quantization error and reaches the input divided by the loop filter's gain, so it costs nothing in band. The marks and 50 ps thresholds overlap everywhere but at ss, x = 0, where they lie about 35 µV apart, so part of that offset depends on how the edges are resolved. Before each parting v2 had drifted up to 130 µV from the 50 ps run, which is the accuracy of v2 at the default reltol (Timestep marks per corner), and the runs parted where the two v2 fell on different sides of their thresholds. The marks cost about 20 % more Newton iterations a clock than before the cells were drawn (1,040, 1,176 and 995 a clock at tt, ss and ff in the CI run of commit 6b0c727), and the extracted cells add 12 % to the matrix (11,768 non-zeroes against 10,516).

## Run time with every cell drawn

The CI run of commit 7e3442c gave 127.4 reference CPU-minutes against 95.7 with only the core drawn (commit 6b0c727), inside the 150 it is held to. The modulator runs grew from 26.0 to 34.6 units (1e9 Newton iterations times non-zeroes), the sine run from 11.2 to 14.6 and the comparator offset runs, with their fault, from 11.4 to 14.4. The whole-modulator decks take about 20 % more Newton iterations a clock for the wider marks and 12 % more non-zeroes for the extracted cells, and the offset trials run to 14 ns after the edge instead of 10. The three new configurations add 177 s of ngspice CPU together (3.1 units). That run took 33 minutes of wall time on an 8-core host. Scaled from the 68 minutes that the CI of commit 6b0c727 took on two cores, by the reference count, it should take about 90 minutes there; that was not measured.

## make sim on the schematics

`make sim` composed its own deck from the schematics, which no longer carry wire loads, so a user read the power and run time of a circuit without its routes while sign-off ran the extracted cells. It now runs sign-off's modulator deck through `signoff sim` with the supply, temperature and input given, on the extracted cells and the estimated top routes, and prints the view it ran (`VIEW=schematic` for the schematics). At ss, 1.62 V, −40 C and x = 0 it gave 46.2 µW, the figure of sign-off's own ss run at x = 0 in the CI run of commit 4c6deb4. signoff sim judges the run against the density rows of all three inputs and so ends non-zero on the two it was not run for, so the target fails instead when the run does not print its figures line.

## The decimator against its twin

- The first RTL reset the ratio in use to R = 128 and treated the first edge that saw another OSR as a change, while the twin took R from the first edge after reset. The bench found it 6 clocks after a mid-record reset with OSR at 1024, where the RTL gave its word one edge after the twin. The note on the decimator now says that the first edge after reset takes R with no event, and the RTL does so with a flag that is low until that edge.
- The plan forms the corrected word in 25 bits, but the word and the offset word each span ±2²³, so their difference reaches ±2²⁴ and needs 26. Both the RTL and the twin use 26 bits and saturate once.

## pg_digital through the flow

The first routed pg_digital had 2 violations in `drt::check_drc`, NS Metal on li1 where the router's via meets the Y pin of sky130_fd_sc_hd__nor3_1, although the detailed router itself counted none. The flow now leaves nor3_1 out (DONT_USE_CELLS), and the next run routed with no violation.

## DOUT's change time and the agreement samples

The modulator deck's first DOUT-change figures named a vector dout, and in ngspice a vector named as a node replaces that node's voltage for every line after it. The per-clock samples that the agreement bench adds after the deck's own figures then read DOUT shifted down by half supply, so at tt they held 0, 35 and 100 ones where the bitstream had 79, 128 and 178 (clean-clone CI run of commit 7dc95ae). The int2 fit at tt failed with α2·G2 below zero, and at ff the model's densities parted from the transistors' by 0.051. The density rows read the bitstream, which is written before those figures, and were right. The vector is now dout_level, a 12-clock run at tt and x = +0.4 gave the same 12 bits in its samples and its bitstream, and a unit test fails when a vector of the modulator, model loop or sine deck takes the name of a top-level node.

## The decimated word and int1's charge per bit

- The first sweep of the word's SNDR started at −6 dBFS, and with α1(x, d) in the model the ss peak fell on that first level, so the model bench stopped. The sweep now starts at −20 dBFS.
- With α1(x, d) from the extracted core, the SNDR of DATA misses both of its rows at every corner: 76.7, 73.3 and 76.6 dB at R = 128 and 83.7, 78.1 and 82.1 dB at R = 1024 at tt, ss and ff (model bench runs through `signoff sim` on 2026-12-24). On the fits of the CI run of commit 4c6deb4, which have a flat α1, the same code gave 80.0, 78.8 and 79.6 dB and 89.5, 88.6 and 88.7 dB. The tone sits at 0.3 of the band, so its second and third harmonics fall in the band, and the peak falls to −5 to −12 dBFS, where distortion takes over from noise. The cause is int1's charge per clock, which differs between the two bits and moves with x. At tt and ff the bits part by up to 0.4 % over the range (DC bend about 100 ppm of V_R), and at ss both rise by about 1 % toward the ends with a bend of 200 to 290 ppm. INL (43, 79 and 40 ppm) and the slope near zero still meet their rows. The fix lies in the front end (the S1 and TM mux resistance against R1's, and the charge path of the bottom-plate step), and no design change is made yet (signoff/pending).
- The modulator's own peak SNDR was measured with a tone at half the band, whose harmonics fall outside it, so it could not see the bend. It now takes the same 0.3 of the band, with 64 seeds so that the standard error of the mean stays under 0.1 dB (doc/model.md, Results).

## int2 fitted from one input

The model bench fitted int2 from one 128-clock run at x = 0.4, which pins β2 mostly through the start-up transient. The loop run's input now steps from +0.4 to −0.4 at clock 64, at no extra cost, and the fit gets an x column as the agreement bench's does. β2 is 0.9877, 0.9747 and 0.9843 at tt, ss and ff, and the peak moved by +0.1, −1.0 and +1.1 dB against the one-input fit (doc/model.md).

## Run time with the decimator and the word figures

- `bash .ci/run` on a clean clone of commit 842dd0f (the decimator, before the model changes), pinned to two cores, exited 0 with every configuration at SIGNOFF PASS in 119 minutes 54 seconds, with 127.4 reference CPU-minutes and 205.8 CPU-minutes on the host. Another CI run held the other six cores the whole time, and the host did 1.62 CPU-minutes of ngspice for each reference minute, against 1.26 in the 68-minute two-core run of commit 6b0c727. The sign-off rows took 106 minutes of it and the faults 10.
- The clean-clone CI run of commit 16b97aa on the other six cores gave 133.3 reference CPU-minutes. The 33 runs of α1(x, d) add 5.9, and the stepped loop run costs what the old one did. The model bench's Python work grew by about 85 s a corner, 12 s for the longer sweep and 70 to 76 s for the word figures, which is inside the 3 CPU-minutes allowed.
- pg_digital takes the flow 11 to 12 minutes on two cores (about 12 CPU-minutes), against about 2 for the counter alone. The run-time report counts ngspice only, so neither this nor the Icarus and Python work is in its reference minutes.
- On two cores the commit 16b97aa should take about 7 minutes more than commit 842dd0f. At the shared host's rate that is past the 120 minutes that CI allows, and at the rate of the 68-minute run it is about 100 minutes. Half of the whole-modulator runs are the agreement bench repeating the density decks, so the plan's single bench for density, power and agreement is the next saving, and it needs the locked rows renamed.
- The CI run of commit ccacdd9 failed only on model_agreement, which at tt had not finished after the 40 minutes it was given. Its three 256-clock modulator decks run one after another at sign-off. In a clean-clone run of that commit pinned to two cores of this host, the decks that finished took 793 to 1,003 s of CPU each with the Newton iterations of before (311,991 at tt and x = 0), so three of them came near or past the 40 minutes, and the same deck alone on the host later took 560 s. The bench now has 40 minutes for each deck and 5 for the G2 sweep and the offset deck; its work is unchanged.
- The 64-seed sweep of the model bench takes 109 s of Python a corner on this host, run alone, and the word figures took 57 to 92 s in the CI run of commit cbba4e2 instead of 124, now that the model's loop runs on plain floats.
- `bash .ci/run` on a clean clone of commit cbba4e2, on all eight cores of this host, exited 0 in 77 minutes with 133.3 reference CPU-minutes, the figure of commit 16b97aa, and 396.4 CPU-minutes of ngspice, 2.97 for each reference minute against 1.26 in the 68-minute two-core run of commit 6b0c727. The agreement bench's decks took 38 to 44 minutes of ngspice CPU a corner, so the old 40 minutes would have failed it again. The two-core run of commit ccacdd9 above did 3.04 CPU-minutes for each reference minute and took 223 minutes to its end, so on two cores of a host this slow CI cannot finish in 120 minutes; at the rate of the 68-minute run the same work comes to about 168 CPU-minutes of ngspice, 84 a core, an estimate and not a run.
