* dilstacksram pattern bench (rows pattern_tt, pattern, pattern_mc, access, wake)
* Two runs from the same vectors. Run A wakes with the top half low (VMID = min(VSTACK - 1.3 V,
* 1.95 V)) and stops after the first read of all words (the second review, case 2). Run B holds
* the checkerboard in standby with the bottom half low (VMID = max(1.3 V, VSTACK - 1.95 V), design
* review R8) and goes through the whole sequence. In both the controller is brought to STANDBY
* by a fast-clocked preamble that the halves do not see. Then, at 50 MHz: STANDBY with pin
* activity (writes that must reach no half), wake (SLEEP falls 0.5 ns after an edge, the worst
* case), a write that READY low must refuse, read all, write the inverse, read all, write the
* checkerboard, read all. Sequence: tools/stim.py (pattern); vectors: tests/cases/pattern.vec.
* Figures (benches/post/macro.py): bit_errors (both runs summed), t_access_ns over run B's reads
* from 1 us after wake, all 16 bits at Q (worst bit named), wake_ns from SLEEP's fall to the
* first read valid at Q (the longer of the two runs), v_half_max_v. Schematic netlists.
.include ../macro/dilstacksram.sp
.include inc/harness.sp
.include inc/ic_checker.sp
.model stim d_source(input_file="$ROOT/tests/cases/pattern.vec")
vstk VSTACK_S 0 {vdd}
* The standby point: VMID and every cell held by .ic through the transient's operating point
* only (inc/ic_checker.sp, cells at their half's rails), then free.
.param edge_b = 0
.param vmid0 = {edge_b > 0.5 ? max(1.3, vdd - 1.95) : min(vdd - 1.3, 1.95)}
.ic v(VMID)={vmid0}
.save v(CLK) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE) i(vstk)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15) v(xdut.xcore.xhb.xarr.xc0_1.q) v(xdut.xcore.xhb.xarr.xc0_1.qb)
+ v(xdut.xcore.xht.xarr.xc1_0.q) v(xdut.xcore.xht.xarr.xc1_0.qb)
.control
* XSPICE lowers trtol from its default 7 to 1 for the whole circuit when an 'A' device is present;
* the A devices here are the stimulus, bridges and controller, with explicit edges and delays, so
* the analog default stands (about 3x fewer time points; docs/failures.md).
set xtrtol=7
set wr_singlescale
set wr_vecnames
* The start state is checked inside the transient: at 245 ns, in STANDBY after the pin activity
* and before SLEEP falls, two cells of each half must still hold what they were started with
* (word 0 bit 1 a 1, word 1 bit 9 a 0: q - qb above 0.5 V, below -0.5 V), else the run fails.
* ---- run A: top half low, wake and the first read of every word
tran 1n 650n
meas tran vm_a find v(VMID) at=0
let dcb_a = v(xdut.xcore.xhb.xarr.xc0_1.q) - v(xdut.xcore.xhb.xarr.xc0_1.qb)
let dct_a = v(xdut.xcore.xht.xarr.xc1_0.q) - v(xdut.xcore.xht.xarr.xc1_0.qb)
meas tran cb_a find dcb_a at=245n
meas tran ct_a find dct_a at=245n
echo "start_a_vmid_v = $&vm_a"
if cb_a < 0.5
  echo "start state, run A: bottom cell lost its value"
  quit 1
end
if ct_a > -0.5
  echo "start state, run A: top cell lost its value"
  quit 1
end
wrdata pattern_a.dat v(CLK) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE) i(vstk)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15)
rusage totaltime
destroy all
* ---- run B: bottom half low, the whole sequence
alterparam edge_b = 1
reset
tran 1n 1.95u
meas tran vm_b find v(VMID) at=0
let dcb_b = v(xdut.xcore.xhb.xarr.xc0_1.q) - v(xdut.xcore.xhb.xarr.xc0_1.qb)
let dct_b = v(xdut.xcore.xht.xarr.xc1_0.q) - v(xdut.xcore.xht.xarr.xc1_0.qb)
meas tran cb_b find dcb_b at=245n
meas tran ct_b find dct_b at=245n
echo "start_b_vmid_v = $&vm_b"
if cb_b < 0.5
  echo "start state, run B: bottom cell lost its value"
  quit 1
end
if ct_b > -0.5
  echo "start state, run B: top cell lost its value"
  quit 1
end
wrdata pattern.dat v(CLK) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE) i(vstk)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15)
rusage totaltime
.endc
.end
