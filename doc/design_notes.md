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

## Sine gain close to its floor

The 1024-clock sine at tt gives a gain of 0.952 against the 0.95 floor, both before and after the mux change. The loop's low-frequency gain is 1/(k1 + k2/G2·(1 + jω/α1)), and a least-squares fit of v1 over a 128-clock run at tt gives k1 = 1.025 inside the loop, which alone costs about 0.025 of gain. In benches/int1_step.sp, k1 rises with the width of S1 (1.008, 1.013 and 1.020 for 1, 2 and 4 µm), while half-size dummy switches on the top plates change nothing, so it is not S1's channel charge. The mechanism is not found yet. The row is met, with a margin of 0.002, and k1 is the first thing to improve.
