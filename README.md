# dilstacksram

A 256-bit (16 words x 16 bits) voltage-stacked SRAM macro on SKY130 1.8 V devices, for the line
buffer of an image-sensor readout chip that sleeps between frames. Bits 0-7 sit between ground and
a floating mid-rail (VMID), bits 8-15 between the mid-rail and the 3.3 V stack rail (VSTACK), with
no regulator: the stack current is one half's current, about half that of the same memory on one
1.65 V rail. It carries the split-word stacking of "SRAM Voltage Stacking" (Ebrahimi, Trapani
Possignolo, Renau) to SKY130, with one read-write port, current-latch sense amplifiers,
capacitor-coupled level shifters on MIM and MIM-over-MOS decoupling on the mid-rail.

The whole circuit is on transistors: leaf cells as xschem schematics, the macro above them as
hand-written SPICE, the wake controller as synthesisable SystemVerilog run inside ngspice, and
the stack-boundary slice drawn in Magic and simulated in the macro as its extraction. The model
is not built yet; what is not met or not built is listed in `signoff/pending`.

## Block diagram

```
  pins (VCORE 1.8 V): CLK CEN WEN A[3:0] D[15:0] SLEEP RST_N -> Q[15:0] READY
        |                                   |
  dss_wake (rtl/dss_wake.sv)        dss_dff pin registers, dss_fgate gates,
  RESET>SETTLE>FORCE>READY>STANDBY  dss_wsplit dual-rail write pulses, dss_outlat output latches
        |  run frc rst_dn pon           |  up: clk, A, CEN, WEN, pon levels; dt/df pulses
        +-------------------------------+  down: ot_n/of_n pulses (dss_lsh, MIM-coupled)
                                        |
 VSTACK 3.3 V --+-- dss_half (top): bits 9-15, 16x7 cells, pre/wdrv/sa;   +-- Ctop
                |   rowdec and timer on a gated rail (dss_pgate, pon)      |   10 pF
                |   dss_slice (drawn): bit 8 column and shifters, bit 7 column, deep n-well edge
 VMID (free)  --+                                                          +
                |-- dss_half (bottom): bits 0-6, the same subcircuit       +-- Cbot
 VSS ----------+-----------------------------------------------------------+   10 pF
```

| level | file | what |
|---|---|---|
| leaf cells | `cells/dss_*.sch` | bit6t, pre, wdrv, sa, lsh, lsdc, rowdec, timer, pgate, dff, fgate, wsplit, outlat (xschem) |
| half | `macro/dss_half.sp` | 16 x 7 cells and 15 edge-column cells, gated decoder and timer, 7 column peripheries |
| slice | `macro/dss_slice.sp`, `layout/dss_slice.tcl` | bits 7 and 8 at the stack boundary: peripheries, row-15 cells, bit 8's shifters |
| core | `macro/dss_core.sp` | two halves, the slice, pin registers, all other shifters, latches, decap, well junctions |
| IP | `macro/dilstacksram.sp` | `dss_core` with the wake controller (`rtl/dss_wake.sv` through d_cosim) |

Design notes (interfaces, timing, polarity, the standby gate, the drawn slice): `doc/design.md`.
Datasheet: `doc/datasheet.md`. Design review table: `doc/design_review.rst`. Design failures and
their fixes: `doc/failures.md`.

## Results

Figures from the schematic, with the drawn slice as its extraction (capacitance only), unless a
line says otherwise. Corners: tt 3.3 V, 1.8 V core, 27 C; ss 3.135 V, 1.6 V, -40 C; ff 3.465 V,
1.95 V, 85 C; sf 3.135 V, 1.95 V, -40 C; fs 3.465 V, 1.6 V, 85 C.

Pattern bench, the clean-clone CI run of this landing's commit (`.ci/run`, started 18:58, five
runs at a time on 8 cores):

| figure | tt | ss | ff | sf | fs | row, limit |
|---|---|---|---|---|---|---|
| bit errors, both wakes (bottom-low / top-low wake) | **0** | 6 (2 / 4) | 2 (0 / 2) | no result | 10 (2 / 8) | pattern_tt **met**; pattern **not met** |
| read access, CLK to the last bit at Q (worst bit) | 5.252 ns (8) | 5.093 ns (7) | 4.593 ns (8) | no result | 3.982 ns (7) | access, 6 ns |
| wake, SLEEP falling to the first read at Q | 66.02 ns | 68.84 ns | 63.23 ns | no result | 65.07 ns | wake, 100 ns |
| highest half voltage, wake to second standby | 1.875 V | 1.768 V | 1.883 V | no result | 1.873 V | (design review R7) |

