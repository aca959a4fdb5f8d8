* dilstacksram standby bench
.include ../macro/dilstacksram.sp
.include inc/wake.sp
.include inc/harness.sp
.include inc/ic_standby.sp
.model stim d_source(input_file="$ROOT/tests/cases/standby.vec")
vstk VSTACK_S 0 {vdd}
* VMID holder
.param vmid0 = {vdd/2}
vhold vh 0 {vmid0}
shold VMID vh hctl 0 swhold
.model swhold sw vt=0.5 vh=0 ron=10 roff=1e14
vhctl hctl 0 pwl(0 1 50p 1 51p 0)
.save v(VMID) v(VSTACK) v(vh) i(vstk) i(vhold)
.control
* restore the analog trtol, because XSPICE lowers it to 1
set xtrtol=7
* every plot is destroyed before the next analysis, so that a failed point leaves no vector to read
* two held points
option gmin=1e-12
tran 1p 10p
let vs0 = v(VSTACK)[0]
let hold_err = abs(v(VMID)[0] - v(vh)[0])
if hold_err > 5e-3
  echo "standby: VMID is not at the held value: failing the run"
  quit 1
end
let vh1 = v(VMID)[0]
let ih1 = -i(vhold)[0] * 1e6
echo "standby_held vmid=$&vh1 i_draw_ua=$&ih1"
set vs = "$&vs0"
set v1 = "$&vh1"
set i1 = "$&ih1"
let vhi = $vs / 2 + 0.2
set vhi = "$&vhi"
alterparam vmid0 = $vhi
destroy all
reset
option gmin=1e-12
tran 1p 10p
let hold_err = abs(v(VMID)[0] - $vhi)
if hold_err > 5e-3
  echo "standby: VMID is not at the held value: failing the run"
  quit 1
end
let vh2 = v(VMID)[0]
let ih2 = -i(vhold)[0] * 1e6
echo "standby_held vmid=$&vh2 i_draw_ua=$&ih2"
* balance and slope
let va = $v1
let ia = $i1
let g_bal = (ih2 - ia) / (vh2 - va)
if g_bal <= 0
  echo "g_bal_us = $&g_bal"
  echo "standby: the drawn current falls as VMID rises: no stable balance; failing the run"
  quit 1
end
let vbal = va - ia / g_bal
set vbal = "$&vbal"
set gbal = "$&g_bal"
echo "standby_balance gmin=1e-12 vmid=$vbal"
* gmin stepped at the balance
* settled within the held current's resolution at -40 C (about 6 pA, 4 mV at the balance) once
* gmin's own current is under a tenth of the stack's: gmin falls tenfold a step, so its own current
* is the step's change over nine; moved uses the slope at gmin 1e-12, about 2.5 times the local one
* at -40 C, so a true move may be up to 2.5 times moved
set conv = 0
set istk_prev = 1
foreach g 1e-13 1e-14 1e-15 1e-16 1e-17 1e-18
  alterparam vmid0 = $vbal
  destroy all
  reset
  option gmin=$g
  tran 1p 10p
  set ok = 0
  if length(v(VMID)) > 0
    set ok = 1
  end
  if $ok = 0
    echo "standby: the operating point at gmin $g failed: failing the run"
    quit 1
  end
  let hold_err = abs(v(VMID)[0] - $vbal)
  if hold_err > 5e-3
    echo "standby: VMID is not at the held value: failing the run"
    quit 1
  end
  let ihere = -i(vhold)[0] * 1e6
  let istk = -i(vstk)[0]
  let iprev = $istk_prev
  if istk <= 0
    echo "standby: the stack rail does not supply the leakage: not the standby state; failing the run"
    quit 1
  end
  if istk > 3 * iprev
    echo "standby: the stack current rose as gmin fell: not the standby state; failing the run"
    quit 1
  end
  let drift = abs(istk - iprev) / (9 * istk)
  let vnew = $vbal - ihere / $gbal
  let moved = abs(vnew - $vbal)
  let ina = istk * 1e9
  echo "standby_op gmin=$g vmid=$&vnew moved=$&moved i_stack_na=$&ina drift=$&drift"
  set istk_prev = "$&istk"
  set vbal = "$&vnew"
  set glast = $g
  if moved < 5e-3
    if drift < 0.1
      set conv = 1
      break
    end
  end
end
echo "op_gmin_settled = $conv"
if $conv = 0
  echo "the standby point did not settle: failing the run"
  quit 1
end
* free from the balance
alterparam vmid0 = $vbal
destroy all
reset
option gmin=$glast
tran 1n 200n 0 0.25n
meas tran sb_istk avg i(vstk) from=100n to=200n
meas tran sb_vbot_min min v(VMID) from=1n to=200n
meas tran sb_vbot_max max v(VMID) from=1n to=200n
let vtop = v(VSTACK) - v(VMID)
meas tran sb_vtop_min min vtop from=1n to=200n
meas tran sb_vtop_max max vtop from=1n to=200n
let vb_bot = $vbal
let vb_top = $vs - $vbal
let i_ua = -sb_istk * 1e6
let vmin = sb_vbot_min
if sb_vtop_min < vmin
  let vmin = sb_vtop_min
end
if vb_bot < vmin
  let vmin = vb_bot
end
if vb_top < vmin
  let vmin = vb_top
end
let vmax = sb_vbot_max
if sb_vtop_max > vmax
  let vmax = sb_vtop_max
end
if vb_bot > vmax
  let vmax = vb_bot
end
if vb_top > vmax
  let vmax = vb_top
end
echo "vmid_bal_v = $vbal"
echo "g_bal_us = $gbal"
echo "i_stack_ua = $&i_ua"
echo "v_half_min_v = $&vmin"
echo "v_half_max_v = $&vmax"
.endc
.end
