# dilstacksram: review table

Each finding of the design review of the architecture (R1-R12) and of its second review (cases
S1-S3), the circuit or logic that answers it, the test or run that shows it, and what that run
gave. "Not run yet" names the bench and corner that will show it; those are on `signoff/pending`.
Figures come from the schematic (xschem leaf netlists, hand-written SPICE levels, estimated wire
loads), never from a layout, unless a row says otherwise.

| id | finding | answer in the design | test or run | result |
|---|---|---|---|---|
| R1 | The SA's losing output dips through a shifter's trip point at 1.3 V: set and reset together. | `dss_sa` outputs strobed by `sadone` from the timer's replica SA: one pulse, winner only. | col_rw13 (one half at the standby window's floor, max(1.3 V, vdd - 1.95 V)), every corner; pattern at ss and sf | col_rw13 at all five corners: errors = 0, disturb = 0 (t_sa_ns 4.10 at ss, 1.3 V); schematic, runs `signoff sim ... col_rw13` of this landing. pattern, clean-clone CI run: 0 bit errors at ss (both wakes); sf did not finish within its time limit (pending). |
| R2 | Write data crossing as levels load the bottom half with D[7:0] toggling. | Dual-rail return-to-zero write pulses from `dss_wsplit` (one of dt/df per bit per write, none on reads); no data level in a half. | midrail: D[7:0] toggling on every cycle, reads included, D[15:8] static; then the other way round | Clean-clone CI run (schematic): VMID within 0.819 % of VSTACK/2 from wake + 1 us at tt, 0.672 % at ss, 0.686 % at ff, 0.638 % at fs (sf: see README, results); 0 bit errors; stack current 72.3 uA at tt. |
| R3 | Hold race in half latches. | Pins registered on the core rail in `dss_dff`; no latch in a half; the timer waits past the shifted address. | core_cells (every corner); pattern at ff and fs | core_cells: errors = 0 at all five corners (clock-to-q, no glitch on dt/df when wr and d change at one edge). pattern, clean-clone CI run: 0 bit errors at ff and fs. The mismatch samples' errors after the 0111-to-1000 address change (design failures) may be a race of this kind between shifted address and wordline enable: open. |
| R4 | A down-shifter keeper that powers up wrong holds set or reset of the output latch. | `rst` port on `dss_lsh` (core-side keepers to rest), asserted with the latches' reset in RESET and FORCE. | powerup: every down-shifter keeper and output latch started opposite its rest (benches/inc/ic_powerup.sp) | powerup, clean-clone CI run: ready_ok = 1 at all five corners, the first read of words 0 and 15 right although every down-shifter keeper and output latch started opposite its rest. |
| R5 | Precharge too weak to restore a bitline at 1.3 V, ss. | Timer-driven lvt precharge; restore within 4 ns at 1.3 V. | col_rw13 at ss and sf (read right after write); pattern from a 1.3 V bottom half at ss and sf | col_rw13: restore_ns = 0.71 at ss, 0.67 at sf, every read right after a write correct. pattern, clean-clone CI run: 0 bit errors at ss from the 1.3 V bottom half; sf did not finish within its time limit (pending). |
| R6 | FORCE before VSTACK is up leaves keepers unpowered and wrong. | RESET, SETTLE (N_PU = 60), FORCE, READY. | powerup: RST_N released at the ramp's start, keepers started opposite, words 0 and 15 complementary | powerup, clean-clone CI run: READY at 1.2424-1.2426 us at all five corners, words 0 and 15 (0xA5C3, 0x5A3C) written and read back, 0 bit errors. |
| R7 | The high half may exceed 1.95 V in standby; a 1.6 V edge into a 1.95 V keeper at fs. | Mirror halves: the leakage balance sits at VSTACK/2; v_half_max_v printed; coupling sized for a 1.6 V edge into 1.95 V. | lsh_up (copy at the 1.95 V ceiling, every corner); standby at ff and fs | lsh_up: errors = 0 at all five corners, the fs copy included. Clean-clone CI run: the highest half in standby 1.677 V at tt, 1.733 V at ff, 1.761 V at fs; in power-up 1.806 V at fs; below 1.95 V everywhere it was measured (sf standby did not finish). |
| R8 | Femtoamp leakage against gmin fixes VMID falsely; a failed operating point turns silently into a transient. | The standby point found from the current the macro draws from a held VMID (two held points, the zero crossing and slope of their line, gmin lowered a decade at a time at the balance until it moves < 1 mV, any failure fails the bench); pattern wakes from both window edges and midrail from the top-low edge, VMID held there by a bench switch until the edge before SLEEP falls. | standby (held currents and gmin steps printed); pattern (two wakes), midrail | Clean-clone CI run: balance 1.64999 V at tt (slope 0.41 uS), 1.56917 V at ss (0.0043 uS: at ss the gmin steps moved it 1.7, 2.5 and 0.5 mV before settling at 1e-15), 1.73248 V at ff, 1.73246 V at fs: stable at every corner run, within 2 mV of VSTACK/2. Earlier: a free operating point needed gmin stepping and over 25 minutes (design failures); with VMID free after the operating point, the released cells drew it 40 mV (pattern) and 120 mV (midrail) off the edge before the wake, which the bench switch now prevents. |
| R9 | RST_N mid-write moved the shifter inputs under a live wordline. | RST_N gates CEN at once; half-facing signals change only at a CLK fall. | ctrl_sim (reset mid-write case); one transistor run of it | ctrl_sim: failures = 0 (the reset-mid-write case included), Icarus. The transistor run: not built yet (pending). |
| R10 | The wake budget left out a cycle (106 ns). | FORCE in one cycle, N_wake = 1, READY decoded from the next state: the first read at the second edge after SLEEP is registered. | ctrl_sim (wake cycle count); pattern wake_ns (both wakes) | ctrl_sim: "first read accepted at edge E0+2". Clean-clone CI run, pattern (longer wake): 63.68 ns at tt, 65.09 ns at ss, 62.66 ns at ff, 63.70 ns at fs. |
| R11 | 20 pF of MIM does not fit; 5 pF gives 3.6 % ripple. | `dss_decap`: 5 pF MIM over 5.5 pF MOS in each half's 2,500 um2. | midrail ripple; the drawn slice's area | midrail, clean-clone CI run: VMID within 0.82 % of VSTACK/2 from wake + 1 us at tt, ripple included (schematic). The drawn slice: not built yet (pending). |
| R12 | CI did not fit: 18 long transients. | Minutes per simulated microsecond measured; the benches cut to the budget (design failures, "The macro benches are slow; CI did not finish"). | every macro bench at tt, one ngspice thread; the clean-clone CI run | The last landing's CI run stopped at 7,200 s. Measured after the well-junction fix, five runs sharing an 8-core machine: about 15 minutes per simulated microsecond (the machine gives about 0.34 simulated us a minute in all, whether four or five run). sf ran about twice as slow as tt. Cuts: one write of standby activity; midrail 1.6 us after wake (the architecture plans 2 us or more); pattern's two wakes in one transient with one preamble, four access reads after the inverse write in place of a read of every word, without the closing write and read; the standby point from two held operating points; SPICE bypass; five runs at a time. The clean-clone CI run took 5,364 s (limit 7,200 s); its sf runs of pattern, midrail and standby reached their time limits (45, 45 and 25 minutes), so those rows are not shown at sf (pending). |
| S1 | (second review, case 1) The midrail bench's writes repeat what the cells hold, and only the bottom half's data toggle. | Each write inverts one byte of the word it writes; first the low byte with D[7:0] toggling, then the high byte; the deviation of each phase is printed and the worse one is vmid_dev_pct. | midrail (tools/stim.py, midrail) | Fixed in the bench. Clean-clone CI run: low byte / high byte flipping 0.819 / 0.768 % at tt, 0.672 / 0.645 % at ss, 0.686 / 0.625 % at ff, 0.638 / 0.613 % at fs (window from wake + 1 us: 0.2 us of the first, 0.4 us of the second). |
| S2 | (second review, case 2) Wake with the top half at its lowest voltage is held by no row. | pattern wakes twice in one transient: from the standby point with the bottom half low, and again after a second standby in which a bench switch takes VMID to the top-low edge; bit_errors is the sum over both and wake_ns the longer wake. | pattern (bit_errors_bottom_low, bit_errors_top_low, wake_bottom_low_ns, wake_top_low_ns printed) | Fixed in the bench. Clean-clone CI run: 0 bit errors on the top-low wake at tt, ss, ff, fs and in all three mismatch samples (the samples' errors are on the bottom-low wake: design failures, "Mismatch: rows 8 and 9"); top-low wake 63.18 ns at tt, 64.59 ns at ss. The failure that the first cut showed on this wake came from the well-junction models pumping VMID (design failures), not from the shifters. |
| S3 | (second review, case 3) The drawn slice had no place in the simulated macro. | `dss_slice` is instantiated once in `dss_core`; the halves hold 7 inner columns and 15 edge-column cells and bring out the edge bitlines, wordline 15 and the timer's pulses. | every macro bench netlists it (macro/dss_core.sp) | Fixed in the netlist: the slice is simulated in every macro bench; when its layout lands its extraction replaces `dss_slice` in place. |
