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

Design notes (interfaces, timing, polarity): `docs/design.md`. Datasheet: `docs/datasheet.md`.
Design review table: `docs/review.md`. Design failures met and their fixes: `docs/failures.md`.

## Results

All figures below come from the **schematic** (xschem leaf netlists, the SPICE levels of `macro/`,
estimated wire loads, junction capacitances) and name their run: `signoff sim
signoff/dilstacksram.toml BENCH --corner C` runs of this landing (one ngspice thread each, up to
five sharing an 8-core machine). None comes from a layout or from the model. The benches changed
during the landing (design failures: the well junctions, the standby point, the CI budget); a
figure marked *earlier form* comes from a run of the bench before its last change, which the CI
run repeats.

| figure | value | run | row, limit |
|---|---|---|---|
| bit errors, both wakes (bottom half low, then top half low) | 0 (0 + 0) at tt (*earlier form*: all words read after the inverse write); 0 at ss and sf (*earlier form*: with the closing write and read) | pattern tt, ss, sf | pattern_tt, pattern: 0 |
| read access, CLK to the last bit at Q, worst bit | 3.220 ns at tt (bit 1; *earlier form*, as above); 4.208 ns at ss, 3.380 ns at sf (*earlier form*, reads from wake + 1.28 us) | pattern tt, ss, sf | access, 6 ns |
| wake, SLEEP falling to the first read valid at Q, longer wake | 63.68 ns at tt (63.19 ns top half low); 64.70 ns at ss, 63.72 ns at sf (*earlier forms*) | pattern tt, ss, sf | wake, 100 ns |
| mid-rail deviation from wake + 1 us (low byte flipping / high byte flipping) | 0.871 % (0.871 / 0.838) at tt (*earlier form*: VMID free before the wake) | midrail tt | midrail, 10 % |
| mean stack current, reads and writes alternating, cells flipping | 72.26 uA at tt (*earlier form*, as above) | midrail tt | stack_current, 120 uA |
| standby: balance of VMID, its slope, stack current | 1.64999 V, 0.41 uS, 0.380 uA at tt; 1.7325 V, 39.1 uS, **40.7 uA at ff** | standby tt, ff | standby_current, 2 uA at ff: **not met** |
| standby: lower half supply | 1.650 V at tt, 1.732 V at ff | standby tt, ff | standby_half, 1.3 V |
| power-up: ready_ok, time to READY (1 us ramp, RST_N released at its start) | 1 and 1.2425 us at tt; 1 at ss, ff and fs (1.2426, 1.2424, 1.2425 us) | powerup tt, ss, ff, fs | startup, 1; powerup_time 5 us (stretch) |
| power-up: highest half voltage | 1.737 V at tt, 1.807 V at fs | powerup tt, fs | (design review R7) |
| one half's column periphery at the standby floor (1.35 V at tt) | errors 0, SA 2.94 ns from clk, restore 0.57 ns, 0.95 pC a cycle | col_rw13 tt | (block run) |
| controller bench (Icarus) | failures 0, unknown outputs 0 | ctrl_sim | ctrl_bench, ctrl_reset |
| controller on sky130hd (ORFS), slow and fast corners, 5 % derate | setup slack 2.141 ns, hold slack 0.096 ns, 0 route violations | ctrl_flow | ctrl_setup, ctrl_hold, ctrl_route |

The one row known to be unmet is **standby_current**: at ff (3.465 V, 85 C) the macro draws
40.7 uA in retention standby, twenty times the 2 uA limit; at tt it draws 0.38 uA. The leakage is
not broken down by block yet (pending). The clean-clone CI run of this landing, every corner and
the mismatch samples: see "CI" below.

**Cost** (design review R12). A whole-macro ngspice run holds about 3.95 GB (the kit's continuous
models keep a copy of every size bin for each device). With five runs sharing an 8-core machine,
about 15 minutes per simulated microsecond a run; the machine gives about 0.34 simulated
microseconds a minute in all whether four or five run, so the macro runs cost CI about
(simulated microseconds) / 0.34 minutes, and sf about twice that: pattern 1.49 us, midrail
1.89 us, powerup 1.39 us, standby three to seven operating points and 0.2 us, 23 runs in all.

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
the deck that shows why the well junctions are capacitors (design failures).