At sf the pattern run's operating point falls into ngspice's dynamic gmin stepping (design
failures), and the run ended at its time limit. The errors at ss, ff and fs and the slow bit 8
at tt (5.25 ns against 3.26 ns with the schematic slice) came with the extracted slice in the
macro; with the schematic slice, before the MIMs grew to 4.5 um, pattern read 0 bit errors at
ss (4.352 ns) and tt (3.259 ns) (runs pat_ss and pat_tt of the standby gate's work). Not traced
yet; the slice alone reads both values in both bits at every corner (below).

Standby at ff with the standby gate (schematic slice, runs sb_ff_zeros, sb_ff, sb_ff_split of the
standby gate's work): stack current 0.1241 / 0.1195 / 0.1255 uA for all zeros / checkerboard /
split halves (standby_current, 2 uA: **met**; 40.7 uA before the gate), lower half 1.7182 /
1.7309 / 1.7307 V, higher half 1.7468 / 1.7339 / 1.7341 V; the bench holds all zeros. One half at
rest at ff (`make half-leak`): 49 nA (23.13 uA before).

The drawn slice (`signoff run signoff/dss_slice.toml`: **SIGNOFF PASS**, extracted): area
12,152 um2, DRC 0 in KLayout and Magic, LVS matched, slice.bit_errors 0 at all five corners,
the planted deep n-well fault caught by LVS; wiring capacitance 2,041 fF before the shifters'
standard-Vt pull-ups (1,423 fF of it rail to rail, mostly the deep n-well junctions).

R9 on transistors (`signoff sim ... r9 --corner tt`, schematic slice, run r9_tt): READY fell
within the cycle, no cell but word 6's changed, word 6 written whole. Mismatch (pattern_mc,
the clean-clone run): samples 1, 2, 3 at tt read 0, 1, 0 bits wrong (**not met**), access 5.367,
5.270, 5.410 ns (bit 8). The controller: ctrl_sim failures 0, unknown outputs 0; ctrl_flow setup slack
2.077 ns, hold slack 0.095 ns, 0 route violations (runs of the standby gate's work).

Not met or not built: the list in `signoff/pending`, which CI prints.

## CI

The clean-clone `.ci/run` of this landing's commit (empty HOME, 8 cores) was started at 18:58
and had not ended when the session stopped at about 19:55: its wall and CPU time are not known
here, and neither are its midrail, standby, powerup, ctrl and sf figures. Its pattern runs at tt,
ss, ff and fs and the three mismatch samples ended (figures above). The last known whole run, of
commit 55c190c, took 78 minutes of wall time and 349 of CPU, over this project's budget of 45
and 200 (design review L4). The time limits are 50 minutes for pattern and midrail and 30 for
standby, so that the sf runs end within CI's 120 minutes.

## Set-up

```
make            # leaf netlists (xschem), the controller's d_cosim model (Verilator), the slice's GDS (Magic)
make test       # signoff run on every configuration in signoff/ (the project's test; CI runs it)
```

| target | what |
|---|---|
| `make sim` | the pattern bench at typical |
| `make plots`, `make slice-png` | the datasheet's curves; the slice's layout picture |
| `make ctrl-sim`, `make ctrl-flow` | the controller's bench in Icarus; the kit's OpenROAD flow on it |
| `make half-leak` | one half at rest at ff, its current by block |
| `make pgate-devices`, `make pgate-wake` | the gate's devices alone; a half's gated rail opening and closing |
| `make pattern-mc20` | pattern at tt with 20 mismatch samples, outside CI |
| `make diode-drift` | why the well junctions are capacitors |

`signoff sim signoff/dilstacksram.toml r9 --corner tt` runs RST_N asserted mid-write on
transistors (design review R9); no row uses it, so `make test` leaves it out.

Tools the project needs, on PATH: ngspice (with d_cosim and its vlnggen script), xschem,
Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic,
Netgen, KLayout, Python 3 with NumPy, the sky130A kit in `$PDK_ROOT`, and **`signoff`**, the
machine's tested sign-off command. `signoff` is the project's sign-off: its last line is its
verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that everything that failed
is on the pending list). `.ci/run` installs what is missing, builds everything from source,
prints `signoff/pending` and runs `make test`. A whole-macro ngspice run holds about 4 GB, so
`make test` runs one simulation per 4.5 GiB of memory, at most one per core (`SIGNOFF_JOBS=N`
overrides).
