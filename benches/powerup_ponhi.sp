* dilstacksram powerup bench, the top half's pon latch started high
.include ../macro/dilstacksram.sp
.include inc/wake.sp
.include inc/harness.sp
.include inc/ic_powerup.sp
.model stim d_source(input_file="$ROOT/tests/cases/powerup.vec")
vstk VSTACK_S 0 pwl(0 0 1u {vdd})
* the top half's pon latch held high (qb at VMID) by a bench switch through half the ramp,
* since at the start every top rail is at 0 V and an .ic there sets no state
vponhold ponhold 0 pwl(0 1 500n 1 501n 0)
shold_ponl xdut.xcore.xut_ponl.qb VMID ponhold 0 swhold_op
.save v(CLK) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE) i(vstk)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15) v(xdut.xcore.pont)
.control
* restore the analog trtol, because XSPICE lowers it to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 1n 1.39u 0 0.25n
meas tran vm0 find v(VMID) at=0
echo "start_vmid_v = $&vm0"
rusage all
wrdata powerup.dat v(CLK) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE) i(vstk)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
+ v(Q14) v(Q15) v(xdut.xcore.pont)
.endc
.end
