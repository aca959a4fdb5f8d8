# dilstacksram

A 256-bit (16 words x 16 bits) voltage-stacked SRAM macro on SKY130 1.8 V devices, for the line
buffer of an image-sensor readout chip that sleeps between frames. Bits 0-7 sit between ground and
a floating mid-rail (VMID), bits 8-15 between the mid-rail and the 3.3 V stack rail (VSTACK), with
no regulator: the stack current is one half's current, about half that of the same memory on one
1.65 V rail. It carries the split-word stacking of "SRAM Voltage Stacking" (Ebrahimi, Trapani
Possignolo, Renau) to SKY130, with one read-write port, current-latch sense amplifiers,
capacitor-coupled level shifters on MIM and MIM-over-MOS decoupling on the mid-rail.

This landing is the first cut: the whole circuit on transistors (leaf cells as xschem schematics,
the macro above them as hand-written SPICE, the wake controller as synthesisable SystemVerilog run
inside ngspice), judged at the typical corner, with every other corner run by CI. The drawn slice,
the model and the planted faults come later; what is not met or not built yet is listed in
`signoff/pending`.

## Block diagram

```
  pins (VCORE 1.8 V): CLK CEN WEN A[3:0] D[15:0] SLEEP RST_N -> Q[15:0] READY
        |                                   |
  dss_wake (rtl/dss_wake.sv)        dss_dff pin registers, dss_fgate gates,
  RESET>SETTLE>FORCE>READY>STANDBY  dss_wsplit dual-rail write pulses, dss_outlat output latches
        |  run frc rst_dn cen_g wr_d        |  up: clk, A, CEN, WEN levels; dt/df pulses
        +-----------------------------------+  down: ot_n/of_n pulses (dss_lsh, MIM-coupled)
                                            |
 VSTACK 3.3 V --+-- dss_half (top): bits 9-15, 16x7 cells, rowdec, timer, pre/wdrv/sa --+-- Ctop
                |   dss_slice: bit 8 column and shifters | deep n-well edge             |   10 pF
 VMID (free)  --+   dss_slice: bit 7 column and shifters |                              +
                |-- dss_half (bottom): bits 0-6, the same subcircuit (the mirror)       +-- Cbot
 VSS ----------+------------------------------------------------------------------------+   10 pF
```

| level | file | what |
|---|---|---|
| leaf cells | `cells/dss_*.sch` | bit6t, pre, wdrv, sa, lsh, rowdec, timer, dff, fgate, wsplit, outlat (xschem) |
| half | `macro/dss_half.sp` | 16 x 7 cells and 15 edge-column cells, decoder, timer, 7 column peripheries |
| slice | `macro/dss_slice.sp` | bits 7 and 8 at the stack boundary: peripheries, row-15 cells, their shifters |
| core | `macro/dss_core.sp` | two halves, the slice, pin registers, all shifters, latches, decap, well diodes |
| IP | `macro/dilstacksram.sp` | `dss_core` with the wake controller (`rtl/dss_wake.sv` through d_cosim) |

Design notes (interfaces, timing, polarity): `doc/design.md`. Datasheet: `doc/datasheet.md`.
Design review table: `doc/review.md`. Design failures met and their fixes: `doc/failures.md`.

## Results

