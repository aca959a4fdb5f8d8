* dilstacksram pon upset bench
.include ../macro/dilstacksram.sp
.include inc/wake.sp
.include inc/harness.sp
.include inc/ic_powerup.sp
.include inc/pon_upset_pulse.sp
.model stim d_source(input_file="$ROOT/tests/cases/pon_upset.vec")
vstk VSTACK_S 0 pwl(0 0 1u {vdd})
* the pulse into the node that holds the top half's pon, high in READY
xupset xdut.xcore.xut_ponl.q VMID upset_pulse
.save v(CLK) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE) i(vstk)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15) v(xdut.xcore.pont) v(xdut.xcore.xht.vhg)
.control
* restore the analog trtol, because XSPICE lowers it to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 1n 1.502u 0 0.25n
rusage all
wrdata pon_upset.dat v(CLK) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE) i(vstk)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15) v(xdut.xcore.pont) v(xdut.xcore.xht.vhg)
.endc
.end
