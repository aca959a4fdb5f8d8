* dilstacksram standby bench (rows standby_current, standby_half)
* Retention standby holding the checkerboard. The controller is held in reset, which drives every
* half-facing signal to the same rest as STANDBY (half clocks low, every up-shifter input low; only
* the core-side reset of the down-shifters differs, which the stack rail does not feed); CLK runs
* and the pins write, which must reach no half. Tests/cases/standby.vec (tools/stim.py, standby).
* The operating point has no nodeset or .ic on VMID: gmin is lowered a decade at a time until VMID
* moves less than 1 mV (design review R8); each step is printed, and a point that does not settle
* by gmin = 1e-18 fails the bench. Each step is the operating point of a 10 ps transient, because
* a standalone `op` ignores .ic: the cells and up-shifter keepers are held there only at nodes
* whose rail does not depend on VMID (inc/ic_standby.sp; nodesets alone let gmin stepping settle
* every cell at q = qb). Then 200 ns of transient from the last point, everything free.
* Figures: i_stack_ua (mean over the last 100 ns), v_half_min_v and v_half_max_v (the operating
* point and the transient). Schematic netlists. Only the checkerboard is run: the 6T cell is
* symmetric, so the data pattern moves the leakage of a half little (a later candidate list
* belongs to the pending rows).
.include ../macro/dilstacksram.sp
.include inc/harness.sp
.include inc/ic_standby.sp
.model stim d_source(input_file="$ROOT/tests/cases/standby.vec")
vstk VSTACK_S 0 {vdd}
.save v(VMID) v(VSTACK) i(vstk)
.control
* XSPICE lowers trtol from its default 7 to 1 for the whole circuit when an 'A' device is present;
* the A devices here are the stimulus, bridges and controller, with explicit edges and delays, so
* the analog default stands (about 3x fewer time points; docs/failures.md).
set xtrtol=7
set prev = 100
set conv = 0
foreach g 1e-12 1e-13 1e-14 1e-15 1e-16 1e-17 1e-18
  option gmin=$g
  tran 1p 10p
  let vnow = v(VMID)[0]
  let dv = abs(vnow - $prev)
  echo "standby_op gmin=$g vmid=$&vnow moved=$&dv"
  set prev = "$&vnow"
  if dv < 1e-3
    set conv = 1
    break
  end
  destroy all
end
echo "op_gmin_settled = $conv"
if $conv = 0
  echo "the standby point did not settle: failing the run"
  quit 1
end
let vop = v(VMID)[0]
let vop_top = v(VSTACK)[0] - v(VMID)[0]
set vop = "$&vop"
set vop_top = "$&vop_top"
tran 1n 200n
meas tran sb_istk avg i(vstk) from=100n to=200n
meas tran sb_vbot_min min v(VMID) from=0 to=200n
meas tran sb_vbot_max max v(VMID) from=0 to=200n
let vtop = v(VSTACK) - v(VMID)
meas tran sb_vtop_min min vtop from=0 to=200n
meas tran sb_vtop_max max vtop from=0 to=200n
let i_ua = -sb_istk * 1e6
let vmin = sb_vbot_min
if sb_vtop_min < vmin
  let vmin = sb_vtop_min
end
if $vop < vmin
  let vmin = $vop
end
if $vop_top < vmin
  let vmin = $vop_top
end
let vmax = sb_vbot_max
if sb_vtop_max > vmax
  let vmax = sb_vtop_max
end
if $vop > vmax
  let vmax = $vop
end
if $vop_top > vmax
  let vmax = $vop_top
end
echo "i_stack_ua = $&i_ua"
echo "v_half_min_v = $&vmin"
echo "v_half_max_v = $&vmax"
echo "op_vmid_v = $vop"
.endc
.end
