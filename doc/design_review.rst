dilstacksram: design review table
=================================

Each finding of the design review of the architecture (R1-R12), of its second review (S1-S3), of
the review of the first landing (L1-L6), of the review of the standby gate (V1-V8) and of the
review of the third landing (M1-M8), with the
answer in the design, the test or run that shows it, and its result. Figures come from the
schematic unless a row names the extracted slice; the corner figures are in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 20 25

   * - id
     - finding
     - answer in the design
     - test or run
     - result
   * - R1
     - The SA's losing output dips through a shifter's trip point at 1.3 V: set and reset together.
     - ``dss_sa`` outputs strobed by ``sadone`` from the timer's replica SA: one pulse, winner only.
     - col_rw13 (one half at the standby window's floor, max(1.3 V, vdd - 1.95 V)), every corner; pattern at ss and sf
     - col_rw13 at all five corners: errors 0, disturb 0 (runs f_col_rw13_tt to f_col_rw13_fs, t_sa 3.04 ns at tt, 5.86 ns at ss). pattern at ss and sf: 0 bits wrong (run ci4). The hazard is live: strobe pull-downs at 1.68 um, each with its own foot, read 16 levels wrong in col_rw13 at sf (run k4_sf; design failures). The present strobe (t-side pull-downs 2.0 um over one shared 2.0 um foot on sadone, t and f inverters at their old sizes) reads col_rw13 at sf with errors 0, disturb 0, t_sa 5.29 ns (run cr13_sf, with the wire loads of run x1).
   * - R2
     - Write data crossing as levels load the bottom half with D[7:0] toggling.
     - Dual-rail return-to-zero write pulses from ``dss_wsplit`` (one of dt/df per bit per write, none on reads); no data level in a half.
     - midrail: D[7:0] toggling on every cycle, reads included, D[15:8] static; then the other way round
     - midrail at every corner in the clean-clone CI run (README, results: vmid_dev_pct and stack current).
   * - R3
     - Hold race in half latches.
     - Pins registered on the core rail in ``dss_dff``; no latch in a half; the timer waits past the shifted address.
     - core_cells (every corner); pattern at ff and fs
     - core_cells: errors 0 at all five corners (the last landing's runs). pattern at ff and fs: the clean-clone CI run. The mismatch errors once suspected of a race of this kind came from the start state (L2).
   * - R4
     - A down-shifter keeper that powers up wrong holds set or reset of the output latch.
     - ``rst`` port on ``dss_lsh`` (core-side keepers to rest), asserted with the latches' reset in RESET and FORCE.
     - powerup: every down-shifter keeper and output latch started opposite its rest (benches/inc/ic_powerup.sp)
     - powerup at every corner in the clean-clone CI run (README, results: ready_ok).
   * - R5
     - Precharge too weak to restore a bitline at 1.3 V, ss.
     - Timer-driven lvt precharge; restore within 4 ns at 1.3 V.
     - col_rw13 at ss and sf (read right after write); pattern from a 1.3 V bottom half at ss and sf
     - col_rw13: restore 0.71 ns at ss, 0.67 ns at sf (the last landing's runs); pattern at ss and sf in the clean-clone CI run.
   * - R6
     - FORCE before VSTACK is up leaves keepers unpowered and wrong.
     - RESET, SETTLE (N_PU = 60), FORCE, READY.
     - powerup: RST_N released at the ramp's start, keepers started opposite, words 0 and 15 complementary
     - powerup at every corner in the clean-clone CI run (README, results).
   * - R7
     - The high half may exceed 1.95 V in standby; a 1.6 V edge into a 1.95 V keeper at fs.
     - Mirror halves: the leakage balance sits at VSTACK/2; v_half_max_v printed; coupling sized for a 1.6 V edge into 1.95 V.
     - lsh_up (copy at the 1.95 V ceiling, every corner); standby at ff and fs
     - lsh_up: errors 0 at all five corners, the 1.95 V copy included (the last landing's runs). standby and pattern: v_half_max_v in the clean-clone CI run (README, results).
   * - R8
     - Femtoamp leakage against gmin fixes VMID falsely; a failed operating point turns silently into a transient.
     - The standby point found from the current the macro draws from a held VMID (two held points, the zero crossing and slope of their line, gmin lowered a decade at a time at the balance until it moves < 1 mV, any failure fails the bench); pattern wakes from both window edges and midrail from the top-low edge, VMID held there by a bench switch until the edge before SLEEP falls.
     - standby (held currents and gmin steps printed); pattern (two wakes), midrail
     - standby at every corner in the clean-clone CI run (balance and gmin steps printed); the sf operating point: L3.
   * - R9
     - RST_N mid-write moved the shifter inputs under a live wordline.
     - RST_N gates CEN at once; half-facing signals change only at a CLK fall.
     - ctrl_sim (reset mid-write case); one transistor run of it
     - ctrl_sim: failures 0, the reset-mid-write case included (Icarus). Transistor run ```signoff sim signoff/dilstacksram.toml r9 --corner tt``` (schematic, run r9_tt): READY fell within the cycle, 0 cells other than word 6's changed, word 6 written whole (16 bits), 0 cells undecided.
   * - R10
     - The wake budget left out a cycle (106 ns).
     - FORCE in one cycle, N_wake = 1, READY decoded from the next state: the first read at the second edge after SLEEP is registered.
     - ctrl_sim (wake cycle count); pattern wake_ns (both wakes)
     - ctrl_sim: first read accepted at edge E0+2. pattern wake_ns at every corner in the clean-clone CI run (README, results).
   * - R11
     - 20 pF of MIM does not fit; 5 pF gives 3.6 % ripple.
     - ``dss_decap``: 10.2 pF MIM over 10.0 pF MOS (at 1.65 V) in 5,000 um2, split three to one between the halves (six plates and fifteen gates across the top, two and five across the bottom), since the shifters' MIMs add about 9.8 pF on VMID's bottom side (M4).
     - midrail ripple; the drawn slice's area
     - midrail ripple in the clean-clone CI run. The drawn slice: 11,452 um2 before its shifters' standard-Vt pull-ups, 12,152 um2 with them (signoff, extracted), its deep n-well not yet compacted.
   * - R12
     - CI did not fit: 18 long transients.
     - Minutes per simulated microsecond measured; the benches cut to the budget (design failures, "The macro benches are slow; CI did not finish"); the benches that start from standby run the controller built with 4 power-up settling cycles, so their preamble is 14 cycles, not 74; fault_circuit is aimed at standby at ff (design failures, "CI did not finish within 7,200 s").
     - every macro bench at tt, one ngspice thread; the clean-clone CI run
     - Clean-clone CI run ci11 (commit 970ac08): 95 minutes, 425 CPU-minutes on 8 cores; every macro run's time in the README, CI. Not met: 45 minutes and 200 CPU-minutes (L4).
   * - S1
     - (second review, case 1) The midrail bench's writes repeat what the cells hold, and only the bottom half's data toggle.
     - Each write inverts one byte of the word it writes; first the low byte with D[7:0] toggling, then the high byte; the deviation of each phase is printed and the worse one is vmid_dev_pct.
     - midrail (tools/stim.py, midrail)
     - Fixed in the bench. Clean-clone CI run: low byte / high byte flipping 0.819 / 0.768 % at tt, 0.672 / 0.645 % at ss, 0.686 / 0.625 % at ff, 0.638 / 0.613 % at fs (window from wake + 1 us: 0.2 us of the first, 0.4 us of the second).
   * - S2
     - (second review, case 2) Wake with the top half at its lowest voltage is held by no row.
     - pattern wakes twice in one transient: from the standby point with the bottom half low, and again after a second standby in which a bench switch takes VMID to the top-low edge; bit_errors is the sum over both and wake_ns the longer wake.
     - pattern (bit_errors_bottom_low, bit_errors_top_low, wake_bottom_low_ns, wake_top_low_ns printed)
     - Fixed in the bench. Clean-clone CI run: 0 bit errors on the top-low wake at tt, ss, ff, fs and in all three mismatch samples (the samples' errors are on the bottom-low wake: design failures, "Mismatch: rows 8 and 9"); top-low wake 63.18 ns at tt, 64.59 ns at ss. The failure that the first cut showed on this wake came from the well-junction models pumping VMID (design failures), not from the shifters.
   * - S3
     - (second review, case 3) The drawn slice had no place in the simulated macro.
     - ``dss_slice`` is instantiated once in ``dss_core``; the halves hold 7 inner columns and 15 edge-column cells and bring out the edge bitlines, wordline 15 and the timer's pulses.
     - every macro bench netlists it (macro/dss_core.sp)
     - Fixed in the netlist: the slice is simulated in every macro bench; when its layout lands its extraction replaces ``dss_slice`` in place.
   * - L1
     - Retention standby at ff drew 40.7 uA: the decoder's and timer's off lvt pfets.
     - ``dss_pgate``: a standard-Vt header (120/0.2 um) on each half's decoder and timer, its outputs clamped to rest while the gated rail is down, opened by the new controller output pon through one up-shifter a half; the shifters' two pull-ups that rest off are standard-Vt (design notes, Standby gate).
     - make half-leak (one half at rest, ff); standby at ff; pattern at ss
     - One half at rest at ff: 49 nA with the gate off (23.1 uA before). standby at ff and pattern at ss: the clean-clone CI run (README, results).
   * - L2
     - Mismatch samples 1 and 2 read a word wrong after wake.
     - The cause was the start state, not the decoder: free up-shifter keepers resolved by mismatch into a write during the preamble (design failures). Every up-shifter keeper is held at its rest by a bench switch through the operating point (tools/gen_array.py).
     - mc_trace (the failing samples, traced); mc_keep; pattern_mc in CI; make pattern-mc20
     - mc_keep (keepers held by .ic, before the standby gate): samples 1 and 2 read 0 bit errors. pattern_mc with the switch-held start: the clean-clone CI run (README, results). make pattern-mc20: not run yet.
   * - L3
     - The sf runs cost four times tt; the operating point at sf fell into gmin stepping.
     - The start state is held by bench switches from one node of every bistable to its rail and from each gated rail to its half's low rail, with no .ic or .nodeset but VMID's in pattern, midrail and r9, which also allow 1,000 Newton iterations before gmin stepping; the other macro benches and the model's decks keep ngspice's default of 100 (tools/gen_array.py, benches/pattern.sp); the cause is in the design failures, "The operating point at sf fell into gmin stepping", and the cost of the .ic in "The operating point spent most of its time on the VMID .ic".
     - op tests at sf, tt and fs (Newton only); pattern, midrail and standby at sf in CI
     - Op tests: direct convergence at sf, tt and fs, 71-105 s a run (that circuit; with the present one the operating point needs dynamic gmin stepping, which completes at every corner: design failures, "The operating point spent most of its time on the VMID .ic"). The operating point is no longer the cost at sf: pattern at sf finished in about 41 minutes under CI's load (clean-clone CI run of commit d178e64; its limit is now 80), and standby's held points at sf still need gmin stepping and end off the held VMID (README, results; pending).
   * - L4
     - CI cost 349 CPU-minutes and 78 minutes on 8 cores.
     - Not met. The preamble of pattern and midrail is cut from 74 to 14 cycles and fault_circuit runs standby at ff in place of pattern at tt (R12); looser time-step control (trtol 20 and 40) read bits wrong and was not taken (design failures, "Looser time-step control read bits wrong"); standby, powerup and the model's decks reach their operating points without the harness's 1,000 Newton iterations, the model's decks step at 0.2 ns in place of 50 ps, and malloc uses transparent huge pages (design failures, "The operating point spent most of its time on the VMID .ic", "The model's block decks ran at a 50 ps step", "CI over its budget").
     - the clean-clone CI run
     - Not met: run ci16 took 6,264 s (104 minutes) and 484 CPU-minutes (28,920 s user and 108 s system) (run ci14 85 minutes and 394, run ci11 95 and 425, run ci6 97 and 460); the runs that the locked rows need take over 300 CPU-minutes at the kit's cost per device (design failures, "CI over its budget"; design review M7; pending: ci_budget).
   * - L5
     - The standby bench held only the checkerboard.
     - The three patterns run at ff; the bench holds the worst (all zeros, the lowest half).
     - standby at ff with all zeros, the checkerboard and split halves (runs of the standby gate's work)
     - README, results (standby, three patterns).
   * - L6
     - The pending list kept rows under which nothing failed.
     - The list is rewritten from the clean-clone CI run.
     - signoff run on a clean clone
     - README, CI.
   * - V1
     - With the gate, each half leaks tens of nA; the well junctions, not mirrored, may then set the standby balance outside 1.3-1.95 V.
     - standby at every corner prints both half voltages (v_half_min_v, v_half_max_v).
     - standby at every corner
     - The clean-clone CI run (README, results).
   * - V2
     - pon is sent once: a keeper that ends wrong (a supply ramp longer than N_PU, a disturbance in READY) is never set right while READY lasts.
     - The bottom half's pon crosses through a static shifter (dss_lsdc), whose output is pon's level at any time; its keeper had powered up on at fs and stalled VMID (design failures, "Power-up at fs: VMID stalled at 0.85 V"). The top half's pon is a latch (dss_ponlat) on the half's ungated rails, set by clk.pon in every high half of CLK through one up-shifter and cleared by pon registered at the rise through another, whose keeper each set pulse puts back at its READY level (design notes, "pon"). Nothing refreshes it in STANDBY, where an upset that sets it costs standby current only.
     - powerup at every corner; pon_upset (300 fC into the latch in READY); powerup with the latch held high and low through half the ramp (powerup_ponhi, powerup_ponlo); pon_cross (the transport alone, upsets of the latch and of the clear shifter's keeper) at every corner; pattern and powerup at tt
     - powerup at fs, run pu_fs2: 0 bit errors (16 before). pon_upset at tt: with the old keeper 16 bits wrong, the top half's byte read 00 after the pulse (run up0); with the latch 0 bits wrong, the latch back 9.171 ns after the pulse (run up2). powerup_ponhi (these three powerup runs before the split decap and the power-up force of M4): 0 bits wrong, READY at 1.2435 us, highest half 2.1215 V (run puhi); powerup_ponlo: 0 bits wrong, READY at 1.2435 us, highest half 2.1365 V (run pulo). pon_cross: the latch back within 9.6 ns of an upset at every corner, the clear keeper within 18.3 ns (sf, 1.3 V half; runs pcx_tt to pcx_fs). pattern at tt: 0 bits wrong, access 3.535 ns, wake 63.69 ns (run pat_tt); powerup at tt: 0 bits wrong, READY at 1.2435 us, highest half 2.1361 V (run pu_tt; 2.107 V in run ci13, the half voltage of M4). Schematic with the extracted slice.
   * - V3
     - The standard-Vt pull-ups in the shifters change the delay and the drawn slice.
     - The slice is redrawn with them (DRC and LVS clean); the macro simulates the extracted slice.
     - signoff run on dss_slice; pattern at every corner
     - dss_slice: DRC 0, LVS matched (this landing's run). pattern and access: the clean-clone CI run.
   * - V4
     - The header was sized on a column bench; the whole half's decoder and timer draw through it.
     - Access is measured on the whole macro at every corner.
     - pattern at ss (access)
     - The clean-clone CI run (README, results).
   * - V5
     - A short SLEEP: pon returns while the gated rail is part-way up, and the clamps let go at once.
     - The clamps' control is pon NAND the gated rail, so from a rail below the NAND's trip they let go only as the rail returns; from 75 % of the half they let go at once, and the decoder and timer, with their inputs at rest, keep every gated output low on that rail.
     - make pgate-sleep: one half (schematic) from a gated rail held at 25, 50 and 75 % of the half, pon rising, at ss, -40 C, 1.3 V and ff, 85 C, 1.95 V
     - Clamps off 6.54 / 6.22 / 1.36 ns after pon at ss (rail then 1.216 / 1.222 / 0.968 V) and 2.18 / 1.97 / 0.57 ns at ff (1.806 / 1.705 / 1.195 V); highest gated output 36 mV at ss and 60 mV at ff; 0 cells changed in all six runs.
   * - V6
     - The benches do not enter standby from READY: pon's falling edge is not shown to turn the gate off.
     - One half with pon falling from READY (the gated rail up) shows the clamps and the header answering; the pattern bench enters STANDBY from READY through the controller (its second standby) and prints each half's header gate and clamps' gate in READY and at the end of that standby (gate_*_pct, 100 = header off, clamps on).
     - make pgate-sleep, close case (one half, schematic), at ss, -40 C, 1.3 V and ff, 85 C, 1.95 V; pattern at every corner
     - Clamps on 0.53 / 0.12 ns after pon's fall and the header's gate at 90 % of the half after 10.9 / 3.0 ns (ss / ff); highest gated output 3.6 mV; 0 cells changed. Pattern at tt (run pat_q25_tt): both halves' header gate and clamps' gate at 0 % of the half in READY and 100 % at the end of the second standby, and the second wake reads every word (0 bits wrong); every corner in the clean-clone CI run (README).
   * - V7
     - An access may be in flight when pon falls.
     - pon falls at a CLK fall, like run (R9); the r9 run shows an access in flight completing.
     - r9 at tt
     - r9_tt: 0 other cells changed.
   * - V8
     - pon is unknown at power-up until the first CLK fall.
     - As for run and rst_dn: fall-launched registers take their reset values at the first fall with RST_N low (R9).
     - ctrl_sim (x_outputs counts outputs unknown after reset)
     - ctrl_sim in the clean-clone CI run.
   * - M1
     - The drawn slice gives each net its own metal-3 track and places the MIMs after the rows: 15-37 fF of wiring on every inner node, the MIM 3.4 times its keeper node, bit 8 at 6.58 ns at ss.
     - A memory layout: a column tile (cell, precharge, write driver, sense amplifier at a 4.42 um pitch) and a shifter tile (both MIMs over the keeper, keeper nodes on local interconnect and metal 1), explicit geometry, only true long lines between them. MIMs 7.7 um, eight times the keeper node with its devices and wiring; the strobe NAND sized for the down-shifter's input; the rest pfet at L 0.2.
     - signoff run on dss_slice (DRC, LVS, slice at every corner); the slice's extraction by net class (run x1); the slice bench's down-shifter keepers at ss and sf with the top half at 1.3 V; access by bit at every corner
     - dss_slice: 3,310 um2 (16,147 before), DRC 0, LVS matched, slice 0 errors at every corner. Wiring (fF, run x1 against x0): storage nodes 0.88 / 15.83, sense amplifier o1 o2 1.77 / 20.27, keepers 3.34 / 23.67, plates 5.44 / 27.97. At sf, 1.3 V: split +0.20 V (-0.25 V before), x at half the core rail 0.46 ns after the input (1.66 ns). Access by bit at every corner: the README's results (run ci13).
   * - M2
     - The undrawn columns carry no wiring on the sense amplifier's nodes, the shifters' keepers and plates, the down-shifter outputs or the write pulses.
     - A wire load of its class on every undrawn net, from the drawn slice's extraction (``macro/dss_wires.sp``, written by ``tools/wires.py``; annotated leaf copies in ``build/ann``); the model's decks use the same classes.
     - every macro bench at every corner with the annotated core; model_access
     - Runs ci13 and ci14 (clean-clone CI, README results): access met at every corner (4.667 ns at ss, every bit within 0.06 ns), midrail, wake, stack and standby current met, model_access 1.84 %. The logic blocks' inner nets carry the classes gate and stack (0.84 and 0.66 fF) since the step control of M5: with the 1 ns step they and the wake at fs set cells on their other state within one step (runs pfs_diag, wl0_r9_tt, wl0_r9_ff, ci13: pattern 29 bits wrong at ff and 16 at fs); with 0.25 ns pattern reads 0 bits wrong at ff and fs (runs pat_q25_ff, pat_q25_fs). The standby bench's search settles at ss and sf since its criterion follows the held current's resolution (runs sbn_tt to sbn_fs). With run x0's classes the timer failed (design failures).
   * - M3
     - The top half's pon lives in one capacitor-coupled keeper set by its edges and never refreshed in READY.
     - The latch of V2, set again at every CLK rise in READY, so that a lost state comes back within a cycle; the bottom half's static shifter follows pon at any time. The wake controller's fall-launched registers are reset by RST_N while CLK is low, so they take RESET's values with no CLK edge (design notes, "Wake controller").
     - pon_upset; powerup_ponhi and powerup_ponlo; pon_cross at every corner; the controller bench's pon upset case and its outputs under reset before any CLK edge (make ctrl-sim). A core-rail dip in READY is not run.
     - As V2. Run ci16 (clean-clone CI, with the latch): pattern 0 bits wrong and powerup's first write and read right at every corner, midrail 0.748-1.340 % with 0 bits wrong; the stack current at tt 98.00 uA against 94.51 uA in run ci13. make ctrl-sim and ctrl-sim-verilator: 0 failures; make ctrl-flow: setup slack 2.230 ns, hold 0.100 ns, 0 route violations.
   * - M4
     - During the 1 us power-up ramp a half reaches 2.05 V at tt and 2.37 V at fs.
     - Two causes (design failures, "A half above 1.95 V during the power-up ramp"): the 79 shifters hang about 9.8 pF of MIM from VMID onto core-rail nodes, bottom decap to a VSTACK ramp, so ``dss_decap`` is split three to one (six plates and fifteen gates across the top half, two and five across the bottom; the same area and total); and at 85 C the bottom half's up-shifter keepers, which power up off their rest, leak through their low-Vt pull-ups, so ``dss_pufrc`` forces the half-facing inputs in each power-up SETTLE cycle (design notes, "Split decoupling and power-up").
     - powerup v_half_max_v at every corner; standby at ff and fs; midrail at tt; pattern at tt
     - Met. Run ci16 (clean-clone CI, with the pon latch of M3 too): highest half of powerup 1.773 V at tt, 1.678 V at ss, 1.876 V at ff, 1.591 V at sf, 1.862 V at fs, READY at 1.2435-1.2437 us and both words right at every corner. Before the pon latch, powerup, highest half of the run: 1.660 V at tt, 1.578 V at ss, 1.742 V at ff, 1.574 V at sf, 1.743 V at fs (runs pu_tt, pu_ss, pu_ff, pu_sf, pu_fs; 2.107 to 2.471 V in run ci13), READY at 1.2435-1.2437 us, ready_ok 1 at every corner. standby at ff and fs: 0.148 and 0.230 uA, balance 1.6646 and 1.6990 V (runs sb_ff, sb_fs; run ci14: 0.147 and 0.231 uA, the same balances), the fs run's free operating point by ngspice's transient fallback. midrail at tt: 0.593 %, 94.73 uA (run mr_tt; 0.587 %, 94.51 uA in run ci13). pattern at tt: 0 bits wrong, access 3.546 ns, wake 63.7 ns (run pat_tt).
   * - M5
     - Three state flips inside one accepted time step are recorded; the pattern bench keeps the start that passes.
     - Numerical: the flips follow the step control, not the circuit. One control for every macro bench: trtol 7, chgtol 10 fC, bypass off, largest step 0.25 ns; no bench sets an .ic on VMID (design notes, "Time-step control").
     - the first part of pattern at tt, fs and sf under each control (1 ns, 0.25 ns, 0.1 ns, chgtol 1 and 3 fC, Gear); r9 at tt and pattern at ff and fs with the logic blocks' wire loads and the 0.25 ns step; every macro bench in the clean-clone CI run. The column and the trip: ``benches/m5.toml`` (outside CI), col_write_sf (trtol 1, reltol 1e-4, 5 ps largest step), col_write_loose (the macro benches' control) and wtrip (20 mismatch samples) at sf, the bottom half at 1.3, 1.4, 1.5 and 1.6 V, schematic (runs m5_tight, m5_loose, m5_wtrip)
     - At fs the 1 ns step set row 12 of the top half on its other state at the wake (7 cells, run st_fs_1n); 0.25 ns and chgtol 3 fC set none (st_fs_q25, st_fs_c3). Iterations against the 1 ns step at tt: +8 % at 0.25 ns, +77 % at chgtol 1 fC, +40 % with Gear (st_tt_*). The start without the .ic writes word 4 at sf with the 1 ns and the 0.1 ns step (st_sf_1n, st_sf_q10). With 0.25 ns and the logic loads: r9 at tt 0 cells changed (r9_q25_tt), pattern 0 bits wrong at ff and fs, access 3.139 and 4.085 ns (pat_q25_ff, pat_q25_fs). The write at sf is not a margin: at either control all 32 writes of the column complete within 0.19 ns of the wordline's rise at every level, q - qb at the wordline's fall within 0.05 V of the half; the driver holds the pulled bitline at 0 V or below, and the lowest write trip of 80 samples is 0.451 V (mean 0.524 V, sigma 0.041 V at 1.3 V) (design notes, "Write margin at sf").
   * - M6
     - The MIM crossings at sf and fs can be run from a design-time configuration.
     - ``benches/crossings.toml`` (outside CI, no rows): the locked sf and fs corners with the kit's res and cap both low or both high, the column and shifter parts included, the slice's bench on its extraction; ``make crossings`` runs them with the other crossings.
     - col_rw13, lsh_up, lsh_down, core_cells (schematic) and slice (extracted) at sf and fs, MIM low and high (runs xc_BENCH_sfcl, _sfch, _fscl, _fsch); the kit's 7.7 um MIM measured at each (runs xc_mim_*)
     - The MIM at 107.0 fF low and 140.8 fF high. Every run errors 0 (disturb 0 in col_rw13) and slice_rw met; bit 8's down-shifter split 0.718 / 0.772 V at sf and 1.400 / 1.456 V at fs, low / high, x at half the core rail within 0.17 ns; lsh_down's slowest edge 0.655 ns at sf, MIM low. The crossings document's tables; the ss and ff crossings rerun on the same design, 0 errors.
   * - M7
     - CI costs 425 CPU-minutes; on a 2-core machine it would not land.
     - Not met. A pattern cycle's time points are the circuit's own: 124 accepted points in a 20 ns cycle at tt, 105 of them in the 8 ns after the two clock edges, 0.28 rejected points for each accepted one and 5.2 Newton iterations a point, 79 % of the time in the devices' load; about three steps a cycle start after a breakpoint, at the pins' edges that start that activity and, in a third of the cycles, at the controller's outputs (design notes, "Time-step control"). Gear takes 40 % more iterations, and looser tolerances read bits wrong (design failures). signoff runs the benches in the order of the specification's rows (a three-bench configuration run at -j 1 ran them in row order, whatever the order or the minutes of its benches), so the project cannot put the longest runs first. Every macro run prints ngspice's statistics (rusage all) for this table.
     - the clean-clone run's wall and CPU time; CPU-minutes per simulated microsecond of each macro run
     - Run ci16 (commit e5e8615): 6,264 s (104 minutes) wall and 484 CPU-minutes (28,920 s user and 108 s system) (run ci14: 5,125 s and 394). Per simulated microsecond, one run each (ci16 against ci11): pattern 16.1 against 16.3 at tt and 19.7 against 20.9 at sf; midrail 17.4 against 18.1 at tt and 19.9 against 25.2 at sf; powerup 9.7 against 6.3 at tt, where the 0.25 ns largest step sets most of the ramp's points. The figures moved with the step control of M5 and the logic blocks' loads, not with a cut (the README's results); pending ci_budget.
   * - M8
     - The project's own measurements have no test.
     - Tests with known answers (``tests/post``, ``tests/model``): synthetic waveform files in the benches' wrdata format give each figure of the macro post (access by bit and its worst bit in both orders, the last crossing after a glitch, wake of each half in both orders, bit errors of each wake and at part levels, VMID's deviation and its sign, the highest half either way, the stack current, READY and its time at power-up, the holds and the co-simulation check); the model's fits run on block runs' figures (charges and their slopes with VMID, capacitances, offsets and latch, access by bit) and its equations on set parameters (the mid-rail's settling point and sign, flips, the stacks). A missing, empty, cut or garbled waveform file, or one with a value that is not a number or time running back, fails the post: the last two passed before and now fail.
     - make unit (python3 -m unittest; make test runs it before signoff)
     - 57 tests pass in about 7 s (38 of the post, the standby gates' figures included, 19 of the model). Of 45 changes planted one at a time in the post (19) and the model (26) and not kept (factors of two, swapped edges, halves or orders, signs, moved sampling points and thresholds), each fails a test but two that change no figure (bit 8's half in the model's general path, where bit 8 has its own; the strobe's time, which is 0). Not covered: the standby bench's figures, which its deck prints itself, and r9's post.