All figures below come from the **schematic** (xschem leaf netlists, the SPICE levels of `macro/`,
estimated wire loads, junction capacitances); none comes from a layout or from the model. They
are from the clean-clone CI run of this landing's commit 0cd8b2d (`.ci/run`, which runs `signoff
run` on `signoff/dilstacksram.toml`: every bench at tt, ss, ff, sf and fs, and pattern's three
mismatch samples at tt), one ngspice thread a run, five at a time on an 8-core machine. Corners:
tt 3.3 V, 1.8 V core, 27 C; ss 3.135 V, 1.6 V, -40 C; ff 3.465 V, 1.95 V, 85 C; sf 3.135 V,
1.95 V, -40 C; fs 3.465 V, 1.6 V, 85 C.

| figure | tt | ss | ff | sf | fs | row, limit |
|---|---|---|---|---|---|---|
| pattern: bit errors, both wakes | **0** | 0 | 0 | no result: time limit | 0 | pattern_tt (**met**), pattern: 0 |
| pattern, mismatch samples 1-3 at tt: bit errors | **6, 4, 0** | | | | | pattern_mc: 0, **not met** |
| read access, CLK to the last bit at Q (worst bit) | 3.193 ns (7) | 4.172 ns (7) | 2.677 ns (1) | no result: time limit | 3.494 ns (0) | access, 6 ns |
| wake, SLEEP falling to the first read at Q, longer wake | 63.68 ns | 65.09 ns | 62.66 ns | no result: time limit | 63.70 ns | wake, 100 ns |
| mid-rail deviation from wake + 1 us (low byte / high byte flipping) | 0.819 % (0.819 / 0.768) | 0.672 % | 0.686 % | no result: time limit | 0.638 % | midrail, 10 % |
| mean stack current, reads and writes alternating | **72.3 uA** | 66.0 uA | 122.8 uA | no result: time limit | 175.9 uA | stack_current, 120 uA at tt |
| standby: VMID balance, its slope | 1.64999 V, 0.41 uS | 1.56917 V, 0.0043 uS | 1.73248 V, 39.1 uS | 1.56908 V (then the time limit) | 1.73246 V, 71.9 uS | (design review R8) |
| standby: stack current | 0.377 uA | -0.007 uA (below resolution: pin activity) | **40.7 uA** | no result: time limit | 80.7 uA | standby_current, 2 uA at ff: **not met** |
| standby: lower half supply | 1.623 V | 1.544 V | 1.732 V | no result: time limit | 1.703 V | standby_half, 1.3 V |
| power-up: ready_ok, time to READY (1 us ramp) | 1, 1.2424 us | 1, 1.2426 us | 1, 1.2424 us | 1, 1.2425 us | 1, 1.2425 us | startup, 1 (**met**); powerup_time, 5 us (stretch) |
| power-up: highest half voltage | 1.737 V | 1.669 V | 1.780 V | 1.655 V | 1.806 V | (design review R7) |

What is not met: **standby_current** (40.7 uA at ff against 2 uA: the row decoder's and the
timer's lvt pfets; design failures, "Standby current at ff"), and **pattern_mc** (two of three
mismatch samples read one word wrong after wake: design failures, "Mismatch: rows 8 and 9 read
wrong after wake"). At sf the pattern, midrail and standby runs did not finish within their time
limits (sf runs about twice as slow as tt; the limits are set by the CI budget), so the rows
pattern, access, wake, midrail and standby_half are not shown at sf. All of these stand on
`signoff/pending` with their figures, with the parts not built yet (the drawn slice, the model,
the planted faults, one transistor run of R9).

Block runs (`signoff sim ... --corner tt`, schematic): one half's column periphery at the standby
floor (col_rw13, 1.35 V at tt): errors 0, SA 2.94 ns from clk, restore 0.57 ns, 0.95 pC a cycle.
The controller: ctrl_sim failures 0 and unknown outputs 0 (Icarus); ctrl_flow on sky130hd (ORFS),
slow and fast corners, 5 % derate: setup slack 2.141 ns, hold slack 0.096 ns, 0 route violations.

**Cost** (design review R12). A whole-macro ngspice run holds about 3.95 GB (the kit's continuous
models keep a copy of every size bin for each device). In the clean-clone CI run, five at a time
on the 8-core machine, one thread each: pattern (1.49 us simulated) 18-20 minutes at tt, ss, ff
and fs and 20-27 for the mismatch samples, over 45 at sf; midrail (1.89 us) 20-24 minutes, over 45
at sf; standby (two held operating points, one to four gmin steps, 200 ns) 4-9 minutes, over 25 at
sf; powerup (1.39 us) about 10 minutes. That is about 11-14 minutes per simulated microsecond at
tt and about twice that at sf. The cell benches are not run by `signoff run` (no row uses them);
`signoff sim ... --corner C` runs them (about 3.5 minutes of CPU for all five at one corner).

## CI

`.ci/run` on a clean clone of commit 0cd8b2d, with an empty HOME, on this 8-core, 24 GB machine:
**5,364 s** (89 minutes), within CI's 7,200 s. Its `signoff run` ended **SIGNOFF FAIL**: the rows
listed above as not shown at sf and pattern_mc failed while `signoff/pending` (as committed then)
did not list them, because the list had been written before the run from the typical and a few
other corners. The list now holds them, with the figures of that run; nothing else changed after
it, so the same run judged against this list is SIGNOFF OPEN (every failure pending), which no
second clean-clone run has confirmed yet.

## Set-up

```
make            # xschem netlists of the leaf cells, the controller's d_cosim model (Verilator)
make test       # signoff run on every configuration in signoff/ (the project's test; CI runs it)
```

`make sim` runs the pattern bench at typical and prints its figures; `make plots` draws the
datasheet's curves from those runs; `make ctrl-sim` runs the
controller's bench in Icarus; `make ctrl-flow` runs the kit's OpenROAD flow on the controller.

Tools the project needs, on PATH: ngspice (with d_cosim and its vlnggen script), xschem,
Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3
with NumPy, the sky130A kit in `$PDK_ROOT`, and **`signoff`**, the machine's tested sign-off
command. `signoff` is the project's sign-off: its last line is its verdict, and only
**SIGNOFF PASS** is signed off (SIGNOFF OPEN means that everything that failed is on the pending
list). `.ci/run` installs what is missing, builds everything from source, prints
`signoff/pending` and runs `make test`.

A whole-macro ngspice run holds about 3.95 GB of memory, so `make test` runs one simulation per
4.5 GiB of memory, at most one per core (`SIGNOFF_JOBS=N` overrides). `make diode-drift` runs
the deck that shows why the well junctions are capacitors, and `make half-leak` sums one half's
standby current at ff by block (design failures).
