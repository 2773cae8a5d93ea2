# Crossings

The locked corners pair slow transistors with cold and high passives, and fast transistors with hot, a high supply and low passives. The specification's ranges also allow the mixed cases, so each block's shortest bench is run once at the three crossings below, outside CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | −40 C | low |
| ff_hot_1v62 | ff | 1.62 V | 85 C | typical |
| ff_hot_1v62_rc_high | ff | 1.62 V | 85 C | high |

`make crossings` composes every bench at each crossing with the deck composer (`--res` and `--cap` set the passive level apart from the process), runs at most `CROSSING_JOBS` ngspice processes at once (2 by default) and prints one table. A figure that is missing or a log that holds an error fails the target. The offset benches run with mismatch off and seed 1, so they show the systematic offset alone.

## Design state

The table below is from `make crossings CROSSING_JOBS=3` on 2026-12-23, commit a58fda7, after the noise steps: C1 doubled with R1 halved, G2 at twice the tail current with R2 halved and C2 doubled, and the quieter comparator (pair 20/0.5 µm, tail 1/0.5 µm, 100 fF of MIM on each pair drain). Every leaf ran as its schematic. int2, the comparator and phasegen carry their estimated wire loads. int1, G2 and the bias are drawn, and their extraction was not used here.

## Results

Plan targets are those of the architecture's Blocks, Timing and Budgets sections. Residues are referred to the comparator input.

| Block | Bench | Figure | Row or target | ss_cold_rc_low | ff_hot_1v62 | ff_hot_1v62_rc_high |
|---|---|---|---|---|---|---|
| int1 | int1_step | alpha1 | about 0.0065 at tt, at most 0.009 | 0.00820 | 0.00644 | 0.00504 |
| int1 | int1_step | k1 | 1 ideally, fitted by the model | 1.0023 | 1.0013 | 1.0015 |
| int1 | int1_step | residue_worst_uv | at most 100 µV | 0.496 | 0.269 | 0.185 |
| int2 | int2_step | alpha2 | about 0.01 at tt | 0.01098 | 0.00976 | 0.00871 |
| int2 | int2_step | k2 | 0.12 to 0.15 | 0.1303 | 0.1329 | 0.1327 |
| int2 | int2_step | c2b_residue_at_s3_open_mv | at most 0.1 mV | 0.0041 | 0.0043 | 0.0049 |
| int2 | int2_step | c2b_residue_at_fire_mv | at most 0.1 mV | 0.0179 | −0.00002 | −0.00002 |
| G2 | g2 | gain | 5.0 to 7.0 (g2_gain) | 5.79 | 5.82 | 5.93 |
| G2 | g2 | out_cm_v | at least 1.15 V | 1.292 | 1.158 | 1.176 |
| bias | bias | startup_1us_us | at most 10 µs (bias_startup) | 2.68 | 0.71 | 0.71 |
| bias | bias | startup_100us_us | at most 10 µs (bias_startup) | 0.80 | 0 | 0 |
| comparator | comparator | t_resolve_pos_ns | at most 80 ns (comparator_resolve), 40 ns planned | 3.21 | 3.13 | 3.37 |
| comparator | comparator | t_resolve_neg_ns | at most 80 ns (comparator_resolve), 40 ns planned | 3.07 | 3.05 | 3.30 |
| phasegen | phasegen | t_no_ns | about 2 ns | 2.99 | 2.15 | 2.15 |
| phasegen | phasegen | t_d_ns | about 5 ns | 7.34 | 6.11 | 6.11 |
| phasegen | phasegen | t_no_plus_t_d_ns | at most 12 ns | 10.33 | 8.27 | 8.27 |
| phasegen | phasegen | ph1d_width_ns | at least 85 ns | 86.70 | 88.89 | 88.89 |
| G2 | g2_offset | offset_mv | systematic part of σ ≤ 2 mV | 0.0000 | 0.0000 | 0.0000 |
| comparator | comparator_offset | offset_mv | systematic part of σ ≤ 10 mV | 0.031 | −0.031 | −0.031 |

No block stopped working at a crossing, and every figure is inside its row or target. G2's output common mode at ff_hot_1v62 is 1.158 V, as before the noise steps, because the tail current and R2 moved by the same factor. The comparator now resolves 0.5 mV in 3.0 to 3.4 ns, against 0.6 to 1.0 ns before, because its pair integrates on 100 fF a drain. Its benches place the inputs on a line through the corner values of G2's output common mode (1.316 V at 1.62 V), not on G2's own output. The bias start-up at ss_cold_rc_low takes 2.68 µs on the 1 µs ramp, against 1.67 µs before the noise steps, inside the 10 µs row. We did not look for the cause of the change.

Notes on reading the table:

- phasegen and the comparator hold no kit resistors or capacitors, so the two ff crossings give them equal figures.
- Away from its corners the int2 step bench fires the comparator at the earliest phasegen t_d at the run's supply (5.3 ns at 1.62 V, from ff at −40 C). phasegen's own t_d is longer at these crossings, so the residue at firing is an upper bound.
- The alpha figures use ngspice's poly resistors, which lack the temperature coefficient of res_xhigh_po.
- The comparator_offset figure of 0.031 mV is half of the bisection's last bracket, so it shows no systematic offset above the bench's resolution. G2's systematic offset with mismatch off is below 1 nV.
