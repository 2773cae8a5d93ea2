Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the
specification and the plan alone. A second review of the plan added three cases (S1 to S3). Each
row below gives the failing case, its severity, the fix that went into the design or the reason
there is none, and the run or test that covers it. Figures are from the schematic with estimated
wire loads.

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
     - A bottom plate that has not settled when its top plate connects, or when the comparator fires,
       leaves a code-dependent residue that acts as hysteresis. At ss an NMOS passing VCM is nearly
       off.
     - Blocks SNDR on transistors while CI passes
     - The int2 VCM switches are 40 µm low-threshold devices. The C2b step at the φ2d edge is still
       30 mV at ss and 8 mV at ff, referred to v2, against the plan's 0.1 mV. It cannot settle to
       0.1 mV in t_d through the 1 kΩ reference source (it would need a time constant under 1.2 ns
       with 1.3 pF). It depends on d[n] alone and not on the previous bit, so it acts as a small
       change of k2 and not as memory. It stays open as a pending row.
     - benches/int2_comparator.sp at ss and ff: with v2 = ±0.3 mV and either previous bit every
       decision followed v2 (0 wrong of 4 at each corner). Residue at φ1d: −0.010 mV (ss) and
       0.0001 mV (ff). benches/int2_step.sp: top residue −0.077 mV at PH1D at ss.
   * - R3
     - At ss the φ1d window shrinks near 78 ns if t_no reaches 10 ns, and a comparator that only
       meets its 80 ns row is reset before inputs far below 0.5 mV resolve, so the SR latch repeats
       the last bit.
     - Blocks the whole-modulator rows at ss
     - t_no + t_d is 10.3 ns at ss, so φ1d stays high for 86.7 ns. The comparator resolves 0.5 mV in
       1.01 ns and 10 µV in 1.61 ns at ss, 1.62 V and −40 C, at G2's output common mode.
     - benches/phasegen.sp at ss (φ1d width), ``make bench-comparator CORNER=ss``, once with ``BENCH_ARGS="--param vin_mv=0.01"``.
   * - R4
     - The noise budget counted only R1, while G2's noise adds at v1 and the comparator's noise is
       divided by only about 1.7 in band.
     - Blocks or sits on the 72 dB row
     - Budget per source in the plan. The model that adds them is not built yet.
     - The model's peak SNDR with each noise source alone, at every corner (pending: model).
   * - R5
     - The quantization floor of the leaky loop moves with α, and a poor k2 either goes unstable at
       ff or costs density and sine gain at ss.
     - Blocks SNDR at ff, density and sine gain at ss
     - C1 is 14.4 pF and k2 is 0.131 to 0.134 over the corners. With G2 = 5.92 and α1 = 0.0088 at
       ff, G2·α1/k2 is 0.39, inside the plan's 0.6.
     - The modulator deck at ss with x = ±0.4 (density rows). The model's k2 sweep is pending with
       the model.
   * - R6
     - ngspice treats the res_xhigh_po body as noiseless, so a .noise run of the R1 branch misses
       most of its noise and the model would report SNDR far too high.
     - Blocks SNDR, because it could pass falsely
     - The model must add 4kT·R for each poly resistor at its simulated resistance.
     - benches/res_noise.sp at tt: 995 kΩ, output noise 2.25e-4 of 4kT·R (only the head resistors
       are noisy). The model's test against 0.9 × 4kT·R1 is pending with the model.
   * - R7
     - If TM and START rise on the same clock, the counter counts the loop's recovery from the
       previous input and good parts fail PASS.
     - Good parts fail in production
     - The counter lets 256 clocks pass after START, then counts 1024.
     - Test-mode cases from settled states at 0, ±1, ±1.5 and ±2 FS (pending: testmode, counter).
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
     - Not built yet. The rule goes with the layout: the model is fitted and the modulator benches
       are run with the extracted core at every corner, and a leaf loses its estimated wire loads
       only in netlists where its extraction replaces it.
     - Pending: layout.
   * - S3
     - With S3 closed at the start, the operating point makes the C2 tops equal while the C2b
       bottoms sit at the references, so the first comparison sees −k2·V_R·d (about −80 mV) and
       the bit sticks for some 20 clocks.
     - Density error near 0.02 at ss and +0.4
     - The C2 tops start k2·V_R·d apart about G2's output common mode, so v2 = 0 once the bottoms
       return to VCM (benches/loop.spice).
     - A 6-clock run of the modulator deck at tt, x = 0: the first comparison sees v2 = −1.3 mV at
       a common mode of 1.381 V, and the bits alternate from the third clock.
