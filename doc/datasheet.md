# penny-gauge datasheet

penny-gauge is a second-order passive sigma-delta modulator on SKY130 for the current and voltage monitor of a battery. It turns a ±0.6 V differential input into a 1-bit stream at 5.12 MHz for a 10 kHz band. Both integrators are switched RC branches under ultra incomplete settling, so the loop has no operational amplifier, and G2, a resistor-loaded differential pair, is its only gain stage. A test mode shorts the input to the common mode. A digital block beside it decimates the bitstream into a calibrated 24-bit word and counts the ones in test mode.

## Block diagram

```
 VINP, VINN ── TM mux ── R1 ── S1 ──┬── S2 ── G2 (about 6) ──┬── comparator ── DFF ── DOUT
                                    C1                       C2a, C2b    (StrongARM, SR latch)
                   bottoms: VREFP or VREFN by d[n-1], VCM    bottoms of C2b: VREFP or VREFN by d[n]
 CLK ── phase generator ── φ1, φ1d, φ2, φ2d and their complements
 DOUT ── pg_digital: sinc³ decimator (R = 128 to 1024) ── DATA, VALID, CAL_DONE
                    test-mode counter (512 clocks of wait, 1024 of count) ── COUNT, DONE, PASS
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | core supply |
| VINP, VINN | input | 0.9 V ± 0.3 V | differential input, full scale ±0.6 V |
| VREFP, VREFN, VCM | input | 1.2, 0.6, 0.9 V | references and common mode |
| CLK | input | CMOS | 5.12 MHz, 50 % duty |
| TM | input | CMOS | 1 shorts the input to VCM |
| DOUT | output | CMOS | bitstream, 1 for a positive input |

The digital block (rtl/pg_digital.sv), with the sinc³ decimator and the test-mode counter, is synthesised and routed apart from the modulator and placed beside it.

| Port | Direction | Function |
|---|---|---|
| CLK, RST_N | input | modulator clock, asynchronous reset (low) |
| BIT_IN | input | DOUT of the modulator, timed as arriving 99 to 105 ns after CLK rises |
| OSR[1:0] | input | decimation ratio R = 128, 256, 512 or 1024 |
| CAL | input | offset calibration, raised together with TM |
| PD | input | the modulator's power-down, held low until power-down is built |
| DATA[23:0] | output | two's complement word, full scale ±2²³, offset-corrected after a calibration |
| VALID | output | high for one clock with each usable word |
| CAL_DONE | output | high while an offset word from the latest calibration is held |
| START | input | starts a test: 512 clocks of wait, then 1024 clocks of count |
| COUNT[10:0], DONE, PASS | output | ones counted over the 1024 clocks, count complete, count inside 492 to 532 |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | −40 to 85 C |
| Clock | 5.12 MHz |
| Signal band | 10 kHz (oversampling ratio 256) |
| References | VREFP 1.2 V, VREFN 0.6 V, VCM 0.9 V, each through 1 kΩ in the benches |
| Sign-off corners | tt at 1.8 V and 27 C; ss at 1.62 V and −40 C with resistors and capacitors high; ff at 1.98 V and 85 C with resistors and capacitors low |

## Results

Each figure is the worst over the corners (or the statistic over the mismatch seeds) and names its source: model (the Python model with parameters fitted to the extracted cells at that corner) or extracted (every cell from its layout, with the routes between the cells estimated from the floorplan). Noise in the model is an estimate from .noise, with 4kT·R added for every poly resistor.

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| Peak SNDR in the 10 kHz band, model with extracted-core parameters | ≥ 72 dB | 72.24 dB at ss | model, extracted-cell parameters | met |
| Peak SNDR in the 10 kHz band, model (stretch) | ≥ 78 dB (stretch) | 72.24 dB at ss | model, extracted-cell parameters | unmet (stretch) |
| Ones density at -0.4 of full scale, transistors, 256 clocks | ≥ 0.28 and ≤ 0.32 | 0.308594 at tt xin=-0.4 | extracted | met |
| Ones density at 0 of full scale, transistors, 256 clocks | ≥ 0.48 and ≤ 0.52 | 0.5 at tt xin=0.0 | extracted | met |
| Ones density at +0.4 of full scale, transistors, 256 clocks | ≥ 0.68 and ≤ 0.72 | 0.691406 at ss xin=0.4 | extracted | met |
| Largest model-to-transistor difference of the three ones densities | ≤ 0.015 | 0 at tt | model against extracted | met |
| Recovered 5 kHz sine amplitude over input amplitude, transistors, 1024 clocks | ≥ 0.95 and ≤ 1.05 | 0.976673 at tt | extracted | met |
| Power with phase generator, bias and reference charge, transistors | ≤ 80 uW | 58.7692 uW at tt | extracted | met |
| Power, transistors (stretch) | ≤ 50 uW (stretch) | 58.7692 uW at tt | extracted | unmet (stretch) |
| Comparator resolves 0.5 mV of either sign, schematic with wire loads | ≤ 80 ns | 4.7857 ns at ss | extracted | met |
| G2 differential gain on the extracted core | ≥ 5 and ≤ 7 | 5.6711 at ss | extracted | met |
| Bias current within 10 % of final, from the supply reaching 90 % | ≤ 10 us | 2.25 us at ss | extracted | met |
| Test-mode count, untrimmed, model with mismatch offsets of G2 and the comparator | ≥ 492 and ≤ 532 | 509 at tt sample 13 | model, extracted-cell parameters | met |
| Self-checking counter bench around the reference model | ≤ 0 | 0, in Icarus | RTL, Icarus | met |
| Outputs that are unknown after reset, Icarus | ≤ 0 | 0, in Icarus | RTL, Icarus | met |
| Counter setup slack, routed, slow and fast corners | ≥ 0 ns | 76.64105 ns, worst of the slow (ss, 1.60 V, −40 C) and fast (ff, 1.95 V, −40 C) Liberty corners | pg_digital routed, OpenROAD | met |
| Counter hold slack, routed, slow and fast corners | ≥ 0 ns | 0.1242541 ns, worst of the slow (ss, 1.60 V, −40 C) and fast (ff, 1.95 V, −40 C) Liberty corners | pg_digital routed, OpenROAD | met |
| Routing DRC and antenna violations of the counter | ≤ 0 | 0, on the routed design, which has no corner | pg_digital routed, OpenROAD | met |
| Words of the decimator RTL that differ from its bit-exact model, at every OSR, with an OSR change and a calibration in the record, Icarus | ≤ 0 | 0, in Icarus | RTL against its twin, Icarus | met |
| Decimator outputs that are unknown after reset, Icarus | ≤ 0 | 0, in Icarus | RTL against its twin, Icarus | met |
| Standard error of the peak SNDR, the mean of 64 noise seeds with the tone at 0.3 of the band | ≤ 0.1 dB | 0.079 dB at tt | model, extracted-cell parameters | met |
| G2 input-referred offset through the core, sigma of 20 mismatch seeds (budget of the test-mode window) | sigma ≤ 2 mV over 20 seeds | 1.695794 mV at ff, sigma of 20 samples | extracted | met |
| Comparator input offset at G2's output common mode, clocked by phasegen, sigma of 20 mismatch seeds (budget of the test-mode window) | sigma ≤ 10 mV over 20 seeds | 2.754443 mV at ff, sigma of 20 samples | extracted | met |
| Test-mode count, untrimmed, model with mismatch offsets and alpha scaled to -40 C and 85 C resistance, worst start state | ≥ 492 and ≤ 532 | 508 at ff sample 13 | model, extracted-cell parameters | met |
| Peak SNDR of DATA in 10 kHz at R = 128, model with extracted-cell parameters through the decimator's twin, mean of 4 seeds, 2048 words | ≥ 79 dB | 73.31 dB at ss | model, extracted-cell parameters | unmet |
| Peak SNDR of DATA in 1.25 kHz at R = 1024, model with extracted-cell parameters through the decimator's twin, mean of 4 seeds, 512 words | ≥ 86 dB | 78.12 dB at ss | model, extracted-cell parameters | unmet |
| INL of DATA against the best straight line, 41 DC inputs from -0.5 to +0.5 of full scale, R = 1024, 16 words each, ppm of the full-scale range | ≤ 100 ppm | 79.2 ppm at ss | model, extracted-cell parameters | met |
| Slope of DATA over 21 DC inputs within +-1 mV against the gain over +-0.5 of full scale, absolute difference, R = 1024, 16 words each | ≤ 2 % | 0.036 % at ss | model, extracted-cell parameters | met |
| Input-referred offset of DATA after calibration at R = 1024, 16 words at x = 0, model with mismatch offsets and the tt noise estimates, every seed | ≤ 50 uV | 2.97 uV at ff sample 20 | model, extracted-cell parameters | met |

Figures from the sign-off run of 2026-12-25 08:45 UTC (`signoff run signoff/penny_gauge.toml`, verdict OPEN, commit cbba4e2).

The words of the locked rows were written before every cell was drawn. Where a row says schematic, its figure is from the extracted cells, as the source column says.


## Modulator SNDR

The SNDR of the bitstream in the 10 kHz band comes from the model's amplitude sweep of a 3.05 kHz tone, at 0.3 of the band, so that its second and third harmonics fall inside the band and count. Each level is the mean of 64 noise seeds over 65536 clocks, as the model bench printed it in the sign-off run of 2026-12-25 08:45 UTC (`signoff run signoff/penny_gauge.toml`, verdict OPEN, commit cbba4e2). The maximum stable amplitude is the highest level above the peak whose SNDR, and that of every level between, stays within 6 dB of the peak, and the dynamic range runs from there down to the level extrapolated to 0 dB from −40 dBFS.

| Figure | tt | ss | ff |
|---|---|---|---|
| Peak SNDR | 76.03 dB | 72.24 dB | 76.05 dB |
| Standard error of the peak | 0.079 dB | 0.065 dB | 0.075 dB |
| Level of the peak | -6.0 dBFS | -5.5 dBFS | -5.5 dBFS |
| Maximum stable amplitude | -2.0 dBFS | -1.5 dBFS | -1.0 dBFS |
| Dynamic range | 81.6 dB | 80.0 dB | 83.1 dB |

## Decimated word

DATA is read from the model at each corner's fitted parameters through the decimator's bit-exact twin (penny_gauge/word.py), as the model bench printed it in the sign-off run of 2026-12-25 08:45 UTC (`signoff run signoff/penny_gauge.toml`, verdict OPEN, commit cbba4e2). The SNDR is the mean of 4 noise seeds at the best level of a sweep to +1 dBFS, with the tone at 0.3 of the band, so that its second and third harmonics count. R = 128 and 1024 have records of their own (2048 and 512 words), and R = 256 and 512 are read from the R = 1024 records over the same span, with the same tone. Each DC input is the mean of 16 words at R = 1024 after the loop settled, and INL is in ppm of the full-scale range (2²⁴ codes, 1.2 V).

| OSR | R | Band | Peak SNDR of DATA, tt / ss / ff | At |
|---|---|---|---|---|
| 0 | 128 | 10 kHz | 76.7 / 73.3 / 76.6 dB | -6.0 / -5.0 / -5.0 dBFS |
| 1 | 256 | 5 kHz | 79.2 / 74.8 / 78.4 dB | -7.0 / -9.0 / -7.0 dBFS |
| 2 | 512 | 2.5 kHz | 81.3 / 76.5 / 80.3 dB | -9.0 / -12.0 / -9.0 dBFS |
| 3 | 1024 | 1.25 kHz | 83.7 / 78.1 / 82.1 dB | -9.0 / -12.0 / -9.0 dBFS |

| Figure at R = 1024 | tt | ss | ff |
|---|---|---|---|
| Gain error against 2²³/V_R | -1.92 % | -2.19 % | -1.92 % |
| INL over ±0.5 of full scale | 43.1 ppm | 79.2 ppm | 40.5 ppm |
| Slope within ±1 mV against the gain | 0.006 % | 0.036 % | 0.012 % |

The offset after calibration is the row above, over the 20 mismatch seeds of the test-mode bench at each corner.


## Drawn cells

Each drawn cell is checked on its own (DRC, LVS and its own rows on its extraction).

| Cell | Area | Wiring capacitance |
|---|---|---|
| core | 126,833 µm² | 4,627 fF |
| int2 | 74,730 µm² | 2,983 fF |
| comparator | 3,670 µm² | 248 fF |
| phasegen | 814 µm² | 146 fF |

### Drawn core (int1, G2 and its bias)

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| G2 differential gain, extracted core | ≥ 5 and ≤ 7 | 5.67112 at ss | extracted | met |

Figures from the sign-off run of 2026-12-25 07:32 UTC (`signoff run signoff/core.toml`, verdict PASS).

### Second integrator

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| Second feedback gain k2 = C2b/(C2a + C2b) from the int2 step bench, extracted int2 | ≥ 0.12 and ≤ 0.15 | 0.12522 at ss | extracted | met |

Figures from the sign-off run of 2026-12-25 07:33 UTC (`signoff run signoff/int2.toml`, verdict PASS).

### Comparator

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| Comparator resolves 0.5 mV of either sign, extracted comparator | ≤ 80 ns | 4.7573 ns at ss | extracted | met |

Figures from the sign-off run of 2026-12-25 07:31 UTC (`signoff run signoff/comparator.toml`, verdict PASS).

### Phase generator

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| PH1D high time at half supply, extracted phasegen | ≥ 85 ns | 86.1308 ns at ss | extracted | met |

Figures from the sign-off run of 2026-12-25 08:46 UTC (`signoff run signoff/phasegen.toml`, verdict PASS).

## Open rows

These rows and parts are not met or not built yet, and stand in signoff/pending with their reasons.

| Item | Reason |
|---|---|
| int1_k1_extracted | k1 from the loop's own fit (make fit-k1, 128 clocks at x = 0.4, extracted cells) must be at least 0.993 at tt, ss and ff; on the present design, with all four cells extracted and the estimated top routes (make fit-k1 on commit 7e3442c), it gives 0.9935, 0.9917 and 0.9949 at tt, ss and ff, so ss misses by 0.0013 (fit standard error 0.0012); the best figures, 0.9932, 0.9929 and 0.9949, came on the design with only the core drawn; attempts 1 to 3 on the 14 pF core (S1 at 1 um with R1-side dummies; RP and RN risers apart; RP and RN on the tracks nearest the switches) ended at 0.9910, 0.9998 and 0.9902; attempt 4 (C1 at 16 units a side, R1 at 64.4 um) gave 0.9928 at tt and 0.9925 at ff; attempt 5 (S1 mirrored and top-plate spurs, so each node couples equally to both tops) gave 0.9976, 1.0001 and 0.9962 with the old G2 and comparator, and with G2 at twice the pair width and the quieter comparator merged it gave the best figures above |
| power_stretch_extracted | the 50 uW stretch row (sine.power_uw at tt, gates nothing) is missed on the four extracted cells with the estimated top routes, at 58.77 uW in the CI run of commit 7e3442c, against 40.25 uW with only the core drawn and the other leaves on their schematics with wire loads; the routes between the cells take about 8.3 uW of phase charge and 1.9 uW on D and DB, and the drawn wiring in phasegen, int2 and the comparator about 7 uW; no attempt to win it back is recorded yet |
| penny_gauge:goals:spec.sndr_peak | the project's 80 dB goal on the peak SNDR (model, 10 kHz band, 3.05 kHz tone at 0.3 of the band so that its second and third harmonics count, mean of 64 noise seeds) is missed at every corner: 76.03, 72.24 and 76.05 dB at tt, ss and ff, at -6.0, -5.5 and -5.5 dBFS (model bench through signoff sim at each corner, 2026-12-24, on the circuits of commit 0fc9cbc); the peak is set by distortion, mostly from int1's charge per clock, which differs between the two bits and moves with x: on the same fits a tone at half the band, whose harmonics fall outside it, gives 81.64, 81.01 and 82.67 dB, and the 0.3 tone with alpha1(x, d) flat gives 79.13, 76.69 and 79.61 dB, while a linear G2 moves the peak by at most 0.13 dB (the model's sweep run by hand on those fits); so the fix lies in the front end, as for the word rows; no design attempt is recorded yet |
| sndr_peak_stretch_model | the 78 dB stretch row on the peak SNDR (spec.sndr_peak_stretch, gates nothing) is missed at every corner on the same figures, 72.24 dB at ss and 76.03 and 76.05 dB at tt and ff, for the same cause; no design attempt is recorded yet |
| penny_gauge:spec:word_sndr_r128 | the peak SNDR of DATA in 10 kHz at R = 128 (at least 79 dB, tone at 0.3 of the band so that its second and third harmonics count) is missed at every corner on the model with alpha1(x, d) from the extracted core: 76.73, 73.31 and 76.64 dB at tt, ss and ff, peaking at -5 to -6 dBFS (model bench through signoff sim at each corner, 2026-12-24, on the design of commit 842dd0f with the stepped loop fit and alpha1(x, d)); on the fits of the CI run of commit 4c6deb4, which have no alpha1(x, d), the same figures were 80.04, 78.76 and 79.64 dB; the bend comes from int1's charge per clock differing between the two bits and moving with x (DC bend about 100 ppm of V_R at tt and ff, 200 to 290 ppm at ss), so the fix lies in the front end; no design attempt is recorded yet |
| penny_gauge:spec:word_sndr_r1024 | the peak SNDR of DATA in 1.25 kHz at R = 1024 (at least 86 dB, 512-word records) is missed at every corner for the same cause: 83.70, 78.12 and 82.14 dB at tt, ss and ff, peaking at -9 to -12 dBFS, against 89.50, 88.62 and 88.72 dB on the fits of the CI run of commit 4c6deb4; no design attempt is recorded yet |

## Curves

Model curves use the parameters that the model bench fitted at each corner in the sign-off run of 2026-12-25 08:45 UTC (`signoff run signoff/penny_gauge.toml`, verdict OPEN, commit cbba4e2), with records of 65536 clocks.

![SNDR against input amplitude](datasheet_sndr.png)

![Output spectrum at peak SNDR, ss, -5.5 dBFS](datasheet_spectrum.png)

![Ones density against input, model and transistors](datasheet_density.png)

![Error of DATA against its best straight line, R = 1024](datasheet_word_dc.png)

![Spectrum of DATA at R = 1024, worst corner at its peak level](datasheet_word_spectrum.png)

![Drawn core (int1, G2 and its bias)](core_layout.png)

![Second integrator](int2_layout.png)

![Comparator](comparator_layout.png)

![Phase generator](phasegen_layout.png)

This file and its plots are written by `make datasheet` (penny_gauge/datasheet.py).
