# Crossings

The locked corners pair slow transistors with cold and high passives, and fast transistors with hot, a high supply and low passives. The specification's ranges also allow the mixed cases, so each block's shortest bench is run once at the three crossings below, outside CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | −40 C | low |
| ff_hot_1v62 | ff | 1.62 V | 85 C | typical |
| ff_hot_1v62_rc_high | ff | 1.62 V | 85 C | high |

`make crossings` composes every bench at each crossing with the deck composer (`--res` and `--cap` set the passive level apart from the process), runs at most `CROSSING_JOBS` ngspice processes at once (2 by default) and prints one table. A figure that is missing or a log that holds an error fails the target. The offset benches run with mismatch off and seed 1, so they show the systematic offset alone.

## Design state

The table below is from `make crossings` on 2026-12-22 at 23:14 UTC, on commit 69aedf1 with the int1, G2 and bias schematics still being changed in the work tree. Every leaf ran as its schematic. int2, the comparator and phasegen carry their estimated wire loads. int1, G2 and the bias no longer do, because they are being drawn, and their extraction was not used here.

## Results

Plan targets are those of the architecture's Blocks, Timing and Budgets sections. Residues are referred to the comparator input.

| Block | Bench | Figure | Row or target | ss_cold_rc_low | ff_hot_1v62 | ff_hot_1v62_rc_high |
|---|---|---|---|---|---|---|
| int1 | int1_step | alpha1 | about 0.0065 at tt, at most 0.009 | 0.00819 | 0.00644 | 0.00507 |
| int1 | int1_step | k1 | 1 ideally, fitted by the model | 1.0031 | 1.0025 | 1.0029 |
| int1 | int1_step | residue_worst_uv | at most 100 µV | 0.227 | 0.118 | 0.084 |
| int2 | int2_step | alpha2 | about 0.01 at tt | 0.01152 | 0.01024 | 0.00913 |
| int2 | int2_step | k2 | 0.12 to 0.15 | 0.1320 | 0.1336 | 0.1336 |
| int2 | int2_step | c2b_residue_at_s3_open_mv | at most 0.1 mV | 0.0030 | 0.0026 | 0.0026 |
| int2 | int2_step | c2b_residue_at_fire_mv | at most 0.1 mV | −0.0100 | 0.00005 | 0.00004 |
| G2 | g2 | gain | 5.0 to 7.0 (g2_gain) | 5.67 | 5.80 | 5.91 |
| G2 | g2 | out_cm_v | at least 1.15 V | 1.292 | 1.158 | 1.177 |
| bias | bias | startup_1us_us | at most 10 µs (bias_startup) | 1.67 | 0.53 | 0.53 |
| bias | bias | startup_100us_us | at most 10 µs (bias_startup) | 0 | 0 | 0 |
| comparator | comparator | t_resolve_pos_ns | at most 80 ns (comparator_resolve), 40 ns planned | 1.009 | 0.676 | 0.676 |
| comparator | comparator | t_resolve_neg_ns | at most 80 ns (comparator_resolve), 40 ns planned | 0.873 | 0.601 | 0.601 |
| phasegen | phasegen | t_no_ns | about 2 ns | 2.99 | 2.15 | 2.15 |
| phasegen | phasegen | t_d_ns | about 5 ns | 7.34 | 6.11 | 6.11 |
| phasegen | phasegen | t_no_plus_t_d_ns | at most 12 ns | 10.33 | 8.27 | 8.27 |
| phasegen | phasegen | ph1d_width_ns | at least 85 ns | 86.70 | 88.89 | 88.89 |
| G2 | g2_offset | offset_mv | systematic part of σ ≤ 2 mV | 0.0000 | 0.0000 | 0.0000 |
| comparator | comparator_offset | offset_mv | systematic part of σ ≤ 10 mV | 0.031 | 0.031 | 0.031 |

No block stopped working at a crossing. In the first run G2's output common mode at ff_hot_1v62 was 1.140 V, against the 1.15 V that the headroom budget allows the comparator input. R_B went from 10.3 µm to 10.6 µm, which lowers the bias current by about 4 %, and the G2 rows above are from the g2 bench alone at the three crossings after that change (`make build/crossings/CROSSING/g2/run.log`, 2026-12-23). The other rows are from the first run. The comparator and comparator_offset benches placed their inputs on a line through the corner values of that common mode (1.306 V at 1.62 V in the first run, 1.316 V now), not on G2's own output. With `--param vicm=1.14` at ff_hot_1v62 the comparator still resolved 0.5 mV in 0.68 ns and the systematic offset stayed at 0.031 mV.

Notes on reading the table:

- phasegen and the comparator hold no kit resistors or capacitors, so the two ff crossings give them equal figures.
- Away from its corners the int2 step bench fires the comparator at the earliest phasegen t_d at the run's supply (5.3 ns at 1.62 V, from ff at −40 C). phasegen's own t_d is longer at these crossings, so the residue at firing is an upper bound.
- The alpha figures use ngspice's poly resistors, which lack the temperature coefficient of res_xhigh_po.
- The comparator_offset figure of 0.031 mV is half of the bisection's last bracket, so it shows no systematic offset above the bench's resolution. G2's systematic offset with mismatch off is below 1 nV.
