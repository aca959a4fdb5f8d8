* dilstacksram restop bench: the macro's operating point at rest, for tools/gen_nodeset.py
.include ../macro/dilstacksram.sp
.include inc/harness.sp
.include inc/ic_checker.sp
.include inc/nodeset_rest.sp
.model stim d_source(input_file="$ROOT/tests/cases/pattern.vec")
vstk VSTACK_S 0 {vdd}
.param vmid0 = {max(1.3, vdd - 1.95)}
.param vmid_top_low = {min(vdd - 1.3, 1.95)}
.ic v(VMID)={vmid0}
sforce VMID vf fctl 0 swforce
.model swforce sw vt=0.5 vh=0 ron=500 roff=1e14
.include inc/pattern_force.sp
.save v(VMID)
.control
set xtrtol=7
tran 1p 2p
meas tran restop_vmid_v find v(VMID) at=0
rusage all
.endc
.end
