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

Pattern bench, run ci48 (the clean-clone CI run of commit 48a2a20, stopped after its pattern
runs; the clean-clone CI run of commit d178e64 gave the same figures at every corner):

| figure | tt | ss | ff | sf | fs | row, limit |
|---|---|---|---|---|---|---|
| bit errors, both wakes (bottom-low / top-low wake) | **0** | 0 | 26 (8 / 18) | 10 (2 / 8) | 0 | pattern_tt **met**; pattern **not met** |
| read access, CLK to the last bit at Q (worst bit) | 5.257 ns (8) | 7.869 ns (8) | 4.696 ns (8) | 4.222 ns (7) | 5.430 ns (8) | access, 6 ns: **not met** at ss |
| wake, SLEEP falling to the first read at Q | 66.00 ns | 69.04 ns | 63.24 ns | 65.73 ns | 65.13 ns | wake, 100 ns: **met** |
| highest half voltage, wake to second standby | 1.876 V | 1.768 V | 1.883 V | 1.770 V | 1.870 V | (design review R7) |

Mismatch (pattern_mc, the clean-clone CI run of commit d178e64): samples 1, 2 and 3 at tt read
0 bits wrong (**met**), access 5.292, 5.537 and 5.348 ns.

Power-up (powerup, runs pu_tt2, pu_ss2, pu_ff2, pu_fs2, pu_sf2): READY at 1.2424-1.2426 us at
every corner (powerup_time, 5 us: **met**); both words read right at tt, ss, ff and fs; at sf
both reads returned 0 (startup **not met** at sf: the co-simulated controller lost an output
event, design failures). Highest half voltage during the ramp: 1.822 V at tt, 1.718 V at ss,
2.061 V at ff, 1.721 V at sf, 2.153 V at fs.

Mid-rail and stack current (midrail, the clean-clone CI run of commit d178e64): VMID's largest
deviation from VSTACK/2 from 1 us after wake 2.281 % at tt, 2.318 % at ss, 1.964 % at ff and
2.168 % at fs and 3.472 % at sf (midrail, 10 %: **met**);
stack current at tt 83.46 uA (stack_current, 120 uA: **met**).

Standby (standby, the clean-clone CI run of commit d178e64): stack current at ff 0.1334 uA
(standby_current, 2 uA: **met**); lowest half voltage 1.6032 V at tt, 1.6565 V at ff, 1.6904 V
at fs (standby_half, 1.3 V); at ss and sf the second held point ended off the held VMID and the
run stopped (**not measured**). At ff the lower half sits at 1.6565 V, the higher at 1.8085 V; with the three patterns (before the static pon
shifter; runs sb_ff_zeros, sb_ff, sb_ff_split of the standby gate's work) 0.1241 / 0.1195 /
0.1255 uA for all zeros / checkerboard / split halves; the bench holds all zeros. One half at rest
at ff (`make half-leak`): 49 nA.

The drawn slice (`signoff run signoff/dss_slice.toml`: **SIGNOFF PASS**, extracted): area
12,152 um2, DRC 0 in KLayout and Magic, LVS matched, slice.bit_errors 0 at all five corners,
the planted deep n-well fault caught by LVS; wiring capacitance 2,041 fF before the shifters'
standard-Vt pull-ups (1,423 fF of it rail to rail, mostly the deep n-well junctions).

R9 on transistors (`signoff sim ... r9 --corner tt`, schematic slice, run r9_tt): READY fell
within the cycle, no cell but word 6's changed, word 6 written whole. The controller: ctrl_sim
failures 0, unknown outputs 0; ctrl_flow setup slack 2.077 ns, hold slack 0.095 ns, 0 route
violations (runs of the standby gate's work).

The planted circuit fault tests/faults/sa_strobe_saen.patch (sense amplifiers strobed by saen)
is not caught: pattern at tt read 0 bits wrong with it (run flt).

Not met or not built: the list in `signoff/pending`, which CI prints.

## CI

The clean-clone `.ci/run` of commit d178e64 (empty HOME, 8 cores, five simulations at a time,
started 02:34) exited 0: **SIGNOFF OPEN** for dilstacksram (everything that failed is on
`signoff/pending`: pattern, access, standby_half, startup, model_access) and **SIGNOFF PASS** for
dss_slice. It took 101 minutes of wall time and 487 minutes of CPU, over this project's budget
of 45 and 200 (design review L4); pattern at sf took about 41 minutes and midrail at sf about 55.
Powerup in that run: met at tt, ss, ff and fs, 16 bits wrong at sf (figures above). The time
limits are 80 minutes for pattern and midrail, 30 for standby and 25 for powerup.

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
