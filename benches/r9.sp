* dilstacksram r9 bench: RST_N asserted in the middle of a write (design review R9)
.include ../macro/dilstacksram.sp
.include inc/wake_pu4.sp
.include inc/harness.sp
.include inc/ic_checker.sp
.model stim d_source(input_file="$ROOT/tests/cases/r9.vec")
vstk VSTACK_S 0 {vdd}
.param vmid0 = {vdd/2}
* bench switch: VMID held at the middle until the edge before SLEEP falls
sforce VMID vf fctl 0 swforce
.model swforce sw vt=0.5 vh=0 ron=100 roff=1e14
.include inc/r9_force.sp
.save v(CLK) v(RST_N) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE)
.include inc/r9_save.sp
.control
* restore the analog trtol, because XSPICE lowers it to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 1n 217n 0 0.25n
wrdata r9.dat v(CLK) v(RST_N) v(SLEEP) v(READY) v(VMID) v(VSTACK) v(VCORE)
linearize
wrdata r9_cells.dat all
rusage all
.endc
.end
