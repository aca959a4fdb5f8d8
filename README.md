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

RESULTS_TABLE

## Set-up

```
make            # xschem netlists of the leaf cells, the controller's d_cosim model (Verilator)
make test       # signoff run on every configuration in signoff/ (the project's test; CI runs it)
```

`make sim` runs the pattern bench at typical and prints its figures; `make ctrl-sim` runs the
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
