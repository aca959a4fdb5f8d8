* dilstacksram midrail bench (rows midrail, stack_current)
* The checkerboard is held in standby with VMID at the standby window's other edge, the top half
* low: VMID = min(VSTACK - 1.3 V, 1.95 V) (design review R8). After the preamble (the controller
* to STANDBY) and wake, reads and writes alternate at 50 MHz for 2.6 us. Every write inverts one
* byte of the word it writes, so cells flip on every write: the low byte (bottom half) for the
* first 1.6 us, with D[7:0] toggling on every cycle, reads included, and D[15:8] static (design
* review R2); then the high byte (top half) for 1.0 us (the second review, case 1).
* Sequence: tools/stim.py (midrail); vectors: tests/cases/midrail.vec.
* Figures (benches/post/macro.py): vmid_dev_pct, the largest deviation of VMID from VSTACK/2 from
* wake + 1 us to the end (and for each flipping half), i_stack_ua, the mean stack-rail current
* over whole read/write pairs in that window, bit_errors, v_half_max_v. Schematic netlists.
.include ../macro/dilstacksram.sp
.include inc/harness.sp
.include inc/nodeset_checker.sp
.model stim d_source(input_file="$ROOT/tests/cases/midrail.vec")
vstk VSTACK_S 0 {vdd}
* The standby point: VMID held by .ic through the operating point only, then free.
.param vmid0 = {min(vdd - 1.3, 1.95)}
.ic v(VMID)={vmid0}
.save v(CLK) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE) i(vstk)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15) v(xdut.xcore.xhb.xarr.xc0_1.q) v(xdut.xcore.xhb.xarr.xc0_1.qb)
+ v(xdut.xcore.xht.xarr.xc1_0.q) v(xdut.xcore.xht.xarr.xc1_0.qb)
.control
op
let vm0 = v(VMID)
echo "op_vmid_v = $&vm0"
* the start state is checked: two cells of each half on the right side (word 0 bit 1 holds a 1,
* word 1 bit 9 a 0), else the run fails
let c_b = v(xdut.xcore.xhb.xarr.xc0_1.q) - v(xdut.xcore.xhb.xarr.xc0_1.qb)
let c_t = v(xdut.xcore.xht.xarr.xc1_0.q) - v(xdut.xcore.xht.xarr.xc1_0.qb)
echo "op_cell_b_v = $&c_b"
echo "op_cell_t_v = $&c_t"
if c_b < 0.5
  echo "start state: bottom cell wrong"
  quit 1
end
if c_t > -0.5
  echo "start state: top cell wrong"
  quit 1
end
set wr_singlescale
set wr_vecnames
tran 1n 2.89u
rusage totaltime
wrdata midrail.dat v(CLK) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE) i(vstk)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15)
.endc
.end
