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
inside ngspice), judged at the typical corner. Corners, mismatch, the drawn slice, the model and
the planted faults come later; what is not met or not built yet is listed in `signoff/pending`.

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

Design notes (interfaces, timing, polarity): `docs/design.md`. Datasheet: `docs/datasheet.md`.
Design review table: `docs/review.md`. Design failures met and their fixes: `docs/failures.md`.

## Results

All figures below come from the **schematic** (xschem leaf netlists, the SPICE levels of `macro/`,
estimated wire loads, junction areas) at the **typical corner** (tt, VSTACK 3.3 V, VCORE 1.8 V,
27 C), from `signoff sim signoff/dilstacksram.toml BENCH --corner tt` runs of this landing; none
comes from a layout or from the model. No other corner of a macro bench has been run yet.
**pattern_tt is not met**: the main open failure is that VMID collapses in standby (below).

| figure | value at tt | run | row, limit |
|---|---|---|---|
| bit errors, pattern run A (wake with the top half low, first read of all words) | 16 (words 0-3, bits 0-7 read 0) | pattern, run A (run B did not complete) | pattern_tt, 0: **not met** |
| wake, SLEEP falling to the first read valid at Q (run A) | 62.1 ns (first reads wrong) | pattern, run A | wake, 100 ns: not a met row (reads wrong) |
| VMID after entering STANDBY | falls from 1.87 V to 1.05 V within 30 ns | pattern, run A | (cause of the above; open) |
| read access, all 16 bits, worst bit | not measured (run B did not complete) | - | access, 6 ns |
| mid-rail deviation from wake + 1 us | not measured (run did not complete) | - | midrail, 10 % |
| mean stack current, reads and writes alternating | not measured (run did not complete) | - | stack_current, 120 uA |
| standby point: VMID / stack current | 3.9 mV / not valid (collapsed point) | standby | standby_half 1.3 V: **not met**; standby_current 2 uA (ff) |
| power-up: ready_ok, time to READY | 1, 1.243 us (1 us ramp, RST_N released at its start) | powerup | startup: met at tt; powerup_time 5 us (stretch) |
| power-up: highest half voltage during the ramp | 2.32 V | powerup | (design review R7) |
| one half's column periphery at the standby floor (1.35 V at tt) | errors 0, SA 2.94 ns from clk, restore 0.57 ns, 0.95 pC a cycle | col_rw13 | (block run) |
| controller bench (Icarus) | failures 0, unknown outputs 0 | ctrl_sim | ctrl_bench, ctrl_reset: met |
| controller on sky130hd (ORFS), slow and fast corners, 5 % derate | setup slack 2.141 ns, hold slack 0.096 ns, 0 route violations | ctrl_flow | ctrl_setup, ctrl_hold, ctrl_route: met |

**Cost** (design review R12; one ngspice thread a run, KLU; several runs shared the machine, so
these are upper figures): the whole macro holds about 4 GB of memory in ngspice; the powerup bench
took about 34 minutes per simulated microsecond and pattern run A about 57 with XSPICE's reduced
truncation tolerance (trtol = 1); with the analog default (`set xtrtol=7`, now in every macro bench)
the same 300 ns ran about 2.9 times faster. A whole `signoff run` holds 23 whole-macro runs
(4 macro benches at 5 corners and 3 mismatch samples, about 43 simulated microseconds): at these
rates many hours on a machine that runs 4-5 of them at once, far over the 30-minute aim. The wall
time of `.ci/run` on a clean clone has **not** been measured: it was not run in this landing.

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

A whole-macro ngspice run holds about 4-5 GB of memory, so `make test` runs one simulation per
5 GB of memory, at most one per core (`SIGNOFF_JOBS=N` overrides).
