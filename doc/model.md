# Python model

The model (penny_gauge/model.py) runs the loop equations of the architecture's Model equations section with the circuit's own timing. int1 integrates with the bit decided one clock earlier, because the comparator decides during φ1d while int1 integrates, and int2 integrates with the present bit:

- v1[n] = β1·v1[n−1] + α1·(x[n] − k1·V_R·d[n−1]) + e1[n]
- v2[n] = β2·v2[n−1] + α2·(g(v1[n] + o_G2) − k2·V_R·d[n]) + e2[n]
- d[n+1] = sign(v2[n] + o_c + e_c[n+1]), with g(v) = G2·V_L·tanh(v/V_L)

A run starts as the transistor runs do, in phase 2 of clock 0 with v1 = 0, v2 = 0 and the stored bit at 1, so the first bit of the model is the first bit of the bitstream that the modulator deck writes. The noise sequences come from numpy's default generator with four fixed seeds (NOISE_SEEDS, 20261223 to 20261226), so every figure below repeats exactly. The peak SNDR is the mean of the four records' SNDR at each level of the sweep, taken at the level where that mean is highest, and the model bench prints each seed's figure there. The parameters are a plain dataclass, and o_G2 and o_c are parameters like the others, so a caller can run the model with its own offsets.

## Fits

The model bench (`make model CORNER=..`, or `signoff sim signoff/penny_gauge.toml model --corner ..`) simulates four short decks on the extracted cells at one corner, in parallel with one ngspice thread each, and fits the model from them. It fails when any simulation fails or a figure is missing.

| Parameter | Deck | How it is fitted |
|---|---|---|
| α1, β1, k1 | benches/model_loop.sp, 128 clocks, x = +0.4 up to clock 64 and −0.4 after it, d through the real DFF and AND gates | least squares of the v1 step per clock against x, d[n−1], d[n−2] and v1 |
| α2, β2, k2 | the same run, v2 just before each PH1D edge | least squares of the v2 step against g(v1[n]), d[n], d[n−1], v2, x and a constant |
| G2, V_L | benches/model_g2.sp, DC sweep of ±0.3 V through R1, S1 and S2 into G2, loaded by int2 | G2 and o_G2 from a cubic through the points within 20 mV of zero, V_L from a tanh fit of the whole sweep |
| o_G2 | the loop run and the G2 sweep | the swept offset plus the constant of the v2 fit, which holds at x = 0, over α2·G2 |
| o_c | benches/comparator_offset.sp without mismatch | bisection to 0.0625 mV |
| Noise | benches/model_g2.sp and benches/model_comparator.sp | see below |

Both integrators show a share of the bit before. For int1 it comes from the R1-to-S1 node, as the design notes describe. For int2 it comes from G2's output node, which holds part of the last C2 top-plate level through phase 1 and shares it with C2 when S3 closes (about 50 fF against C2 explains it). The model has no such term, so each share is folded into its k, which keeps the DC level and the densities right. The printed k1_previous and k2_previous show the shares.

The G2 output node cannot serve as int2's sampled input, because int2 is built on R2 and that node carries the C2 top plate in φ2d, while in φ1 it settles toward G2's output through R2 with a time constant longer than the phase. int2's input is therefore the sampled v1 through the swept G2 curve.

The loop run's input steps from +0.4 to −0.4 a quarter period before CLK rise 64, in phase 2 while S1 is open, so rows up to 64 integrate +0.4 and every later row −0.4. A run at one input fixes β2 mostly through its start-up transient, because in steady state the v2 step is close to a fixed mix of the two bits and the constant. Without its first 8 clocks, the 128-clock run at x = 0.4 gives β2 = 1.004 at ss, against 0.986 and 0.978 at tt and ff. The step adds a second transient and a second DC level in the same 128 clocks at the same cost in simulation, and it gives the int2 fit the x column of the agreement bench. The constant of the v2 fit then holds at x = 0 instead of x = 0.4, which raises o_G2 by 0.6 to 0.8 mV. int1 sees both inputs too, so α1 and k1 are their means over ±0.4. The int1 residual rises from 2.3 to 3.5 µV to 7 to 9 µV, because the two inputs do not share one α1 and k1 (see Input dependence of α1).

