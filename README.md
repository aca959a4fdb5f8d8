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
(`model/`, Python) sums read access over its stages and steps the mid-rail as a charge balance,
with every parameter from block runs that its bench makes at the corner. What is not met or not
built is listed in `signoff/pending`.

## Block diagram

```
  pins (VCORE 1.8 V): CLK CEN WEN A[3:0] D[15:0] SLEEP RST_N -> Q[15:0] READY
        |                                   |
  dss_wake (rtl/dss_wake.sv)        dss_dff pin registers, dss_fgate gates,
  RESET>SETTLE>FORCE>READY>STANDBY  dss_wsplit dual-rail write pulses, dss_outlat output latches
        |  run frc rst_dn pon           |  up: clk, A, CEN, WEN, pon levels; dt/df, pon set pulses
        +-------------------------------+  down: ot_n/of_n pulses (dss_lsh, MIM-coupled)
                                        |
 VSTACK 3.3 V --+-- dss_half (top): bits 9-15, 16x7 cells, pre/wdrv/sa;   +-- Ctop
                |   rowdec and timer on a gated rail (dss_pgate, pon)      |   15 pF
                |   dss_slice (drawn): bit 8 column and shifters, bit 7 column, deep n-well edge
 VMID (free)  --+                                                          +
                |-- dss_half (bottom): bits 0-6, the same subcircuit       +-- Cbot 5 pF, and
 VSS ----------+-----------------------------------------------------------+   shifter MIMs 9.8 pF
```

| level | file | what |
|---|---|---|
| leaf cells | `cells/dss_*.sch` | bit6t, pre, wdrv, sa, lsh, lsdc, ponlat, rowdec, timer, pgate, dff, fgate, pufrc, wsplit, outlat (xschem) |
| half | `macro/dss_half.sp` | 16 x 7 cells and 15 edge-column cells, gated decoder and timer, 7 column peripheries |
| slice | `macro/dss_slice.sp`, `layout/dss_slice.tcl` | bits 7 and 8 at the stack boundary: peripheries, row-15 cells, bit 8's shifters |
| core | `macro/dss_core.sp` | two halves, the slice, pin registers, all other shifters, latches, decap, well junctions |
| wires | `macro/dss_wires.sp`, `tools/wires.py` | wire load per net class from the slice's extraction; annotated leaf copies in `build/ann` |
| IP | `macro/dilstacksram.sp` | `dss_core` with the wake controller (`rtl/dss_wake.sv` through d_cosim) and the power-up force (`dss_pufrc`) |
| model | `model/dss_model.py`, `model/decks.py`, `model/bench.py` | the model's equations, the block decks that feed it, its bench |

Design notes (interfaces, timing, polarity, the standby gate, the drawn slice): `doc/design.md`.
Datasheet: `doc/datasheet.md`. Design review table: `doc/design_review.rst`. Design failures and
their fixes: `doc/failures.md`.

## Results

Figures from the schematic with wire loads by net class (design notes, "Wire loads"), the logic
blocks' inner nets included, and the drawn slice as its extraction (capacitance only), unless a
line says otherwise. Corners: tt 3.3 V, 1.8 V core, 27 C; ss 3.135 V, 1.6 V, -40 C; ff 3.465 V,
1.95 V, 85 C; sf 3.135 V, 1.95 V, -40 C; fs 3.465 V, 1.6 V, 85 C. Run ci16 (commit e5e8615) is the
clean-clone CI run (see CI below); every macro bench runs with the 0.25 ns largest time step and no
`.ic` on VMID (design notes, "Time-step control"). The benches that start from standby (pattern,
midrail) run the controller built with 4 power-up settling cycles in place of 60, so that its
preamble is short; powerup and standby run the product's controller.

Pattern bench, run ci16:

| figure | tt | ss | ff | sf | fs | row, limit |
|---|---|---|---|---|---|---|
| bit errors, both wakes | **0** | 0 | 0 | 0 | 0 | pattern_tt, pattern: **met** |
| read access, CLK to the last bit at Q (worst bit) | 3.852 ns (9) | 5.126 ns (9) | 3.147 ns (9) | 4.076 ns (1) | 4.104 ns (13) | access, 6 ns: **met** |
| wake, SLEEP falling to the first read at Q | 64.06 ns | 65.84 ns | 63.01 ns | 64.69 ns | 64.07 ns | wake, 100 ns: **met** |

