# Python model

The model (penny_gauge/model.py) runs the loop equations of the architecture's Model equations section with the circuit's own timing. int1 integrates with the bit decided one clock earlier, because the comparator decides during φ1d while int1 integrates, and int2 integrates with the present bit:

- v1[n] = β1·v1[n−1] + α1·(x[n] − k1·V_R·d[n−1]) + e1[n]
- v2[n] = β2·v2[n−1] + α2·(g(v1[n] + o_G2) − k2·V_R·d[n]) + e2[n]
- d[n+1] = sign(v2[n] + o_c + e_c[n+1]), with g(v) = G2·V_L·tanh(v/V_L)

A run starts as the transistor runs do, in phase 2 of clock 0 with v1 = 0, v2 = 0 and the stored bit at 1, so the first bit of the model is the first bit of the bitstream that the modulator deck writes. The noise sequences come from numpy's default generator with the fixed seed NOISE_SEED (20261223), so every figure below repeats exactly. The parameters are a plain dataclass, and o_G2 and o_c are parameters like the others, so a caller can run the model with its own offsets.

## Fits

The model bench (`make model CORNER=..`, or `signoff sim signoff/penny_gauge.toml model --corner ..`) simulates four short decks on the extracted core at one corner, in parallel with one ngspice thread each, and fits the model from them. It fails when any simulation fails or a figure is missing.

| Parameter | Deck | How it is fitted |
|---|---|---|
| α1, β1, k1 | benches/model_loop.sp, 128 clocks at x = 0.4, d through the real DFF and AND gates | least squares of the v1 step per clock against x, d[n−1], d[n−2] and v1 |
| α2, β2, k2 | the same run, v2 just before each PH1D edge | least squares of the v2 step against g(v1[n]), d[n], d[n−1], v2 and a constant |
| G2, V_L | benches/model_g2.sp, DC sweep of ±0.3 V through R1, S1 and S2 into G2, loaded by int2 | G2 and o_G2 from a cubic through the points within 20 mV of zero, V_L from a tanh fit of the whole sweep |
| o_G2 | the loop run and the G2 sweep | the swept offset plus the constant of the v2 fit over α2·G2 |
| o_c | benches/comparator_offset.sp without mismatch | bisection to 0.0625 mV |
| Noise | benches/model_g2.sp and benches/model_comparator.sp | see below |

Both integrators show a share of the bit before. For int1 it comes from the R1-to-S1 node, as the design notes describe. For int2 it comes from G2's output node, which holds part of the last C2 top-plate level through phase 1 and shares it with C2 when S3 closes (about 50 fF against C2 explains it). The model has no such term, so each share is folded into its k, which keeps the DC level and the densities right. The printed k1_previous and k2_previous show the shares.

The G2 output node cannot serve as int2's sampled input, because int2 is built on R2 and that node carries the C2 top plate in φ2d, while in φ1 it settles toward G2's output through R2 with a time constant longer than the phase. int2's input is therefore the sampled v1 through the swept G2 curve.

