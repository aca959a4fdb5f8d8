# dilstacksram crossings

The specification's ranges (stack supply 3.135-3.465 V, core rail 1.6-1.95 V, -40 to 85 C, and the
kit's capacitance corner) hold conditions that its five corners do not. Each block's shortest bench
is run once at these crossings, outside CI, by `make crossings`: `signoff sim` with no mismatch
samples (seed 1), one ngspice thread a run, three runs at a time, each run in its own copy of the
tree. A run's folder is `xc_BENCH_CROSSING` in the runs folder beside the project (`runs/`). A
miss, a failed run or a figure that a run did not print fails the command.

The ss and ff crossings run through the project's configurations (`signoff/dilstacksram.toml`, and
`signoff/dss_slice.toml` for the slice) at their locked ss or ff corner with `--at`. The
specification's sf and fs corners leave the kit's resistor and capacitor corner nominal, so the
four MIM crossings run through the design-time configuration `benches/crossings.toml`: kind models,
kit sky130, the column and shifter parts included, the slice's bench and extracted cell as in
`signoff/dss_slice.toml`, and four corners (sf_cl, sf_ch, fs_cl, fs_ch) with the process, stack
supply, temperature and core rail of the locked sf and fs corners and `res` and `cap` both low or
both high (signoff sets the two together on sky130). It holds no row; `signoff sim` prints every figure that a
bench prints, and CI does not run it. Its bench `mim` measures the shifter's 7.7 x 7.7 um
cap_mim_m3_1 alone at each corner from the current of a 1 V/ns ramp.

The figures of col_rw13, lsh_up, lsh_down and core_cells come from the schematic (xschem leaf
netlists with their wire loads by class); those of slice come from the drawn slice's extraction
(capacitance only), the same netlist in both configurations. No row of the specification judges the
four block benches: their cells give the bench's own level checks (errors of the checks made, and
disturb for col_rw13), where any count above 0 is a failure of the block, and the bench's slowest
delay. The slice's cell is the row slice_rw (slice.bit_errors, at most 0), which `make crossings`
applies to each of its runs. All runs below are of the design at commit 48633c1.

## Conditions

| crossing | corner (configuration) | stack | core rail | temperature | res and cap | 7.7 um MIM | col_rw13 half |
|---|---|---|---|---|---|---|---|
| ss, 85 C | ss (signoff/) | 3.135 V | 1.6 V | 85 C | high | not measured | 1.3 V |
| ff, -40 C | ff (signoff/) | 3.465 V | 1.95 V | -40 C | low | not measured | 1.515 V |
| ff, 3.135 V, 85 C | ff (signoff/) | 3.135 V | 1.95 V | 85 C | low | not measured | 1.3 V |
| sf, MIM low | sf_cl (benches/crossings.toml) | 3.135 V | 1.95 V | -40 C | low | 107.0 fF (xc_mim_sfcl) | 1.3 V |
| sf, MIM high | sf_ch (benches/crossings.toml) | 3.135 V | 1.95 V | -40 C | high | 140.8 fF (xc_mim_sfch) | 1.3 V |
| fs, MIM low | fs_cl (benches/crossings.toml) | 3.465 V | 1.6 V | 85 C | low | 107.0 fF (xc_mim_fscl) | 1.515 V |
| fs, MIM high | fs_ch (benches/crossings.toml) | 3.465 V | 1.6 V | 85 C | high | 140.8 fF (xc_mim_fsch) | 1.515 V |

The MIM's two values follow the kit's low and high capacitor parameters (1.78 and 2.23 fF/um², each
side of the plate 0.055 and 0.245 um longer than drawn); each run's deck loads `res_low__cap_low` or
`res_high__cap_high`, as its first line and includes show.

## Results

