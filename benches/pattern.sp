* dilstacksram pattern bench
.include ../macro/dilstacksram.sp
.include inc/wake_pu4.sp
.include inc/harness.sp
.include inc/ic_checker.sp
.model stim d_source(input_file="$ROOT/tests/cases/pattern.vec")
vstk VSTACK_S 0 {vdd}
* standby point
.param vmid0 = {max(1.3, vdd - 1.95)}
.param vmid_top_low = {min(vdd - 1.3, 1.95)}
* bench switch on VMID
sforce VMID vf fctl 0 swforce
.model swforce sw vt=0.5 vh=0 ron=100 roff=1e14
.include inc/pattern_force.sp
.save v(CLK) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE) i(vstk)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15) v(xdut.xcore.xhb.xarr.xc0_1.q) v(xdut.xcore.xhb.xarr.xc0_1.qb)
+ v(xdut.xcore.xht.xarr.xc1_0.q) v(xdut.xcore.xht.xarr.xc1_0.qb)
+ v(xdut.xcore.xhb.xpg.pd) v(xdut.xcore.xhb.xpg.cn) v(xdut.xcore.xht.xpg.pd) v(xdut.xcore.xht.xpg.cn)
.control
* restore the analog trtol, because XSPICE lowers it to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 1n 1.34u 0 0.25n
meas tran vm0 find v(VMID) at=0
let dcb = v(xdut.xcore.xhb.xarr.xc0_1.q) - v(xdut.xcore.xhb.xarr.xc0_1.qb)
let dct = v(xdut.xcore.xht.xarr.xc1_0.q) - v(xdut.xcore.xht.xarr.xc1_0.qb)
meas tran cb find dcb at=55n
meas tran ct find dct at=55n
echo "start_vmid_v = $&vm0"
* start state, at 55 ns in standby
if cb < 0.5
  echo "start state: bottom cell lost its value"
  quit 1
end
if ct > -0.5
  echo "start state: top cell lost its value"
  quit 1
end
wrdata pattern.dat v(CLK) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE) i(vstk)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15)
wrdata gates.dat v(VMID) v(VSTACK) v(xdut.xcore.xhb.xpg.pd) v(xdut.xcore.xhb.xpg.cn)
+ v(xdut.xcore.xht.xpg.pd) v(xdut.xcore.xht.xpg.cn)
rusage all
.endc
.end
