Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the
specification and the plan alone. A second review of the plan added three cases (S1 to S3), a
review of the first circuit added eleven (A1 to A11), a review of the plan beyond the
specification added five (B1 to B5), a review of the decimator plan five more (D1 to D5) and a
review of the power-down and macro plan two (E1 and E2, of which E2 is not built yet). C1 to C3
were met in our own runs. Each row below gives the failing case, its severity, the fix that went
into the design or the reason there is none, and the run or test that covers it. Figures come from
the extracted cells with estimated routes between them where a row does not name an earlier
design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A run started from its plain operating point with CLK high stores VIN minus VREF on C1, so the
       first phase 2 sees v1 near −0.6 V and a 256-clock density at x = 0 comes out near 0.34.
     - Blocks the density, agreement and sine rows
     - Every run starts from v1 = 0, v2 = 0 and a known stored bit, set by .ic on the C1 and C2 top
       plates, the StrongARM outputs, the SR latch and the DFF (benches/loop.spice). A phase 1 start
       moves the reference step onto the C1 tops instead of the C2 tops.
     - ``make review-r1``: the modulator deck at ss, x = 0, started with CLK low and with CLK high.
       Both runs gave 0.500 (128 of 256 ones), within the 1/256 the check allows.
   * - R2
     - A bottom plate that has not settled when its top plate is isolated, or when the comparator
       fires, leaves a code-dependent residue that acts as hysteresis. At ss an NMOS passing VCM is
       nearly off.
     - Blocks SNDR on transistors while CI passes
     - The int2 VCM switches are 40 µm low-threshold devices. The rule is held where it matters
       (A1): at the isolation of each top plate and when the comparator fires. Every residue is
       under 0.01 mV at the comparator input at tt, ss, ff and the crossings.
     - ``make bench-int1_step`` and ``make bench-int2_step`` at tt, ss and ff print the residues
       (figures in A1), and benches/int2_comparator.sp at ss and ff.
   * - R3
     - At ss the φ1d window shrinks near 78 ns if t_no reaches 10 ns, and a comparator that only
       meets its 80 ns row is reset before inputs far below 0.5 mV resolve, so the SR latch repeats
       the last bit.
     - Blocks the whole-modulator rows at ss
     - On the extracted phasegen, loaded by the gates, wiring and routes it drives, t_no + t_d is
       10.3 ns at ss, so φ1d stays high for 86.1 ns. The extracted comparator resolves 0.5 mV in
       4.76 ns at ss, 1.62 V and −40 C, at G2's output common mode with its input routes, and in
       the loop every decision of 64 clocks at ss came within 5.2 ns of the edge
       (doc/design_notes.md, Timestep marks on the extracted cells).
     - signoff/phasegen.toml (φ1d width at tt, ss and ff) and signoff/comparator.toml (resolve row
       at ss), both on the extractions.
   * - R4
     - The noise budget counted only R1, while G2's noise adds at v1 and the comparator's noise is
       divided by only about 1.7 in band.
     - Blocks or sits on the 72 dB row
     - The model adds each source as an estimate from .noise (R1 branch with 4kT·R1, G2 with R2,
       the comparator's input pair). After the noise steps (B2, B3) the comparator's estimate is
       0.14 to 0.23 mV and G2 is the largest single source (82.4 dB alone at ss). The peak SNDR with
       all sources is 80.5, 80.9 and 81.5 dB at tt, ss and ff, over the 72 dB row and the 78 dB
       stretch row (doc/model.md, commit 43782ac).
     - ``make model-noise CORNER=..`` (recorded in doc/model.md) and the sndr_peak row in CI.
   * - R5
     - The quantization floor of the leaky loop moves with α, and a poor k2 either goes unstable at
       ff or costs density and sine gain at ss.
     - Blocks SNDR at ff, density and sine gain at ss
     - C1 is 16 units of 30 × 30 µm a side (about 29 pF) and k2 on the int2 step bench is 0.129 to
       0.133 over the corners. With G2 = 5.78, α1 = 0.0089 and the in-loop k2 of 0.140 at ff,
       G2·α1/k2 is 0.37, inside the plan's 0.6.
     - The modulator deck at ss with x = ±0.4 (density rows), the int2_k2 row on the int2 step bench
       with its fault c2b_two_units, and ``make model-k2`` (doc/model.md).
   * - R6
     - ngspice treats the res_xhigh_po body as noiseless, so a .noise run of the R1 branch misses
       most of its noise and the model would report SNDR far too high.
     - Blocks SNDR, because it could pass falsely
     - The model must add 4kT·R for each poly resistor at its simulated resistance.
     - benches/res_noise.sp at tt: 995 kΩ, output noise 2.25e-4 of 4kT·R (only the head resistors
       are noisy). The model bench fails when its R1 noise is below 0.9 × 4kT·R1, and a unit test
       checks that check.
   * - R7
     - If TM and START rise on the same clock, the counter counts the loop's recovery from the
       previous input and good parts fail PASS.
     - Good parts fail in production
     - The counter lets 512 clocks pass after START (A8), then counts 1024.
     - The testmode bench, from settled states at 0, ±1, ±1.5 and ±2 FS with TM and START on the
       same clock, 20 seeds at tt, ss and ff.
   * - R8
     - The CI estimate undercounted the runs the rows imply.
     - Degrades the 30-minute aim
     - Test-mode offset decks share one ngspice process, and planted faults aim at short benches.
       The comparator timestep marks raised the 256-clock run to about 300 s of CPU at tt.
     - .ci/run prints the CPU and wall time of every bench run.
   * - S1
     - The bias start-up row passed when the bias never started, because each ramp was compared with
       its own final current, which is leakage for a dead bias.
     - Ships a part whose G2 may stay dead after power-up
     - The final current comes from a separate operating point seeded with .nodeset at the running
       state. The bench fails if a ramp ends more than 10 % from it or if it is below 0.5 µA.
     - benches/bias.sp (row bias_startup). A copy with the start-up device removed and its nodes
       held at the dead state ended at 0.02 µA and the bench failed.
   * - S2
     - No planned run puts the extracted core into the SNDR model or the whole modulator, and a drawn
       leaf loses its wire loads, so the models configuration would simulate int1 with no wiring.
       30 fF between R1 and S1 raises α1 at ff from 0.009 to 0.011.
     - SNDR and density judged on the wrong α1
     - Built. signoff/penny_gauge.toml lists the core with its layout, so every modulator, sine, g2
       and bias run simulates the extracted core, and int1, G2 and the bias lost their wire loads.
       The drawn R1-to-S1 nodes carry 21 to 23 fF, and the loop's own fit on the extracted core gives
       α1 of 0.0077, 0.0061 and 0.0100 at tt, ss and ff against 0.0065, 0.0049 and 0.0087 from the
       schematic's step bench. G2·α1/k2 at ff is 0.45, inside the plan's 0.6.
     - ``signoff run signoff/penny_gauge.toml`` in CI; ``make fit-k1 CORNER=tt|ss|ff``.
   * - S3
     - With S3 closed at the start, the operating point makes the C2 tops equal while the C2b
       bottoms sit at the references, so the first comparison sees −k2·V_R·d (about −80 mV) and
       the bit sticks for some 20 clocks.
     - Density error near 0.02 at ss and +0.4
     - The C2 tops start k2·V_R·d apart about G2's output common mode, so v2 = 0 once the bottoms
       return to VCM (benches/loop.spice).
     - A 6-clock run of the modulator deck at tt, x = 0: the first comparison sees v2 = −1.3 mV at
       a common mode of 1.381 V, and the bits alternate from the third clock.
   * - A1
     - The old rule asked every bottom plate to settle to 0.1 mV before its top plate connects. The
       C2b step cannot do that through the 1 kΩ reference source, but a step that ends while its top
       hangs on R1 or R2 still reaches the top almost whole and only scales k by the present bit.
     - Blocked a sound design while missing the case it guards (memory from one bit to the next)
     - The rule is held when a top plate is isolated and when the comparator fires. The C1 residues
       when S1 and S2 open are at most 0.18 µV at the comparator input on the schematic and 0.17 µV
       on the extracted int1. The C2b residues when S3 opens and when the comparator fires are at
       most 7.7 µV and 4.3 µV. The open row for the C2b step was dropped.
     - ``make bench-int1_step`` and ``make bench-int2_step`` at tt, ss and ff; int1_step on the
       extracted int1.
   * - A2
     - The start state let the operating point set the C2 tops equal while the C2b bottoms sat at the
       references, so the first comparison saw −k2·V_R·d.
     - Density error near 0.02 at ss and +0.4
     - Covered by S3: the C2 tops start k2·V_R·d apart.
     - The modulator decks print v1 and v2 at the start (v1_start_mv, v2_start_mv).
   * - A3
     - A model that feeds both integrators the same bit is another loop, which can report SNDR far
       from the circuit's while agreeing on DC densities.
     - Wrong SNDR from the model
     - The plan states that int1 sees d[n−1] and int2 d[n].
     - A unit test that int1's feedback uses the bit decided one clock earlier and int2's the
       present one, and the agreement row at every corner.
   * - A4
     - The input-to-feedback ratio k1 was 1.02 to 1.03 in the loop. S1's channel charge is drawn
       from C1 when S1 closes at a top-plate level set by d, and the part that S1 returns to the R1
       side at opening leaks away through R1, so C1 loses a charge with the sign of d each clock.
     - Sine gain at its 0.95 floor, and a gain that drifts with corner
     - S1 is 1 µm instead of 2 µm, and a half-size dummy transmission gate on each R1-to-S1 node,
       clocked against S1, takes S1's charge at opening and returns its own at the input's level.
       The loop's own fit on the schematic gives k1 of 1.0006, 0.9993 and 1.0023 at tt, ss and ff
       (1.0238, 1.0203 and 1.0300 before). On the extracted core it gave 0.968, 0.973 and 0.967
       while RP's and RN's tracks ran beside their own C1 tops, because the bit-dependent swing of
       each node in phase 2 couples into its top plate. With RP and RN on the tracks nearest the
       switches it gave 0.991, 1.000 and 0.990. With C1 doubled and each node coupled equally to
       both tops it gave 0.998, 1.000 and 0.996, and with the wider G2 pair and the quieter
       comparator joined 0.9932, 0.9929 and 0.9949. With all four cells extracted and the estimated
       routes it gives 0.9935, 0.9917 and 0.9949, short of the 0.993 bar at ss by 0.0013, so that
       row stays open in signoff/pending.
     - benches/int1_loop.sp with penny_gauge/loopfit.py, ``make fit-k1`` on the extracted cells,
       and the sine gain on the extracted cells in CI.
   * - A5
     - The leaf schematics were grids of devices joined by net labels.
     - Review and layout worked from an unreadable source
     - int1, g2 and g2bias are redrawn with wires. netgen found each new netlist equal to the
       previous one less its wire loads ("Circuits match uniquely"), before the k1 change went into
       int1. int2, the comparator and phasegen were redrawn the same way, and netgen matched each
       against the previous netlist with its wire loads.
     - The netgen comparisons, run once for each leaf.
   * - A6
     - The whole CI took 58 CPU-minutes, and the agreement runs, extraction and a two-core machine
       would push it out.
     - CI near or past its aim
     - Superseded by A11.
     - The run-time report that .ci/run prints.
   * - A7
     - With the leaves checked one by one, the routes between them are under no DRC, LVS or
       extraction, and int1's outputs crossed on their way to G2 invert the loop.
     - A dead part passes every row
     - The core is one cell in both configurations, with spice/core.spice and the three leaf
       netlists as its schematic.
     - signoff/core.toml (DRC, LVS, G2 gain on the extracted core) and its fault
       crossed_int1_outputs, which LVS catches.
   * - A8
     - After ±2 of full scale a 256-clock wait is too short on cold silicon, whose resistors are
       about 17 % higher than ngspice shows.
     - Good parts fail PASS in production
     - The counter waits 512 clocks after START. The testmode bench also runs with α scaled to the
       resistance at −40 C and 85 C and prints the clock of the first toggle.
     - The testmode_count and testmode_count_tempco rows, 20 seeds at tt, ss and ff.
   * - A9
     - The gain error was measured with d from a source once in 30 clocks, while in the loop the
       DFF moves d just after PH1D starts to fall.
     - A fix accepted on the step bench could leave most of the loop's error
     - int1_loop drives d through the real DFF and AND path. d moving in the middle of phase 2
       instead changed k1 by at most 0.0005, because S1 is off 0.4 ns before d moves, so the d path
       carries no share and the whole error was S1's charge (A4).
     - benches/int1_loop.sp at tt, ss and ff.
   * - A10
     - Benches set and probe int1's inner nets by their schematic names, which an extracted netlist
       may lose, and an .ic on a missing node may be dropped.
     - Wrong start state or a zero α1 on the extracted core, passing silently
     - Every probed or .ic net is labelled in the layout (C1 plates, R1-to-S1 nodes, VBN, PG in the
       core; the C2b bottoms in int2; the StrongARM outputs, SR latch and DFF nodes in the
       comparator; the C2 tops and G2's outputs are ports).
       signoff renames probes only for a cell placed at a deck's own top level, so the benches place
       the core there. The modulator decks read the .ic nodes back, and ngspice stops on an .ic to
       a missing node.
     - The modulator, sine, bias, g2, int2_step and comparator benches on the extracted cells in CI.
   * - A11
     - The CPU count left out the offset processes, the fits, the fault runs and the slowdown of
       extraction.
     - The 150 CPU-minute budget fails
     - The 0.1 ns timestep marks cover only 0.6 ns before the φ1d edge to 1.8 ns after it at each
       corner (25 timepoints a clock instead of 100), the maximum step is 5 ns and the timestep
       control's charge floor is 3e-14 C, which took 64 clocks at tt from 90,260 Newton iterations
       (marks over 4 ns, 2 ns step) to 63,292. Against a 50 ps run over 64 clocks at each corner no
       decision went against the sign of its own v2, and k1 from the 128-clock fit at tt came within
       0.001 of the 50 ps run's. The whole-modulator decks use KLU, about 15 % less CPU than Sparse
       1.3 with the same density. Each test-mode sample runs both offset decks in
       one ngspice process and takes only the offsets, G2 and the resistances from it.
     - The run-time report that .ci/run prints, with its total held to 150 reference CPU-minutes,
       counted from each run's Newton iterations and matrix size so that a slower or busier host
       does not move it (doc/design_notes.md, CPU seconds that moved with the host).
   * - C1
     - G2's output common mode was 1.140 V at ff, 85 C and 1.62 V, under the 1.15 V that the
       headroom budget leaves the comparator input.
     - Comparator margin at one crossing of the ranges
     - R_B is 10.6 µm instead of 10.3 µm, which gives 1.158 V there. The extracted G2 gain is 5.68
       to 5.79.
     - ``make crossings`` (G2 rows in doc/crossings.md) and the g2_gain row in CI.
   * - C2
     - With KLU, the operating point at ss put G2N at 3.15 V, above the supply, and the loop kept
       DOUT low for all 256 clocks.
     - A density of 0 at one corner, from the start state alone
     - G2's outputs start by .ic on the C2 tops, which S3 joins them to at the start.
     - The density rows at ss in CI.
   * - C3
     - The peak SNDR tone sat at half the band, so its harmonics fell outside it.
     - The 72 dB row blind to distortion
     - Tone at 0.3 of the band, 64 seeds. The ss peak is 72.24 dB, and the 80 dB goal is missed.
     - The model bench and its standard-error row.
   * - B1
     - The loop decks placed their 0.1 ns timestep marks from 0.6 ns before the φ1d edge to 1.8 ns
       after it. The quieter comparator integrates for 0.9 to 1.5 ns and resolves 10 µV 2.3 to
       4.5 ns after the edge, so its regeneration fell outside the marks, where the latch sticks.
     - Density, agreement, sine-gain and power rows fail on a sound circuit
     - The marks start 0.6 ns before the end of integration and end 0.25 ns after the 10 µV
       decision at each corner (0.5 to 3.4 ns after the edge at tt, 0.9 to 4.8 ns at ss, 0.3 to
       2.7 ns at ff), with three timepoints in the last nanosecond before the edge for the v2
       samples. The offset decks run every bisection trial at a 50 ps maximum step to 10 ns after
       the edge.
     - The 64-clock check against a 50 ps maximum step at tt, ss and ff (doc/design_notes.md,
       Timestep marks for the slower comparator), the run-time report of .ci/run, and the
       late-decision check in every whole-modulator deck (benches/late_decisions.spice), which
       fails a run whose StrongARM is undecided at the last mark or crosses half supply after it,
       with tests/test_late_decisions.py.
   * - B2
     - With a 0.3 mV comparator and R1's noise halved, G2 leads at tt and ss and the peak stays
       near 79 to 80 dB at ss.
     - The 80 dB aim cannot close with the comparator and R1 alone
     - G2 runs at twice the tail current with R2 halved, the pair twice as wide and C2 doubled,
       which halves its noise power at the same gm·R2, common mode and α2. The peak SNDR is the
       mean of the noise seeds at the best level of the sweep, with each seed printed. Its goal
       of 80 dB is now missed through distortion (C3) and stands in signoff/pending.
     - The model bench at tt, ss and ff in CI, ``make model-noise`` for each source alone, and the
       goal on spec.sndr_peak in signoff/penny_gauge.toml.
   * - B3
     - The comparator's noise copy was a hand copy of the pair and tail at old sizes, so a
       resized comparator would keep the old noise density in the estimate.
     - The 80 dB aim and the stretch row can pass falsely
     - The noise copy is written from the comparator's own netlist at every model run
       (penny_gauge/pair.py finds the pair and tail by connectivity), and the bench fails when the
       copy differs from the comparator. The pair is 20/0.5 µm near weak inversion, the tail
       1/0.5 µm and each pair drain carries 100 fF of MIM, which takes the estimate from 0.52 to
       1.19 mV to 0.14 to 0.23 mV for about 5.5 µW at tt.
     - tests/test_pair.py (a known netlist, unequal sides in both orders, a garbled or missing
       comparator, a copy that differs) and the power row.
   * - B4
     - The planted faults comparator_pair_narrow and c2b_two_units patch only the schematics. Once
       the comparator and int2 are simulated from their layouts, the patch changes nothing that
       is simulated.
     - Every landing fails, and the circuit fault that moves a model figure is lost
     - Built. Each fault patches the leaf's layout script as well as its schematic, so the
       extraction carries the slip and LVS still matches: c2b_two_units puts four C2b units a side
       into dummy places of the C2 array, and comparator_pair_narrow draws the pair at 1 µm a side.
       Both catches were shown on the drawn leaves before penny_gauge.toml listed them with their
       layouts (k2 0.208 to 0.227 against 0.12 to 0.15; offset σ 16.3 to 17.3 mV against 10 mV,
       from a configuration under build/ with the drawn comparator and a copy of the offset bench
       clocked by sources shaped like phasegen's outputs).
     - The faults check of signoff/int2.toml (c2b_two_units, int2_k2 on the extracted int2) and of
       signoff/penny_gauge.toml (comparator_pair_narrow, comparator offset σ on every extracted
       cell).
   * - B5
     - With every leaf drawn, the routes between the cells are in no netlist, although the
       schematics' wire loads held them.
     - Whole-modulator rows run on a lighter netlist than today's while labelled extracted
     - Built. spice/penny_gauge.spice carries a capacitor to VSS for each route between the four
       cells, sized from the floorplan (doc/floorplan.md): 39 to 105 fF on the phases, 113 fF on
       each of D and DB, 3 to 6 fF on G2's and int2's outputs. The comparator and phasegen benches
       carry the same route estimates (benches/phase_loads.spice), and the whole-modulator figures
       are labelled extracted cells with estimated top routes.
     - Every whole-modulator row on the four extracted cells with the route capacitors, and the
       phasegen and comparator configurations.
   * - D1
     - In power-down DOUT is held at 0 while CLK runs. With no PD input, the decimator turns the
       zeros into full-scale negative words flagged valid, and the words across the gap and the
       loop's recovery are flagged valid too.
     - A battery monitor counts a false full-scale discharge for every power-down
     - Built. pg_digital takes PD. VALID is low throughout PD and until the first whole word that
       begins 512 clocks after it, and PD aborts a calibration and keeps the old offset word.
     - The decimator bench (a PD interval with an OSR change inside it, and a calibration aborted
       by PD) and tests/test_decimator.py.
   * - D2
     - Saturating the word to 24 bits and then subtracting the offset word wraps, so an input below
       full scale with a positive offset word reads as a large positive word.
     - The sign flips exactly when the current is largest
     - Built. The difference is formed in 26 bits, since the word and the offset word each span
       ±2²³, and saturated once, after it.
     - The decimator bench (offset words of both signs, each followed by overloads of both signs)
       and tests/test_decimator.py.
   * - D3
     - CAL_DONE stays high from the first calibration, so a second calibration is acknowledged at
       once and never taken.
     - Recalibration fails silently
     - Built. CAL_DONE falls when CAL rises and rises when the new offset word is stored. DATA is
       uncorrected while CAL is high.
     - The decimator bench (calibrations with both signs of offset, one aborted by CAL falling) and
       tests/test_decimator.py (two calibrations in one record).
   * - D4
     - After an OSR change inside a word, the third word still holds an integrator sample taken at
       the old spacing and can be full-scale garbage as VALID returns.
     - One garbage word flagged valid for every OSR change
     - Built. An OSR change restarts the word counter and VALID returns with the first word whose
       3R − 2 bits all lie after the change, which is the fourth.
     - The decimator bench (OSR changes at phases 0, 1, 300, R − 1 and on consecutive edges) and
       tests/test_decimator.py (every valid word of a periodic input equals its steady value).
   * - D5
     - The feedback charge was taken to come from the C1 bottom plates without passing R1. The
       bottom-plate step moves the floating top plate, so both charges pass R1, S1 and the TM mux,
       and a charge per clock that differs between the bits and moves with x bends the DC transfer
       of the word.
     - DC accuracy and the SNDR of the word, which a battery monitor reads, stay unmeasured
     - Built as a measurement. benches/int1_charge.sp measures α1(x, d) for each bit at 11 inputs
       from −0.5 to +0.5 of full scale on the extracted core at every corner, and the model takes
       α1(x, d) on the whole term x − k1·V_R·d with β1 tied to it. The bend is about 100 ppm of V_R
       at tt and ff and 200 to 290 ppm at ss. INL, slope near zero and offset after calibration meet
       their rows, while the SNDR of DATA with in-band harmonics misses 79 dB at R = 128 and 86 dB
       at R = 1024 at every corner (signoff/pending), and no design change is made yet.
     - The model bench at every corner (α1(x, d) fit, word figures) and the test-mode bench's
       offset after calibration, with tests/test_int1charge.py and tests/test_word.py.
   * - E1
     - The whole-modulator decks place their timestep marks at fixed PH1D edge times. A PH1D edge
       that moves later (a longer route, another gate) leaves the slowest decisions to regenerate
       after the last mark, where the latch can sit at its metastable point.
     - Density, agreement, sine-gain and power rows fail on a sound circuit, or pass on decisions
       that do not follow v2
     - Built for the four drawn cells. Every whole-modulator deck (modulator, sine, the model's loop
       run, loop_fit and the agreement runs) includes benches/late_decisions.spice, which fails the
       run when a StrongARM output crosses half supply after the last mark of its clock. The marks
       were derived again on the extracted cells and checked against a 50 ps run. The macro's flat
       extraction and the PD gate are not built yet.
     - tests/test_late_decisions.py and the decisions_after_last_mark figure of every
       whole-modulator run.