## Noise estimates

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure here is an estimate from .noise, and the SNDR with them. Each source is taken as white noise averaged over its own integration window T (φ1d for int1, φ2d for int2 and the pair's integration time for the comparator), which gives a variance of S/(2T) a clock for a one-sided density S.

- R1 branch: the differential density at the C1 top plates from 500 Hz to 2 kHz, with S1 and S2 closed, plus 4kT·R1 for each side at the resistance of a bare R1-sized res_xhigh_po at VCM, because ngspice leaves the poly body noiseless. e1 is α1 times the input-referred figure. The bench fails when e1 falls below 0.9 × 4kT·R1 a side.
- G2: the density at G2's input from the same run, less the R1 branch, plus 4kT·R2 of both loads referred to the input. e2 is α2·G2 times it.
- Comparator: the input pair alone (XM1 to XM3 at their own sizes, drains near VDD) from 10 to 100 MHz, over the time that the pair drains take to fall by 0.45 V after the PH1D edge in a phasegen-clocked run.
- R_B: its noise moves the tail current, which is common mode to the pair, so it adds no differential noise and is left out.

## Results

The SNDR is the peak over an amplitude sweep from −40 to −1 dBFS of 65,536-clock records of a 5.078 kHz sine, from a 4-term Blackman-Harris FFT (penny_gauge/spectrum.py) over the 10 kHz band. Bins within 5 of the tone are the signal, and the first 4 bins are left out.

Fitted parameters and peak SNDR, extracted core, from `make model CORNER=..` on 2026-12-23 with R_B still at 10.3 µm. With R_B at 10.6 µm (G2 of 5.79, 5.68 and 5.79) the CI run of commit 7f83cc6 gave 74.7, 76.2 and 74.0 dB at tt, ss and ff, and the CI run of commit 8a08a2b, on the cheaper timestep plan, 76.7, 76.1 and 74.1 dB; the datasheet holds the later figures. The noise and k2 tables below are from the earlier runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| α1 | 0.00752 | 0.00587 | 0.00969 |
| β1 | 0.99167 | 0.99338 | 0.99017 |
| k1 (k1_previous) | 0.987 (−0.004) | 0.991 (−0.009) | 0.989 (−0.001) |
| α2 | 0.01293 | 0.01014 | 0.01678 |
| β2 | 0.98439 | 0.98805 | 0.97448 |
| k2 (k2_previous) | 0.173 (0.039) | 0.170 (0.035) | 0.167 (0.035) |
| G2 | 5.935 | 5.828 | 5.925 |
| V_L | 0.153 V | 0.113 V | 0.201 V |
| o_G2 | 2.62 mV | 2.42 mV | 2.56 mV |
| o_c | −0.03 mV | 0.03 mV | 0.03 mV |
| e1 estimate, rms a clock | 3.2 µV | 2.4 µV | 4.1 µV |
| e2 estimate, rms a clock | 23.5 µV | 16.7 µV | 33.1 µV |
| e_c estimate, rms | 0.82 mV | 0.52 mV | 1.19 mV |
| G_comp | 584 /V | 771 /V | 438 /V |
| Peak SNDR estimate (level) | 75.9 dB (−2 dBFS) | 77.0 dB (−1 dBFS) | 74.3 dB (−3 dBFS) |

Every corner meets the 72 dB row, with 2.3 dB left at ff, and none meets the 78 dB stretch row. The comparator's estimate is above the 0.5 mV rms of the noise budget at tt and ff, and it is the largest single source there. The pair's integration time (0.09 ns at ff, 0.16 ns at tt, 0.31 ns at ss) sets it, so the figure is only as good as that time, and a slower integration phase would lower it.

Peak SNDR estimate with each source alone, from `make model-noise CORNER=..`:

| Sources | tt | ss | ff |
|---|---|---|---|
| Quantization only | 93.6 dB | 93.2 dB | 89.7 dB |
| R1 only | 82.8 dB | 83.2 dB | 83.2 dB |
| G2 only | 82.4 dB | 82.1 dB | 82.7 dB |
| Comparator only | 78.8 dB | 81.3 dB | 75.0 dB |
| All | 75.9 dB | 77.0 dB | 74.3 dB |

## k2 sweep

`make model-k2 CORNER=tt` sweeps k2 with both α scaled by ×0.66, ×1 and ×1.37 and G2 at 5, 6 and 7, quantization only, at the tt fit. The table gives the lowest peak SNDR over the three G2 values and the largest 256-clock density error at x = +0.4 (one count is 0.0039).

| k2 | α ×0.66 | α ×1 | α ×1.37 | Density error at +0.4 |
|---|---|---|---|---|
| 0.080 | 97.4 dB | 88.6 dB | 72.9 dB | −0.0008 |
| 0.100 | 96.5 dB | 93.0 dB | 82.1 dB | −0.0008 |
| 0.120 | 94.3 dB | 93.5 dB | 87.3 dB | −0.0047 |
| 0.133 | 92.9 dB | 92.4 dB | 88.9 dB | −0.0047 |
| 0.150 | 91.1 dB | 91.8 dB | 89.8 dB | −0.0047 |
| 0.180 | 91.2 dB | 90.5 dB | 88.4 dB | −0.0086 |
| 0.250 | 88.7 dB | 87.7 dB | 86.6 dB | −0.0125 |

The same sweep on the ff fit, where α ×1.37 reaches α1 = 0.0133 and so goes past the silicon range, gives 61.5 dB at k2 = 0.08 and 78.7 dB at k2 = 0.133 (`make model-k2 CORNER=ff`). Small k2 fails first at large α and G2 (k2 = 0.08 at α ×1.37 and G2 = 7 is at G2·α1/k2 = 0.90), and large k2 costs density. The in-loop k2 of 0.173 with its previous-bit share sits in the flat part of the sweep at every α.

## Agreement

The agreement bench (`signoff sim signoff/penny_gauge.toml agreement --corner ..`) runs the modulator deck at x = −0.4, 0 and +0.4 for 256 clocks on the extracted core, with per-clock samples of v1, v2 and DOUT added to each run, plus the G2 sweep and the comparator offset deck. It fits the model from those five runs alone, runs the model from the same start, noise off because the transistors are silent in transient, and prints the largest density difference with each pair beside it. In the fit over three inputs, the DC level of v2 follows x by about 0.6 %, which gets a column of its own so that β2 stays below 1, and the model leaves that term out.

| x | Transistors, tt | Model, tt | Transistors, ss | Model, ss |
|---|---|---|---|---|
| −0.4 | 0.3086 | 0.3086 | 0.3125 | 0.3086 |
| 0 | 0.5039 | 0.5000 | 0.5039 | 0.5039 |
| +0.4 | 0.6953 | 0.6953 | 0.6953 | 0.6953 |

The largest difference is 0.0039 (one count in 256) at tt and at ss, against the 0.015 of the specification (`signoff sim signoff/penny_gauge.toml agreement --corner tt`, and the same at ss). In the CI run of commit 7f83cc6 the largest difference was 0.0039 at tt, ss and ff, and in that of commit 8a08a2b 0.0000 at tt and 0.0039 at ss and ff. Each modulator run took 380 to 470 s of CPU on a shared machine.
