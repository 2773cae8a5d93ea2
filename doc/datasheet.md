# penny-gauge datasheet

penny-gauge is a second-order passive sigma-delta modulator on SKY130 for the current and voltage monitor of a battery. It turns a ±0.6 V differential input into a 1-bit stream at 5.12 MHz for a 10 kHz band. Both integrators are switched RC branches under ultra incomplete settling, so the loop has no operational amplifier, and G2, a resistor-loaded differential pair, is its only gain stage. A test mode shorts the input to the common mode, and a counter checks the ones count.

## Block diagram

```
 VINP, VINN ── TM mux ── R1 ── S1 ──┬── S2 ── G2 (about 6) ──┬── comparator ── DFF ── DOUT
                                    C1                       C2a, C2b    (StrongARM, SR latch)
                   bottoms: VREFP or VREFN by d[n-1], VCM    bottoms of C2b: VREFP or VREFN by d[n]
 CLK ── phase generator ── φ1, φ1d, φ2, φ2d and their complements
 DOUT ── test-mode counter (512 clocks of wait, 1024 of count) ── COUNT, DONE, PASS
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

The test-mode counter (rtl/tm_counter.sv) is a separate digital block.

| Port | Direction | Function |
|---|---|---|
| CLK | input | modulator clock, counts on the rising edge |
| RST_N | input | asynchronous reset, active low |
| START | input | starts a test: 512 clocks of wait, then 1024 clocks of count |
| BIT_IN | input | DOUT of the modulator |
| COUNT[10:0] | output | ones counted over the 1024 clocks |
| DONE | output | count complete |
| PASS | output | count inside 492 to 532 |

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

Each figure is the worst over the corners (or the statistic over the mismatch seeds) and names its source: model (the Python model with parameters fitted to the extracted core at that corner), schematic (a leaf with estimated wire loads), or extracted (the drawn core from its layout, with the other leaves from their schematics). Noise in the model is an estimate from .noise, with 4kT·R added for every poly resistor.

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| Peak SNDR in the 10 kHz band, model with extracted-core parameters | ≥ 72 dB | 74.07 dB at ff | model, extracted-core parameters | met |
| Peak SNDR in the 10 kHz band, model (stretch) | ≥ 78 dB (stretch) | 74.07 dB at ff | model, extracted-core parameters | unmet (stretch) |
| Ones density at -0.4 of full scale, transistors, 256 clocks | ≥ 0.28 and ≤ 0.32 | 0.3125 at ss xin=-0.4 | extracted | met |
| Ones density at 0 of full scale, transistors, 256 clocks | ≥ 0.48 and ≤ 0.52 | 0.503906 at tt xin=0.0 | extracted | met |
| Ones density at +0.4 of full scale, transistors, 256 clocks | ≥ 0.68 and ≤ 0.72 | 0.695312 at tt xin=0.4 | extracted | met |
| Largest model-to-transistor difference of the three ones densities | ≤ 0.015 | 0.0039 at ss | model against extracted | met |
| Recovered 5 kHz sine amplitude over input amplitude, transistors, 1024 clocks | ≥ 0.95 and ≤ 1.05 | 0.9785 at tt | extracted | met |
| Power with phase generator, bias and reference charge, transistors | ≤ 80 uW | 29.9556 uW at tt | extracted | met |
| Power, transistors (stretch) | ≤ 50 uW (stretch) | 29.9556 uW at tt | extracted | met (stretch) |
| Comparator resolves 0.5 mV of either sign, schematic with wire loads | ≤ 80 ns | 1.0119 ns at ss | schematic | met |
| G2 differential gain on the extracted core | ≥ 5 and ≤ 7 | 5.68215 at ss | extracted | met |
| Bias current within 10 % of final, from the supply reaching 90 % | ≤ 10 us | 1.39 us at ss | extracted | met |
| Test-mode count, untrimmed, model with mismatch offsets of G2 and the comparator | ≥ 492 and ≤ 532 | 516 at tt sample 8 | model, extracted-core parameters | met |
| Self-checking counter bench around the reference model | ≤ 0 | 0 at tt | RTL, Icarus | met |
| Outputs that are unknown after reset, Icarus | ≤ 0 | 0 at tt | RTL, Icarus | met |
| Counter setup slack, routed, slow and fast corners | ≥ 0 ns | 152.5828 ns at tt | routed, OpenROAD | met |
| Counter hold slack, routed, slow and fast corners | ≥ 0 ns | 0.103925 ns at tt | routed, OpenROAD | met |
| Routing DRC and antenna violations of the counter | ≤ 0 | 0 at tt | routed, OpenROAD | met |
| Second feedback gain k2 = C2b/(C2a + C2b) from the int2 step bench, schematic | ≥ 0.12 and ≤ 0.15 | 0.131054 at ss | schematic | met |
| G2 input-referred offset through the core, sigma of 20 mismatch seeds (budget of the test-mode window) | sigma ≤ 2 mV over 20 seeds | 1.682717 mV at ff, sigma of 20 samples | extracted | met |
| Comparator input offset at G2's output common mode, clocked by phasegen, sigma of 20 mismatch seeds (budget of the test-mode window) | sigma ≤ 10 mV over 20 seeds | 7.955182 mV at ff, sigma of 20 samples | schematic | met |
| Test-mode count, untrimmed, model with mismatch offsets and alpha scaled to -40 C and 85 C resistance, worst start state | ≥ 492 and ≤ 532 | 516 at tt sample 8 | model, extracted-core parameters | met |

Figures from the sign-off run of 2026-12-23 09:11 UTC (`signoff run signoff/penny_gauge.toml`, verdict PASS, commit 8a08a2b).

### Drawn core

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| G2 differential gain, extracted core | ≥ 5 and ≤ 7 | 5.68218 at ss | extracted | met |

Figures from the sign-off run of 2026-12-23 08:50 UTC (`signoff run signoff/core.toml`, verdict PASS).

The core takes 89,763 µm² and carries 2,971 fF of wiring capacitance, from the same run.


## Open rows

These rows and parts are not met or not built yet, and stand in signoff/pending with their reasons.

| Item | Reason |
|---|---|
| int1_k1_extracted | k1 from the loop's own fit (make fit-k1, 128 clocks at x = 0.4) meets half of the old excess on the schematic (1.0006, 0.9993, 1.0023 at tt, ss, ff) but not on the extracted core after three attempts, each of which misses at one corner (attempt 1 at ss with 1.0221, attempt 3 at ff with 0.9902); attempt 1 (S1 at 1 um with R1-side dummies) gave k1 of 1.0098, 1.0221 and 1.0002 with previous-bit terms of -0.018, -0.028 and -0.009; attempt 2 (RP and RN risers 4 um apart and their tracks apart) gave 0.9677, 0.9733 and 0.9670 with -0.007, -0.014 and -0.002; attempt 3 (RP and RN on the tracks nearest the switches, after netlist trials showed that their coupling to their own C1 tops, not the node's size, lowers k1 by about 0.9 % per fF) gave 0.9910, 0.9998 and 0.9902 with -0.004, -0.009 and -0.001, which meets the bar at tt and ss but not at ff (at least 0.993); the 5 kHz sine gain on the extracted core at tt was 0.975 after attempt 1; with the present decks (5 ns maximum step, marks from 0.6 ns before PH1D to 1.8 ns after, chgtol 3e-14) make fit-k1 gives 0.9908, 1.0008 and 0.9900 at tt, ss and ff, which still misses at ff |

## Curves

Model curves use the parameters that the model bench fitted at each corner in the sign-off run of 2026-12-23 09:11 UTC (`signoff run signoff/penny_gauge.toml`, verdict PASS, commit 8a08a2b), with records of 65536 clocks.

![SNDR against input amplitude](datasheet_sndr.png)

![Output spectrum at peak SNDR, ff, -3 dBFS](datasheet_spectrum.png)

![Ones density against input, model and transistors](datasheet_density.png)

![Drawn core](core_layout.png)

This file and its plots are written by `make datasheet` (penny_gauge/datasheet.py).