## Noise estimates

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure here is an estimate from .noise, and the SNDR with them. Each source is taken as white noise averaged over its own integration window T (φ1d for int1, φ2d for int2 and the pair's integration time for the comparator), which gives a variance of S/(2T) a clock for a one-sided density S.

- R1 branch: the differential density at the C1 top plates from 500 Hz to 2 kHz, with S1 and S2 closed, plus 4kT·R1 for each side at the resistance of a bare R1-sized res_xhigh_po at VCM, because ngspice leaves the poly body noiseless. e1 is α1 times the input-referred figure. The bench fails when e1 falls below 0.9 × 4kT·R1 a side.
- G2: the density at G2's input from the same run, less the R1 branch, plus 4kT·R2 of both loads referred to the input. e2 is α2·G2 times it.
- Comparator: the input pair and its tail alone, drains near VDD, from 10 to 100 MHz, over the time that the pair drains take to fall by 0.45 V after the PH1D edge in a phasegen-clocked run of the whole comparator. The bench writes this copy from the comparator's own netlist at every run (penny_gauge/pair.py finds the pair by its gates on INP and INN and the tail by its gate on PH1D), and fails when the copy differs from the comparator or the two sides of the pair differ. The drain capacitance enters through the integration time, which the whole comparator gives.
- R_B: its noise moves the tail current, which is common mode to the pair, so it adds no differential noise and is left out.

## Input dependence of α1

int1 settles only a small part of the way in each φ1d, so the charge that reaches C1 is the voltage across the R1 branch times the time over its resistance. The feedback charge takes the same path, because the C1 bottom plates step to VREFP or VREFN and carry the floating top plates with them. α1 therefore multiplies the whole term x − k1·V_R·d, and the resistance of R1, S1 and the test-mode mux sees a voltage that depends on both x and d. A resistance that moves with x alone changes the charge of both bits alike and cancels at DC. What bends the DC transfer is the ratio of the charge per clock for d = 1 to that for d = 0 as x moves, because the ones density p holds p·q₁ + (1 − p)·q₀ = 0.

The model takes this as

- α1(x, d) = α1·(1 + c0_d + c1_d·x + c2_d·x² + c3_d·x³), with x in full scale (x[n]/V_R)
- 1 − β1(x, d) = (1 − β1)·α1(x, d)/α1, so the leak follows the gain as it does when α1 is scaled

with one set of coefficients for each bit (alpha1_level, alpha1_slope, alpha1_curve and alpha1_cubic, each with _one and _zero). simulate() computes both bits' gain and drive for the whole record before the loop, so the clock loop does no more work than before (1.8 µs a clock over 65,536 clocks, against 1.9 to 2.4 µs for the loop as it was on the same host). Every coefficient defaults to zero, which gives exactly the bits of the model without this term, so older parameter files still load and give the same bits (tests/test_int1charge.py).

### Bench and fit

benches/int1_charge.sp runs the core (int1, G2 and its bias) with phasegen, the phase loads of the int1 step bench plus the estimated routes, and 100 fF on each G2 output for int2. D is held at 1 for 8 clocks and at 0 for the next 8, and v1 is averaged over the last 20 ns of φ2 before every clock. It runs at 11 DC inputs from −0.5 to +0.5 of full scale. penny_gauge/int1charge.py fits the runs in three steps:

1. One α1, k1 and leak over both bits of every run, from v1[n+1] − v1[n] = α1·(x − k1·V_R·d − ℓ·v1[n]). This k1 sets the convention for the whole term, and keeps the loop-fitted α1 and k1 as the mean level.
2. With that k1, an α1 of its own for each input and bit, and the leak ℓ fitted again over all of them. v1 runs down in one half of a run and back in the other, so the leak of the single fit would tilt one bit against the other by up to 0.3 %.
3. The ratio of each α1(x, d) to their mean, and a cubic in x for each bit.

The first clock of each bit is left out, because the run starts from the .ic and the R1-to-S1 node still holds part of the bit before. The last clock with D = 1 is left out too, because the D edge in the φ2 after it moves v1 by about 8 µV before the sample.

The model bench runs these 11 decks beside its own at every corner, so at sign-off the coefficients come from the extracted core at that corner. It prints both rows of ratios, their largest and smallest value for each bit, the coefficients and the DC bend. The bend is the largest distance of the mean bit level from the line through its ends at ±0.5, referred to the input in ppm of V_R. It is printed from the measured ratios (dc_bend_ppm) and from the cubics that the model uses (dc_bend_model_ppm). The bench fails when a run is missing or a row of its v1 file is garbled.

### Measured ratios

The ratios α1(x, d)/α1, from `python3 -m penny_gauge.int1charge DIR --corner CORNER` on the cells of `signoff extract signoff/penny_gauge.toml core phasegen` (work tree of commit 842dd0f, 2026-12-24):

| x | tt, d = 1 | tt, d = 0 | ss, d = 1 | ss, d = 0 | ff, d = 1 | ff, d = 0 |
|---|---|---|---|---|---|---|
| −0.5 | 1.0006 | 0.9969 | 1.0046 | 1.0065 | 1.0005 | 0.9991 |
| −0.4 | 1.0009 | 0.9978 | 1.0026 | 1.0038 | 1.0005 | 0.9993 |
| −0.3 | 1.0012 | 0.9986 | 0.9998 | 1.0007 | 1.0005 | 0.9994 |
| −0.2 | 1.0014 | 0.9992 | 0.9969 | 0.9975 | 1.0005 | 0.9995 |
| −0.1 | 1.0015 | 0.9996 | 0.9954 | 0.9951 | 1.0005 | 0.9996 |
| 0.0 | 1.0014 | 0.9999 | 0.9952 | 0.9944 | 1.0005 | 0.9997 |
| +0.1 | 1.0013 | 1.0000 | 0.9960 | 0.9947 | 1.0004 | 0.9998 |
| +0.2 | 1.0010 | 1.0000 | 0.9984 | 0.9964 | 1.0003 | 0.9998 |
| +0.3 | 1.0005 | 0.9999 | 1.0020 | 0.9992 | 1.0002 | 0.9999 |
| +0.4 | 1.0000 | 0.9996 | 1.0056 | 1.0022 | 1.0001 | 0.9999 |
| +0.5 | 0.9993 | 0.9993 | 1.0088 | 1.0041 | 1.0000 | 0.9999 |

| Figure | tt | ss | ff |
|---|---|---|---|
| Mean α1 of the runs | 0.00673 | 0.00507 | 0.00891 |
| k1, leak ℓ (times α1) | 0.9964, 1.005 | 0.9935, 1.004 | 0.9967, 0.996 |
| Fit residual, rms a clock | 0.10 µV | 0.32 µV | 0.16 µV |
| α1(x, 1)/α1, smallest to largest | 0.9993 to 1.0015 | 0.9952 to 1.0088 | 1.0000 to 1.0005 |
| α1(x, 0)/α1, smallest to largest | 0.9969 to 1.0000 | 0.9944 to 1.0065 | 0.9991 to 0.9999 |
| c0, c1, c2, c3 for d = 1 | +0.00142, −0.00106, −0.00600, −0.00095 | −0.00419, +0.00327, +0.04681, +0.00386 | +0.00046, −0.00045, −0.00086, −0.00029 |
| c0, c1, c2, c3 for d = 0 | −0.00011, +0.00196, −0.00706, +0.00176 | −0.00490, −0.00242, +0.04412, +0.00057 | −0.00029, +0.00066, −0.00082, +0.00038 |
| Largest cubic residual, d = 1 | 2.2e-05 | 8.8e-04 | 5.5e-06 |
| Largest cubic residual, d = 0 | 1.7e-05 | 9.4e-04 | 6.9e-06 |
| DC bend from the ratios | 104 ppm | 294 ppm | 101 ppm |
| DC bend of the model's cubics | 105 ppm | 197 ppm | 100 ppm |
| Work of the 11 runs | 1.67 units, 228 s of CPU | 1.79 units, 217 s of CPU | 1.84 units, 241 s of CPU |

At tt and ff α1 moves by less than 0.3 % over the range, and most of the bend comes from the difference between the bits, which grows steadily from +0.5 to −0.5. At ss (1.62 V and −40 °C), where the switches are weakest, α1 rises by about 1 % towards both ends of the range for both bits. That common part leaves the DC transfer alone. The ss ratios also carry a scatter of about 1e-4 from one input to the next, which the cubic smooths. An error of 1e-4 in the ratio of the two bits moves the bend by about 50 ppm, so at ss the bend is known only to about ±100 ppm, the distance between its two figures. Note that the loop fit of α1 and k1 still assumes a flat α1, and at x = ±0.4 the ratios differ from 1 by up to 0.6 % (ss).

We checked the run length at tt with the same deck and fit. With 6 clocks for each bit the ratios moved by at most 9e-5 and the bend stayed at 104 ppm. With 12 clocks they moved by up to 2.5e-4, the bend rose to 155 ppm and the fit residual to 0.45 µV, because v1 then swings over ±70 mV and the charge no longer follows v1 linearly. In the loop v1 stays within a few millivolts (−2.4 to 8.8 mV at x = 0.4 and tt), so the short runs are the ones that match it, and 8 clocks are kept. The 33 runs took 5.30 units of 1e9 Newton iterations times non-zeroes (penny_gauge/runtimes.py), as the table gives for each corner.

## Results

The SNDR comes from an amplitude sweep of 65,536-clock records of a 3.05 kHz sine, from −40 to +1 dBFS with 0.5 dB steps from −8 dBFS up, through a 4-term Blackman-Harris FFT (penny_gauge/spectrum.py) over the 10 kHz band. The tone sits at 0.3 of the band, as in the word's figures, so that its second and third harmonics (6.09 and 9.14 kHz) fall inside the band and count as distortion. Bins within 5 of the tone are the signal, and the first 4 bins are left out. Every level is the mean SNDR of 64 noise seeds, because one record scatters by about 0.6 dB. The model bench prints four figures of that sweep:

- Peak SNDR (sndr_peak_db at sndr_peak_level_dbfs) is the highest mean of the sweep. The bench fails when it falls on the last level swept, because the SNDR may still rise beyond it.
- Standard error of the peak (sndr_peak_standard_error_db) is the spread of the 64 seeds at the peak level over √64. A row holds it under 0.1 dB, because the ss peak clears its 72 dB row by only a few tenths of a dB.
- Maximum stable amplitude (max_stable_dbfs, MSA) is the largest input at which the loop stays stable. Past it the integrators overload and the SNDR collapses. We take the highest level above the peak whose SNDR, and that of every level in between, stays within 6 dB of the peak. Note that with the harmonics in the band the SNDR falls by 6 dB from distortion a little before the loop overloads, so this MSA lies 1 to 2 dB below full scale, while the loop overloads only between 0 and +0.5 dBFS. The bench fails when the last level swept still does, because the overload then lies beyond the sweep.
- Dynamic range (dynamic_range_db, DR) is the ratio of a sine at the MSA to the smallest sine that the modulator resolves, the one whose SNDR is 0 dB. That level is extrapolated at 1 dB per dB from −40 dBFS, so DR = MSA + 40 dB + SNDR(−40 dBFS). The bench fails unless the SNDR rises by 0.9 to 1.1 dB per dB from −40 to −20 dBFS.

The design carries three noise steps: C1 doubled to 16 units a side with R1 halved, G2 at twice the tail current with R2 halved, the pair twice as wide and C2 doubled, and the quieter comparator (pair 20/0.5 µm near weak inversion, tail 1/0.5 µm, about 100 fF of MIM on each pair drain). Fitted parameters and SNDR on the four extracted cells with the estimated top routes, from the model bench through `signoff sim signoff/penny_gauge.toml model --corner ..` at each corner (2026-12-24, on the circuits of commit 0fc9cbc), which fits α1(x, d) beside the loop run (Input dependence of α1); the clean-clone CI run of commit cbba4e2 gave the same figures:

| Figure | tt | ss | ff |
|---|---|---|---|
| α1 | 0.00673 | 0.00508 | 0.00891 |
| β1 | 0.99305 | 0.99520 | 0.99123 |
| k1 (k1_previous) | 0.995 (−0.001) | 0.997 (0.001) | 0.996 (−0.001) |
| α2 | 0.01218 | 0.00987 | 0.01565 |
| β2 | 0.98769 | 0.97474 | 0.98428 |
| k2 (k2_previous) | 0.144 (0.021) | 0.134 (0.017) | 0.141 (0.018) |
| G2 | 5.782 | 5.672 | 5.776 |
| V_L | 0.150 V | 0.112 V | 0.197 V |
| o_G2 | 2.25 mV | 2.10 mV | 2.21 mV |
| o_c | 0.09 mV | 0.03 mV | 0.09 mV |
| int1 and int2 fit residual, rms a clock | 8.5 µV, 2.7 µV | 6.8 µV, 7.1 µV | 8.9 µV, 4.2 µV |
| e1 estimate, rms a clock | 2.0 µV | 1.5 µV | 2.6 µV |
| e2 estimate, rms a clock | 15.5 µV | 11.9 µV | 21.4 µV |
| e_c estimate, rms | 0.173 mV | 0.131 mV | 0.212 mV |
| Comparator integration time | 1.22 ns | 1.59 ns | 0.99 ns |
| G_comp at the peak level | 1419 /V | 1862 /V | 1103 /V |
| Peak SNDR estimate, 3.05 kHz, mean of 64 seeds (level) | 76.03 dB (−6.0 dBFS) | 72.24 dB (−5.5 dBFS) | 76.05 dB (−5.5 dBFS) |
| Standard error of the peak | 0.079 dB | 0.065 dB | 0.075 dB |
| Maximum stable amplitude | −2.0 dBFS | −1.5 dBFS | −1.0 dBFS |
| Dynamic range | 81.6 dB | 80.0 dB | 83.1 dB |

The whole sweep, each figure the mean SNDR of the 64 seeds:

| Level | tt | ss | ff |
|---|---|---|---|
| −40 dBFS | 43.62 dB | 41.46 dB | 44.10 dB |
| −20 dBFS | 63.66 dB | 62.01 dB | 64.15 dB |
| −12 dBFS | 71.58 dB | 69.64 dB | 71.90 dB |
| −10 dBFS | 73.48 dB | 70.94 dB | 73.65 dB |
| −9 dBFS | 74.39 dB | 71.50 dB | 74.43 dB |
| −8 dBFS | 75.18 dB | 71.87 dB | 75.13 dB |
| −7.5 dBFS | 75.53 dB | 72.08 dB | 75.41 dB |
| −7 dBFS | 75.75 dB | 72.19 dB | 75.67 dB |
| −6.5 dBFS | 75.93 dB | 72.23 dB | 75.87 dB |
| −6 dBFS | 76.03 dB | 72.22 dB | 75.96 dB |
| −5.5 dBFS | 75.97 dB | 72.24 dB | 76.05 dB |
| −5 dBFS | 75.73 dB | 72.08 dB | 76.02 dB |
| −4.5 dBFS | 75.32 dB | 71.87 dB | 75.93 dB |
| −4 dBFS | 74.68 dB | 71.54 dB | 75.83 dB |
| −3.5 dBFS | 73.94 dB | 71.09 dB | 75.49 dB |
| −3 dBFS | 73.00 dB | 70.45 dB | 75.16 dB |
| −2.5 dBFS | 71.83 dB | 69.61 dB | 74.62 dB |
| −2 dBFS | 70.57 dB | 68.45 dB | 73.88 dB |
| −1.5 dBFS | 69.14 dB | 67.16 dB | 72.87 dB |
| −1 dBFS | 67.56 dB | 65.55 dB | 71.26 dB |
| −0.5 dBFS | 65.58 dB | 63.57 dB | 68.26 dB |
| 0 dBFS | 60.16 dB | 58.76 dB | 59.79 dB |
| +0.5 dBFS | 40.25 dB | 40.59 dB | 40.61 dB |
| +1 dBFS | 28.69 dB | 28.72 dB | 29.38 dB |

No corner reaches the project's 80 dB goal, which stands in signoff/pending with the 78 dB stretch row, and ss holds the 72 dB row by 0.24 dB, between three and four standard errors. The SNDR rises by about 1 dB per dB up to −12 dBFS, flattens, turns at −6 to −5.5 dBFS and falls above it as the harmonics grow. It stays within 6 dB of the peak up to −2.0, −1.5 and −1.0 dBFS at tt, ss and ff (the maximum stable amplitude), and the loop overloads between 0 and +0.5 dBFS. The peak is therefore set by distortion. On the same fits, the model's sweep run by hand with 64 seeds gives the following peaks:

| Case | tt | ss | ff |
|---|---|---|---|
| Tone at half the band (5.08 kHz), both harmonics outside it | 81.64 dB | 81.01 dB | 82.67 dB |
| 3.05 kHz, α1(x, d) flat | 79.13 dB | 76.69 dB | 79.61 dB |
| 3.05 kHz, G2 linear (V_L ×1000) | 76.11 dB | 72.11 dB | 76.13 dB |
| 3.05 kHz, as fitted | 76.03 dB | 72.24 dB | 76.05 dB |

Most of the distortion comes from int1's charge per clock, and G2's compression adds none that the sweep resolves. What remains with α1 flat was not traced. The comparator's estimate is at most 0.21 mV, under the 0.3 mV that the 80 dB budget allows it, and its integration time grew by about 10 % with the drawn wiring on the pair's drains. In the loop, k2's previous-bit share rose from 0.008 to about 0.02 once int2 and the routes were drawn. With only the core drawn (CI runs of commits 3655949 and 6b0c727) the same bench gave 80.67, 80.94 and 81.52 dB, and before the noise steps 76.7, 76.1 and 74.1 dB with e_c of 0.82, 0.52 and 1.19 mV (CI run of commit 8a08a2b), all with the tone at half the band over a sweep that ended at −1 dBFS.

The int2 fit used to come from one run at x = 0.4. We ran that deck (benches/model_loop.sp of commit 842dd0f) again on the same cells at each corner and fitted it the old way. Over the old sweep to −1 dBFS its parameters give 82.23, 81.09 and 82.03 dB, exactly the figures of the CI run of commit 7e3442c, and its β2 at ss is 0.98856, below 1. The stepped run changes the figures as follows, each peak with the tone at half the band and four seeds over the sweep to +1 dBFS:

| Figure | tt | ss | ff |
|---|---|---|---|
| β2 from one input (standard error) | 0.98720 (0.0018) | 0.98856 (0.0051) | 0.97926 (0.0015) |
| β2 from the stepped input (standard error) | 0.98769 (0.0012) | 0.97474 (0.0045) | 0.98428 (0.0015) |
| Peak SNDR, one-input fit | 82.54 dB (−0.5 dBFS) | 81.71 dB (−0.5 dBFS) | 82.03 dB (−1.0 dBFS) |
| Peak SNDR, stepped fit | 82.64 dB (−0.5 dBFS) | 80.69 dB (−1.0 dBFS) | 83.11 dB (−0.5 dBFS) |
| Loop run work, one input and stepped (1e9 Newton iterations × non-zeroes) | 1.84, 1.84 | 2.14, 2.15 | 1.81, 1.80 |

These runs (`signoff sim signoff/penny_gauge.toml model`, 2026-12-24) came before α1(x, d) was wired into the model bench, and with it the CI run of commit 16b97aa gave 81.50, 80.58 and 82.37 dB. With the stepped fit the peak moves by +0.10, −1.02 and +1.08 dB at tt, ss and ff. At ss and ff most of it comes from β2, because with only β2 put back to its one-input value the stepped parameters give 81.97 and 82.34 dB there (82.65 dB at tt). At ss β2 also depends on which inputs the record holds. Runs of the loop deck by hand at ss with the input at +0.4, −0.4 and 0 in turn gave β2 = 0.9701 (0.0038) over 128 clocks and 0.9666 (0.0035) over 192 clocks, and peaks of 79.94 and 80.07 dB. The ss peak at half the band therefore carried about 1 dB of uncertainty from the int2 model. At the 3.05 kHz tone this was not measured again, and if it is as large it exceeds the 0.24 dB margin of the 72 dB row.

Peak SNDR estimate with each source alone, from `make model-noise CORNER=..` on the parameters above, each the mean of four seeds at its best level with the 3.05 kHz tone, so every case carries the same distortion:

| Sources | tt | ss | ff |
|---|---|---|---|
| Quantization only | 82.74 dB | 75.09 dB | 82.90 dB |
| R1 only | 78.08 dB | 74.01 dB | 77.63 dB |
| G2 only | 77.70 dB | 72.65 dB | 77.80 dB |
| Comparator only | 82.25 dB | 74.79 dB | 81.32 dB |
| All | 76.23 dB | 71.98 dB | 76.05 dB |

At ss the distortion holds even quantization alone to 75.1 dB. With the tone at half the band (CI run of commit 7e3442c) quantization alone gave 89.8 to 93.1 dB, and G2 was the largest single source at every corner.

## Larger v2 swing

A larger α2 raises v2 for the same input, which lowers the comparator's share of the noise, while e2 grows with α2 and keeps G2's share. `make model-alpha2 CORNER=..` scales α2 by 1, 1.5 and 2, with β2 moved to match, and k2 by 1, 0.8 and 0.67, every source on, four seeds a level over −6 to −1 dBFS. On the parameters of the CI run of commit 7e3442c, with the tone at half the band:

| α2 scale | k2 scale | tt | ss | ff |
|---|---|---|---|---|
| 1 | 1 | 80.53 dB | 80.94 dB | 81.52 dB |
| 1 | 0.8 | 80.41 dB | 80.28 dB | 81.61 dB |
| 1.5 | 1 | 80.58 dB | 79.86 dB | 81.41 dB |
| 1.5 | 0.8 | 80.07 dB | 80.18 dB | 81.46 dB |
| 2 | 1 | 79.64 dB | 80.37 dB | 81.09 dB |
| 2 | 0.8 | 79.66 dB | 79.73 dB | 81.10 dB |

No case gains more than 0.1 dB, because the comparator is no longer a leading source, so α2 and k2 stay as they are. With a 0.5 mV comparator the same scaling gained at most about 1 dB (the model's sweep run by hand on the fits of the CI run of commit 8a08a2b, with e1 and e2 divided by √2 and e_c set to 0.5 mV), which is too little to take the comparator's place.

## k2 sweep

`make model-k2 CORNER=..` sweeps k2 with both α scaled by ×0.66, ×1 and ×1.37 and G2 at 5, 6 and 7, quantization only, one seed (the records carry no noise). The table gives the lowest peak SNDR over the three G2 values and the largest 256-clock density error at x = +0.4 over every case (one count is 0.0039), at the tt and ff fits of the CI run of commit 7e3442c, with the tone at half the band.

| k2 | tt, α ×0.66 | tt, α ×1 | tt, α ×1.37 | ff, α ×0.66 | ff, α ×1 | ff, α ×1.37 | Density error at +0.4 (tt, ff) |
|---|---|---|---|---|---|---|---|
| 0.080 | 93.5 dB | 89.0 dB | 74.5 dB | 95.6 dB | 80.0 dB | 64.7 dB | −0.0047, −0.0047 |
| 0.100 | 93.1 dB | 89.4 dB | 82.7 dB | 95.0 dB | 89.3 dB | 73.2 dB | −0.0086, −0.0047 |
| 0.120 | 89.6 dB | 89.5 dB | 86.1 dB | 93.6 dB | 91.6 dB | 81.6 dB | −0.0086, −0.0086 |
| 0.133 | 88.4 dB | 87.6 dB | 86.8 dB | 92.8 dB | 90.3 dB | 82.7 dB | −0.0086, −0.0086 |
| 0.150 | 88.7 dB | 86.7 dB | 86.0 dB | 91.0 dB | 90.6 dB | 87.5 dB | −0.0125, −0.0086 |
| 0.180 | 87.6 dB | 85.9 dB | 84.2 dB | 90.5 dB | 89.4 dB | 85.9 dB | −0.0125, −0.0125 |
| 0.250 | 82.7 dB | 83.7 dB | 81.4 dB | 88.1 dB | 87.2 dB | 85.3 dB | −0.0164, −0.0164 |

At ff, α ×1.37 reaches α1 = 0.0123, past the silicon range. Small k2 fails first at large α and G2, and large k2 costs density. The in-loop k2 of 0.136 to 0.164 with its previous-bit share sits in the flat part of the sweep at every α. The ss sweep (`make model-k2 CORNER=ss`) lies between the two.

## Agreement

The agreement bench (`signoff sim signoff/penny_gauge.toml agreement --corner ..`) runs the modulator deck at x = −0.4, 0 and +0.4 for 256 clocks on the extracted cells, with per-clock samples of v1, v2 and DOUT added to each run, plus the G2 sweep and the comparator offset deck. It fits the model from those five runs alone, runs the model from the same start, noise off because the transistors are silent in transient, and prints the largest density difference with each pair beside it. In the fit over three inputs, the DC level of v2 follows x by about 0.6 %, which gets a column of its own so that β2 stays below 1, and the model leaves that term out. The table is from the CI run of commit 7e3442c, on the four extracted cells with the estimated top routes.

| x | Transistors, tt | Model, tt | Transistors, ss | Model, ss | Transistors, ff | Model, ff |
|---|---|---|---|---|---|---|
| −0.4 | 0.3086 | 0.3086 | 0.3086 | 0.3086 | 0.3047 | 0.3047 |
| 0 | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| +0.4 | 0.6953 | 0.6953 | 0.6914 | 0.6914 | 0.6953 | 0.6953 |

The largest difference is 0.0000 at every corner, against the 0.015 of the specification. With only the core drawn the CI run of commit 6b0c727 gave 0.0039 at tt and none at ss and ff. Each agreement run of the modulator deck took 277 to 343 s of CPU at tt in the run of commit 7e3442c, with eight runs sharing the host.
