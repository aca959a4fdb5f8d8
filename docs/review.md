# dilstacksram: review table

Each finding of the design review of the architecture (R1-R12) and of its second review (cases
S1-S3), the circuit or logic that answers it, the test or run that shows it, and what that run
gave. "Not run yet" names the bench and corner that will show it; those are on `signoff/pending`.
Figures come from the schematic (xschem leaf netlists, hand-written SPICE levels, estimated wire
loads), never from a layout, unless a row says otherwise.

| id | finding | answer in the design | test or run | result |
|---|---|---|---|---|
| R1 | The SA's losing output dips through a shifter's trip point at 1.3 V: set and reset together. | `dss_sa` outputs strobed by `sadone` from the timer's replica SA: one pulse, winner only. | col_rw13 (one half at the standby window's floor, max(1.3 V, vdd - 1.95 V)), every corner; pattern at ss and sf | col_rw13 at all five corners: errors = 0, disturb = 0 (t_sa_ns 4.10 at ss, 1.3 V); schematic, runs `signoff sim ... col_rw13` of this landing. pattern at ss and sf: not run yet (pending). |
| R2 | Write data crossing as levels load the bottom half with D[7:0] toggling. | Dual-rail return-to-zero write pulses from `dss_wsplit` (one of dt/df per bit per write, none on reads); no data level in a half. | midrail: D[7:0] toggling on every cycle, reads included, D[15:8] static; then the other way round | Not shown yet: the midrail run has not completed (it starts from the STANDBY in which VMID collapses; docs/failures.md). Listed (midrail, stack_current). |
| R3 | Hold race in half latches. | Pins registered on the core rail in `dss_dff`; no latch in a half; the timer waits past the shifted address. | core_cells (every corner); pattern at ff and fs | core_cells: errors = 0 at all five corners (clock-to-q, no glitch on dt/df when wr and d change at one edge). pattern at ff and fs: not run yet (pending). |
| R4 | A down-shifter keeper that powers up wrong holds set or reset of the output latch. | `rst` port on `dss_lsh` (core-side keepers to rest), asserted with the latches' reset in RESET and FORCE. | powerup: every down-shifter keeper and output latch started opposite its rest (benches/inc/ic_powerup.sp) | powerup at tt: ready_ok = 1, the first read of each of words 0 and 15 right although every down-shifter keeper and output latch started opposite its rest. Other corners not run (startup listed). |
| R5 | Precharge too weak to restore a bitline at 1.3 V, ss. | Timer-driven lvt precharge; restore within 4 ns at 1.3 V. | col_rw13 at ss and sf (read right after write); pattern from a 1.3 V bottom half at ss and sf | col_rw13: restore_ns = 0.71 at ss, 0.67 at sf, every read right after a write correct. pattern at ss, sf: not run yet (pending). |
| R6 | FORCE before VSTACK is up leaves keepers unpowered and wrong. | RESET, SETTLE (N_PU = 60), FORCE, READY. | powerup: RST_N released at the ramp's start, keepers started opposite, words 0 and 15 complementary | powerup at tt: READY at 1.243 us, words 0 and 15 (0xA5C3, 0x5A3C) written and read back, 0 bit errors. Other corners not run (startup listed). |
| R7 | The high half may exceed 1.95 V in standby; a 1.6 V edge into a 1.95 V keeper at fs. | Leakage balance with well junctions; v_half_max_v printed; coupling sized for a 1.6 V edge into 1.95 V. | lsh_up (copy at the 1.95 V ceiling, every corner); standby at ff and fs | lsh_up: errors = 0 at all five corners, the fs copy included. standby: standby at tt: the standby point collapses (VMID 3.9 mV), so v_half_max_v is not a valid figure; powerup at tt printed 2.32 V as the highest half voltage during the ramp. ff and fs not run. Listed. |
| R8 | Femtoamp leakage against gmin fixes VMID falsely; a failed operating point turns silently into a transient. | Standby point with no nodeset on VMID, gmin lowered a decade at a time until VMID moves < 1 mV; pattern and midrail wake from the two window edges. | standby (gmin steps printed); pattern run A (top half low) and run B (bottom half low), midrail (top half low) | standby at tt: the gmin steps are printed (1e-12: VMID 3.92 mV; 1e-13: moved 14 uV, settled); the point it settles at is the collapsed one (docs/failures.md). The pattern and midrail starts hold VMID and every cell by .ic through the operating point only, and check in the transient that the cells hold. ss and sf not run. Listed. |
| R9 | RST_N mid-write moved the shifter inputs under a live wordline. | RST_N gates CEN at once; half-facing signals change only at a CLK fall. | ctrl_sim (reset mid-write case); one transistor run of it | ctrl_sim: failures = 0 (the reset-mid-write case included), Icarus. The transistor run: not built yet (pending). |
| R10 | The wake budget left out a cycle (106 ns). | FORCE in one cycle, N_wake = 1, READY decoded from the next state: the first read at the second edge after SLEEP is registered. | ctrl_sim (wake cycle count); pattern wake_ns | ctrl_sim: "first read accepted at edge E0+2". pattern run A at tt: 62.1 ns from SLEEP falling to the first read at Q (with the first reads of bits 0-7 wrong; see R8). Other corners and run B not completed. Listed (wake). |
| R11 | 20 pF of MIM does not fit; 5 pF gives 3.6 % ripple. | `dss_decap`: 5 pF MIM over 5.5 pF MOS in each half's 2,500 um2. | midrail ripple; the drawn slice's area | The ripple figure waits for a completed midrail run (listed). The drawn slice: not built yet (pending). |
| R12 | CI did not fit: 18 long transients. | Minutes per simulated microsecond measured on the first whole-macro run; budgets from it. | every macro bench at tt, one ngspice thread | About 4 GB and 34-57 minutes per simulated microsecond per whole-macro run at tt (XSPICE trtol = 1; `set xtrtol=7` ran 2.9 times faster and is now used). A whole signoff run is 23 such runs, about 43 simulated microseconds: hours, far over the 30-minute aim; `.ci/run` was not run on a clean clone in this landing. Open. |
| S1 | (second review, case 1) The midrail bench's writes repeat what the cells hold, and only the bottom half's data toggle. | Each write inverts one byte of the word it writes; first the low byte with D[7:0] toggling, then the high byte; the deviation of each phase is printed and the worse one is vmid_dev_pct. | midrail (tools/stim.py, midrail) | Built in the bench (tools/stim.py: low byte inverted on each write for 1.6 us, then the high byte for 1.0 us; vmid_dev_low_flip_pct and vmid_dev_high_flip_pct printed). Its run has not completed: still open, listed (midrail). |
| S2 | (second review, case 2) Wake with the top half at its lowest voltage is held by no row. | pattern runs its wake and first read-all from both VMID edges (run A: top half low; run B: bottom half low); bit_errors is the sum and wake_ns the longer. | pattern runs A and B | Built: run A at tt woke from the top-low edge in 62.1 ns and gave 16 bit errors (bits 0-7 of words 0-3), which the summed bit_errors now carries; run B not completed. The case held for the plan: the kind of failure it predicted (first reads after a wake from the other edge) is real here, though its cause is the standby collapse. Still open, listed (pattern_tt, pattern, wake). |
| S3 | (second review, case 3) The drawn slice had no place in the simulated macro. | `dss_slice` is instantiated once in `dss_core`; the halves hold 7 inner columns and 15 edge-column cells and bring out the edge bitlines, wordline 15 and the timer's pulses. | every macro bench netlists it (macro/dss_core.sp) | Fixed in the netlist: the slice is simulated in every macro bench; when its layout lands its extraction replaces `dss_slice` in place. |