| bench | ss, 85 C | ff, -40 C | ff, 3.135 V, 85 C | sf, MIM low | sf, MIM high | fs, MIM low | fs, MIM high |
|---|---|---|---|---|---|---|---|
| col_rw13 | errors 0, disturb 0, t_sa 4.357 ns (xc_col_rw13_ss85) | errors 0, disturb 0, t_sa 1.952 ns (xc_col_rw13_ffm40) | errors 0, disturb 0, t_sa 2.882 ns (xc_col_rw13_ff3135) | errors 0, disturb 0, t_sa 5.289 ns (xc_col_rw13_sfcl) | errors 0, disturb 0, t_sa 5.289 ns (xc_col_rw13_sfch) | errors 0, disturb 0, t_sa 2.787 ns (xc_col_rw13_fscl) | errors 0, disturb 0, t_sa 2.825 ns (xc_col_rw13_fsch) |
| lsh_up | errors 0 of 72, slowest edge 0.667 ns (xc_lsh_up_ss85) | errors 0 of 72, slowest edge 0.415 ns (xc_lsh_up_ffm40) | errors 0 of 72, slowest edge 0.390 ns (xc_lsh_up_ff3135) | errors 0 of 72, slowest edge 0.587 ns (xc_lsh_up_sfcl) | errors 0 of 72, slowest edge 0.587 ns (xc_lsh_up_sfch) | errors 0 of 72, slowest edge 0.574 ns (xc_lsh_up_fscl) | errors 0 of 72, slowest edge 0.572 ns (xc_lsh_up_fsch) |
| lsh_down | errors 0 of 40, slowest edge 0.686 ns (xc_lsh_down_ss85) | errors 0 of 40, slowest edge 0.520 ns (xc_lsh_down_ffm40) | errors 0 of 40, slowest edge 0.555 ns (xc_lsh_down_ff3135) | errors 0 of 40, slowest edge 0.655 ns (xc_lsh_down_sfcl) | errors 0 of 40, slowest edge 0.630 ns (xc_lsh_down_sfch) | errors 0 of 40, slowest edge 0.623 ns (xc_lsh_down_fscl) | errors 0 of 40, slowest edge 0.602 ns (xc_lsh_down_fsch) |
| core_cells | errors 0 of 49, clock to q 0.324 ns (xc_core_cells_ss85) | errors 0 of 49, clock to q 0.142 ns (xc_core_cells_ffm40) | errors 0 of 49, clock to q 0.149 ns (xc_core_cells_ff3135) | errors 0 of 49, clock to q 0.167 ns (xc_core_cells_sfcl) | errors 0 of 49, clock to q 0.167 ns (xc_core_cells_sfch) | errors 0 of 49, clock to q 0.271 ns (xc_core_cells_fscl) | errors 0 of 49, clock to q 0.271 ns (xc_core_cells_fsch) |
| slice (extracted) | bit_errors 0, slice_rw met (xc_slice_ss85) | bit_errors 0, slice_rw met (xc_slice_ffm40) | bit_errors 0, slice_rw met (xc_slice_ff3135) | bit_errors 0, slice_rw met (xc_slice_sfcl) | bit_errors 0, slice_rw met (xc_slice_sfch) | bit_errors 0, slice_rw met (xc_slice_fscl) | bit_errors 0, slice_rw met (xc_slice_fsch) |

t_sa is clock rise to the sense amplifier's output fall; an edge of a shifter runs from its input
at mid-swing to its output at mid-swing; clock to q is the pin register's slower edge.
Of these blocks, the shifter (lsh_up, lsh_down, slice) and the timer in col_rw13 (its replica
wordline's and bitline's 1.7 and 2 um MIMs) hold MIMs; core_cells holds none, and its figures do not
move with the capacitor corner. From MIM low to high, col_rw13's t_sa moves by 0.037 ns at fs and by
0.2 ps at sf.

## The shifters' MIMs at the MIM crossings

Bit 8's down-shifters in the extracted slice (the slice bench's keeper figures: the split that the
plate's edge leaves between xb and x, and the time from the input's edge to x at half the core
rail), and the lsh_down bench's slowest edge (schematic).

| crossing | df split | dt split | df x at half rail | dt x at half rail | lsh_down slowest edge |
|---|---|---|---|---|---|
| sf, MIM low (xc_slice_sfcl, xc_lsh_down_sfcl) | 0.718 V | 0.719 V | 0.167 ns | 0.163 ns | 0.655 ns |
| sf, MIM high (xc_slice_sfch, xc_lsh_down_sfch) | 0.772 V | 0.773 V | 0.167 ns | 0.163 ns | 0.630 ns |
| fs, MIM low (xc_slice_fscl, xc_lsh_down_fscl) | 1.400 V | 1.401 V | 0.115 ns | 0.113 ns | 0.623 ns |
| fs, MIM high (xc_slice_fsch, xc_lsh_down_fsch) | 1.456 V | 1.457 V | 0.114 ns | 0.113 ns | 0.602 ns |

The low corner's 24 % less MIM takes 0.05-0.06 V off the split at both corners; the smallest split,
0.718 V at sf with the MIM low, still sets x and xb apart within 0.17 ns.

## Misses

None at the crossings run. Earlier misses of the shifter at these crossings, and their mends, are
in the design failures, "Bit 8 missed reads at ff and sf" and "The down-shifter's rest took 26 ns at
ss".