Read access by bit (ns, run ci16; bits 0-7 the bottom half, 8-15 the top; bits 7 and 8 are the
drawn slice's columns):

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.820 | 3.791 | 3.820 | 3.791 | 3.820 | 3.791 | 3.820 | 3.790 | 3.819 | 3.852 | 3.831 | 3.852 | 3.831 | 3.852 | 3.831 | 3.852 |
| ss | 5.005 | 5.061 | 5.005 | 5.061 | 5.005 | 5.061 | 5.005 | 5.061 | 5.060 | 5.126 | 5.064 | 5.126 | 5.064 | 5.126 | 5.064 | 5.126 |
| ff | 3.098 | 3.102 | 3.098 | 3.102 | 3.098 | 3.102 | 3.098 | 3.101 | 3.122 | 3.147 | 3.134 | 3.147 | 3.134 | 3.147 | 3.134 | 3.147 |
| sf | 4.045 | 4.076 | 4.045 | 4.076 | 4.045 | 4.076 | 4.045 | 4.073 | 4.034 | 4.036 | 4.038 | 4.036 | 4.038 | 4.036 | 4.038 | 4.036 |
| fs | 4.000 | 4.022 | 4.000 | 4.022 | 4.000 | 4.022 | 4.000 | 4.024 | 4.086 | 4.104 | 4.090 | 4.104 | 4.090 | 4.104 | 4.090 | 4.104 |

Against run ci13 (1 ns largest step, the logic blocks' inner nets unloaded) the worst bit is
0.22-0.46 ns later (4.667 ns at ss then), and ff and fs read 0 bits wrong where they read 29 and 16:
those were cells set on their other state within one time step at the wake (design failures,
"Pattern at ff and fs after the redraw"). Each half's header gate and clamps' gate stand at 0 % of
the half in READY and at 100 % at the end of the second standby, entered from READY through the
controller, at every corner (gate_*_pct; design review V6).

Mismatch (pattern_mc, run ci16): samples 1, 2 and 3 at tt read 0 bits wrong (**met**), access
3.821, 3.843 and 3.830 ns.

Power-up (powerup, run ci16): READY at 1.2436 us at tt, 1.2437 us at ss, 1.2435 us at ff and sf
and 1.2436 us at fs (powerup_time, 5 us: **met**), both words read right at every corner (startup:
**met**), and the highest half voltage of the run 1.773 V at tt, 1.678 V at ss, 1.876 V at ff,
1.591 V at sf and 1.862 V at fs, each under the 1.8 V devices' 1.95 V (design review M4; 2.107,
1.998, 2.361, 1.985 and 2.471 V in run ci13, with equal decap halves and no power-up force; design
notes, "Split decoupling and power-up"). With the split decap and the power-up force alone, before
the pon latch, it was 1.660 to 1.743 V (runs pu_tt to pu_fs).

Mid-rail and stack current (midrail, run ci16): VMID's largest deviation from VSTACK/2 from 1 us
after wake 0.928 % at tt, 0.968 % at ss, 0.899 % at ff, 0.748 % at sf and 1.340 % at fs (midrail,
10 %: **met**; the bench's own reads 0 bits wrong at every corner; 0.523-1.037 % in run ci13, before
the top half's pon latch, whose set pulse reaches the top half in every cycle); stack current at tt
98.00 uA (stack_current, 120 uA: **met**; 94.51 uA in run ci13); 98.74, 133.45, 55.69 and
208.86 uA at ss, ff, sf and fs. Highest half voltage from wake: 1.850 V at tt, 1.749 V at ss,
1.862 V at ff, 1.748 V at sf and 1.839 V at fs.

Standby (standby, run ci16):

| figure | tt | ss | ff | sf | fs | row, limit |
|---|---|---|---|---|---|---|
| VMID's balance | 1.6141 V | no figure | 1.6877 V | no figure | 1.7339 V | |
| lowest half voltage | 1.6078 V | **no figure** | 1.6814 V | **no figure** | 1.7284 V | standby_half, 1.3 V: **met** at tt, ff and fs; **failed** at ss and sf |
| highest half voltage | 1.6922 V | | 1.7836 V | | 1.7366 V | |
| stack current | | | 0.151 uA | | 0.235 uA | standby_current (ff), 2 uA: **met** |
| gmin at which it settled | 1e-15 | | 1e-14 | | 1e-14 | |

At ss and sf the run timed out at 15 minutes (design failures, "The standby bench at -40 C after
the pon latch"): at ss the stack current moved by 24 % between gmin 1e-14 and 1e-15 (0.113 and
0.091 nA), over the loop's 10 %, so the loop went on to gmin 1e-16, whose operating point no
method reached; at sf the first operating point after the balance (gmin 1e-13, at 1.582 V) fell
to ngspice's transient fallback again and again. In run ci14 both settled (1.5623 and 1.5666 V). With
the loop's drift test as its rule says (gmin's own current, the step's change over nine, under a
tenth of the leakage; after run ci16, `signoff sim` of each corner): ss settles at gmin 1e-15,
lowest half 1.563 V and highest 1.572 V (run sb9_ss), tt, ff and fs give the figures above (runs
sb9_tt, sb9_ff, sb9_fs), and sf still times out at gmin 1e-13 (run sb9_sf).
At tt, ff and fs the balance lies 7, 23 and 35 mV higher than in run ci14; with the split decap
and the power-up force alone it had not moved (runs sb_ff, sb_fs), and the pon latch with its two
shifters was not run apart from the rest.

The drawn slice (`signoff run signoff/dss_slice.toml`: **SIGNOFF PASS**, extracted): area 3,310
um2 (16,147 um2 with the first drawing), DRC 0 in KLayout and Magic, LVS matched,
slice.bit_errors 0 at all five corners, the planted deep n-well fault caught by LVS. Its wiring by
net class is the table in the design notes (run x1). The slice bench's down-shifter keepers, with
the top half at 1.3 V (`--at vtop=1.3`, runs n_ss13 and n_sf13) and at VSTACK/2 (runs n_tt to
n_fs):

| figure | tt | ss | ff | sf | fs | ss, 1.3 V | sf, 1.3 V | sf, 1.3 V, first drawing |
|---|---|---|---|---|---|---|---|---|
| split xb - x at the plate's edge | 1.081 V | 1.162 V | 1.040 V | 0.747 V | 1.431 V | 0.673 V | 0.205 V | -0.246 V |
| input to x at half the core rail | 0.13 ns | 0.17 ns | 0.11 ns | 0.17 ns | 0.11 ns | 0.39 ns | 0.46 ns | 1.66 ns |
| input to x at a tenth of the core rail | 1.97 ns | 0.23 ns | 2.51 ns | 2.54 ns | 0.15 ns | 4.98 ns | 4.89 ns | not reached |

R9 on transistors (`signoff sim ... r9 --corner tt`, run r9_q25_tt, with the logic blocks' inner
nets loaded by class and the 0.25 ns largest step): READY fell within the cycle, no cell but word
6's changed, word 6 written whole (16 bits). The controller: ctrl_sim failures 0, unknown outputs 0; ctrl_flow setup
slack 2.077 ns, hold slack 0.095 ns, 0 route violations (run ci13).

The planted circuit fault `fault_circuit` (tests/faults/dss_pgate_short_l.patch: each half's
standby header drawn at L 0.15 in place of 0.2) is aimed at standby at ff (design review R12). It
is caught in run ci16: standby_current at ff 2.095 uA with it against 0.151 uA without (2 uA),
its balance 1.731 V settled at gmin 1e-14 (in runs ci13 and ci14 its operating point at the
balance failed and gave no figure). In run ci16 the planted fault `fault_circuit_model` could not
be judged: model_access had no value without it (the model's run at tt killed for memory, above).
The earlier candidate tests/faults/sa_strobe_saen.patch (sense amplifiers strobed by saen) is not
caught: pattern at tt read 0 bits wrong with it (run flt, before the redraw); it stays on the
pending list as a miss.

Each block's shortest bench at the specification's crossings (ss at 85 C, ff at -40 C, ff at
3.135 V and 85 C, and sf and fs with the MIM capacitance low and high, through the design-time
configuration `benches/crossings.toml`): 0 errors and slice_rw met in every run, the four block
benches on the schematic and the slice on its extraction (runs xc_*, the dilstacksram crossings
document).

The top half's pon latch (design-time configuration `benches/upset.toml`, tt, schematic with the
extracted slice, before the split decap, the power-up force and the 0.25 ns step): 300 fC into the latch in READY
flips it and it is back 9.171 ns later, every word read right (run up2; the former keeper stayed
low and the top half's byte read 00, run up0); powerup with the latch held high and held low
through half the ramp reaches READY at 1.2435 us and reads right (runs puhi, pulo); the transport
alone (`pon_cross`) brings the latch back within 9.6 ns of an upset at every corner (runs pcx_tt to
pcx_fs) (design notes, "pon").

The write at sf at the column level (design-time configuration `benches/m5.toml`, schematic, runs
m5_tight, m5_loose, m5_wtrip): every write of one half's columns completes at tight and at loose
step control with the half at 1.3-1.6 V, and the lowest write trip of 80 mismatch samples is
0.451 V above the driven bitline (design notes, "Write margin at sf").

The planted circuit fault `fault_circuit_model` (tests/faults/core_clock_wire.patch: the top
half's shifted clock with a wire load of 0.2 pF in place of its class in `dss_core`) moves the
model's figure, so model_access fails with it (caught in run ci13). The planted logic fault `fault_logic`
(tests/faults/wake_skip_force.patch: the controller leaves STANDBY straight for SETTLE) fails
ctrl_bench (caught in run ci13).

Not met or not built: the list in `signoff/pending`, which CI prints.

## Model

The model bench (`signoff sim signoff/dilstacksram.toml model --corner tt`, or `make model`) runs
its block decks at the corner, fits the model to them and prints the model's figures. Read access
is the sum of its stages, each from a block run: the clock's gate and up-shifter into a timer
(stage deck, S1); the top half alone, its inputs from kit drivers on its own rails, with the
drawn slice on its edge column (S2: timer, decoder and wordline, bitline split, sense amplifier;
bit 8 through its drawn column and shifters); the down-shifters and latch of each half driven by
a kit stage like a sense amplifier's output (S3); bit 7's side of the drawn slice driven at the
times of the half's timer (slice7). The sense amplifier's untrimmed offset is the trip point of
32 copies with the kit's mismatch, swept from -100 to 100 mV in 5 mV steps (sa deck), the cell's
read current spread that of 32 cells (cell deck). The transistors' reference is the core itself (`dss_core`, both halves and the
extracted slice, core deck) driven at its pins as the controller drives it, VMID held at half the
stack: each bit's access, and each cycle's charge drawn from VSTACK and sent into VMID, again with
VMID held 0.1 V higher. The mid-rail model steps VMID once an access over a million random reads
and writes: the top half's charge into VMID less the bottom half's out of it, each a function of
its own half's voltage, over the split decoupling's capacitance (20.17 pF at tt, from its own
block run; the halves' own rail capacitance and the well junctions are left out).

Run ci13 (tt, schematic with wire loads by class and the extracted slice; the clean-clone CI run,
its ngspice runs 379 s of CPU, 250 of it the core deck):

| figure | model | core (transistors) |
|---|---|---|
| read access, worst bit | 3.487 ns (bits 0-6, 9-15) | 3.552 ns (bits 9-15) |
| bits 0-6 | 3.487 ns | 3.539 ns |
| bit 7 | 3.453 ns | 3.534 ns |
| bit 8 | 3.464 ns | 3.523 ns |
| bits 9-15 | 3.487 ns | 3.552 ns |
| access_err_pct (model_access, 10 %: **met**) | 1.84 % | |

| stage at tt (run ci13) | ns |
|---|---|
| CLK pin to a half's clock (gate, up-shifter) | 0.591 |
| half's clock to wordline (timer, decoder, wordline) | 1.069 |
| wordline to sense enable (bitline split) | 0.592 |
| sense enable to the strobed pulse (sense amplifier) | 0.675 |
| down-shifter | 0.309 |
| output latch to Q | 0.258 |

Predicted over the 256 bits with the kit's mismatch (run ci13, model): access mean 3.483 ns, sigma
9.5 ps, worst 3.487 ns, 0 bits wrong. The bitline split at the strobe is 1,650 mV (the full swing
of the design failures' "Read bitlines swing full rail"), against a sense-amplifier offset sigma
of 16.65 mV and a cell read-current sigma of 9.69 %: mismatch moves no bit's access. Mid-rail over
a million random accesses (model_midrail_1m, stretch, 10 %: **met**): 1.087 % at most, VMID ending
at 1.6588 V; the transistors' midrail bench gives 0.587 % from 1 us after wake (run ci13). The
charges per access at tt: read 2.191 pC into VMID from the top half against 2.221 pC out of it to
the bottom half; write 1.545 against 1.535 pC; with VMID 0.1 V higher, a read's charge moves by
3.82 pC/V (top) and 4.07 pC/V (bottom). A bitline holds 30.2 fF (its slope on a read against the
cell's current).

The model at every corner (run ci13):

| corner | model access | core access | error | mid-rail, 1M accesses | CPU, its ngspice runs |
|---|---|---|---|---|---|
| tt | 3.487 ns | 3.552 ns | 1.84 % | 1.087 % | 379 s |
| ss | 4.585 ns | 4.659 ns | 1.60 % | 0.904 % | 403 s |
| ff | 2.921 ns | 2.878 ns | 1.49 % | 1.392 % | 320 s |
| sf | 3.684 ns | 3.709 ns | 0.68 % | 0.647 % | 428 s |
| fs | 3.722 ns | 3.796 ns | 1.97 % | 2.374 % | 297 s |

The specification's later work, by the model (run ci13, tt): with the present timer a 64-word
bitline still splits by 544 mV at the strobe; the mid-rail's largest deviation over a million
accesses is 1.073 % for two levels of 64 words and 1.111 % for four levels (of 8 bits each) of 16
and of 64 words. These take each level's charge from the measured halves (the bottom level as the
bottom half, every level above it as the top half), the bitline's share scaled by its length and
the slopes as measured; the 64-word decoder's extra level is not modelled.

The technique itself (`make stack-ratio`, run sr1 before the redraw, tt, schematic slice in both): the core with
its halves stacked across 3.3 V, VMID free, against the same halves on one 1.65 V rail
(`tools/unstack.py` writes that netlist from the macro's own), reads and writes alternating at
50 MHz for 12 accesses, means from the third: 70.07 uA from VSTACK stacked against 139.66 uA from
the 1.65 V rail unstacked, a current ratio of 1.993 and a power ratio of 0.997; the core rail
draws 166.90 and 167.25 uA (VMID's mean 1.6415 V stacked).

## CI

| clean-clone `.ci/run` | commit | wall | CPU (user and system) | dilstacksram | dss_slice |
|---|---|---|---|---|---|
| run ci16 | e5e8615 | 6,264 s (104 min) | 484 min | **SIGNOFF FAIL** (standby_half at ss and sf; model_access and fault_circuit_model, see below) | **SIGNOFF PASS** |
| run ci14 | eed3c5d | 5,125 s (85 min) | 394 min | **SIGNOFF OPEN** | **SIGNOFF PASS** |
| run ci13 | 5f063af | 5,607 s (93 min) | 431 min | **SIGNOFF FAIL** (pattern at ff and fs, standby_half at ss and sf, fault_circuit; now on the pending list) | **SIGNOFF PASS** |
| run ci11 | 970ac08 | 5,715 s (95 min) | 425 min | **SIGNOFF OPEN** | **SIGNOFF PASS** |
| run ci9 | 3b31c7a | 6,086 s (101 min) | 451 min | **SIGNOFF OPEN** | **SIGNOFF PASS** |
| run ci6 | c2d97c8 | 5,816 s (97 min) | 460 min | **SIGNOFF OPEN** | **SIGNOFF PASS** |

Each ran with an empty HOME on 8 cores, five simulations at a time. The budget is 45 minutes of
wall time and 200 CPU-minutes; neither is met (pending: ci_budget). The macro benches hold nearly
all of it, and the kit's cost per device puts the runs that the locked rows need above 300
CPU-minutes (design failures, "CI over its budget"). The time limits are 80 minutes for pattern
and midrail, 15 for standby, 30 for the model bench and 40 for powerup.

Run ci16 is not a clean verdict on model_access: its model bench at tt had its core deck killed
by the kernel's out-of-memory killer (ngspice exit -9) when a standby run outside CI (run sb9_ss)
was started on the same machine beside CI's five simulations; model_access was met in runs ci13
and ci14 (1.84 %), and the model's figures at the other corners came out (mid-rail over a million
accesses 1.391 % at ss and 1.617 % at ff, for instance). Its standby runs at ss and sf timed out
(results above, pending).

Each macro run in run ci16 (one ngspice thread, five runs sharing the 8 cores): CPU minutes, per
simulated microsecond (pattern 1.34 us, midrail 1.74 us, powerup 1.39 us), accepted and rejected
time points, and Newton iterations, from ngspice's own statistics; standby is mostly operating
points and 0.2 us of transient (wall minutes); the model bench's CPU is its ngspice runs':

| bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| pattern | 21.6 min (16.1/us), 10,204 / 2,331, 58,708 | 22.1 min (16.5/us), 9,947 / 2,434, 60,081 | 20.9 min (15.6/us), 10,117 / 2,219, 56,731 | 26.4 min (19.7/us), 10,712 / 2,721, 71,000 | 19.1 min (14.3/us), 9,518 / 1,913, 52,187 |
| midrail | 30.3 min (17.4/us), 13,960 / 3,402, 82,932 | 30.1 min (17.3/us), 13,409 / 3,356, 82,853 | 28.6 min (16.4/us), 13,552 / 3,082, 78,210 | 34.6 min (19.9/us), 14,308 / 3,633, 94,599 | 26.9 min (15.5/us), 13,148 / 2,774, 73,736 |
| powerup | 13.5 min (9.7/us), 7,722 / 1,137, 36,620 | 13.6 min (9.8/us), 7,468 / 1,071, 36,871 | 13.7 min (9.8/us), 7,888 / 1,131, 37,235 | 15.0 min (10.8/us), 7,875 / 1,119, 40,118 | 12.7 min (9.2/us), 7,496 / 967, 34,032 |
| standby (wall) | 3.5 min | timed out | 2.6 min | timed out | 2.6 min |
| pattern_mc, samples 1-3 | 22.6, 22.7, 22.7 min | | | | |
| model (its ngspice runs) | killed | 6.6 min | 5.6 min | 7.6 min | 5.1 min |

Against run ci11 (1 ns largest step, logic blocks unloaded): pattern 16.3/us at tt and 20.9/us at
sf, midrail 18.1 and 25.2, powerup 6.3 and 7.3. The 0.25 ns cap costs little where the circuit is
active and most where it is not: powerup's ramp and settling take a point every 0.25 ns.

## Set-up

```
make            # leaf netlists (xschem), the controller's d_cosim models (Verilator: the product's, and
                # the benches' build with 4 power-up settling cycles), the slice's GDS (Magic)
make test       # make unit, then signoff run on every configuration in signoff/ (the project's
                # test; CI runs it)
```

| target | what |
|---|---|
| `make unit` | the tests of the macro benches' figures and the model's fits on synthetic runs with known answers (seconds; `make test` runs them first) |
| `make sim`, `make model`, `make stack-ratio` | the pattern bench, the model bench, and the core stacked against unstacked, at typical |
| `make plots`, `make model-plots`, `make slice-png` | the datasheet's curves from the benches and from the model; the slice's layout picture |
| `make ctrl-sim`, `make ctrl-sim-verilator`, `make ctrl-flow` | the controller's bench in Icarus, and under Verilator (two-state); the kit's OpenROAD flow on it |
| `make half-leak` | one half at rest at ff, its current by block |
| `make pgate-devices`, `make pgate-wake`, `make pgate-sleep` | the gate's devices alone; a half's gated rail opening and closing; closing from READY and opening from a part-charged rail |
| `make pattern-mc20` | pattern at tt with 20 mismatch samples, outside CI |
| `make diode-drift` | why the well junctions are capacitors |
| `make wire-classes RUN=NAME` | the wire-load class table (`macro/dss_wires.sp`) from the drawn slice's extraction, named by its run |

`signoff sim signoff/dilstacksram.toml r9 --corner tt` runs RST_N asserted mid-write on
transistors (design review R9); no row uses it, so `make test` leaves it out.

Tools the project needs, on PATH: ngspice (with d_cosim and its vlnggen script), xschem, Verilator,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout,
Python 3 with NumPy (and Matplotlib for `make plots` and `make model-plots`), the sky130A kit in
`$PDK_ROOT`, and **`signoff`**, the machine's tested sign-off command. `signoff` is the project's
sign-off: its last line is its verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means
that everything that failed is on the pending list). `.ci/run` installs what is missing, builds
everything from source, prints `signoff/pending` and runs `make test`. A whole-macro ngspice run
holds about 4.3 GB, so `make test` runs one simulation per 4.5 GiB of memory, at most one per core
or per CPU of a container's quota (`SIGNOFF_JOBS=N` overrides).
