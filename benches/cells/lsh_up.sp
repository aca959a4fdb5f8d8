* lsh_up: dss_lsh from the core rail into a half

.subckt binv a y vh vl wn=0.84 wp=1.68
* kit-device inverter for drivers and loads, standard Vt, junction areas as the xschem symbols give
xmn y a vl vl sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vh vh sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
.subckt bload a vh vl
* next stage of an up-shifter: about 25 fF of gate (decoder inputs, timer, write drivers)
xmn y a vl vl sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*6.29} ps={2*6.29}
xmp y a vh vh sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad={7*0.29} as={7*0.29} pd={2*7.29} ps={2*7.29}
.ends

vcore vc 0 {vcore}
* VMID excursion: +100 mV, -100 mV while the input is low, +100 mV, -100 mV while it is high
vmov mv 0 pwl(0 0 100n 0 102n 0.1 200n 0.1 202n -0.1 280n -0.1 282n 0 350n 0 352n 0.1 420n 0.1 422n -0.1 480n -0.1 482n 0)
bdl_top dl_top 0 v={vdd/2} + v(mv)
vdh_top dh_top 0 {vdd}
vdl_flr dl_flr_s 0 {vdd-1.3}
bdl_flr dl_flr 0 v=v(dl_flr_s) + v(mv)
vdh_flr dh_flr 0 {vdd}
vdl_bot dl_bot 0 0
vdl_hi dl_hi_s 0 {vdd-1.95}
bdl_hi dl_hi 0 v=v(dl_hi_s) + v(mv)
vdh_hi dh_hi 0 {vdd}
bdh_bot dh_bot 0 v={vdd/2} + v(mv)
* the loads' own supplies, so that dh_* carries the shifter alone
bdhl_top dhl_top 0 v=v(dh_top)
bdhl_flr dhl_flr 0 v=v(dh_flr)
bdhl_bot dhl_bot 0 v=v(dh_bot)
bdhl_hi dhl_hi 0 v=v(dh_hi)

* input: 10 ns pulses at 5, 25, 45, 65 ns, then low to 300 ns, high to 500 ns
vstim s 0 pwl(0 0 5n 0 5.1n {vcore} 15n {vcore} 15.1n 0 25n 0 25.1n {vcore} 35n {vcore} 35.1n 0
+ 45n 0 45.1n {vcore} 55n {vcore} 55.1n 0 65n 0 65.1n {vcore} 75n {vcore} 75.1n 0
+ 300n 0 300.1n {vcore} 500n {vcore} 500.1n 0)
xdrv1 s sb vc 0 binv wn=0.42 wp=0.84
xdrv2 sb in vc 0 binv wn=0.84 wp=1.68

* rst of an up-shifter is tied to its dl
xtop in o_top dl_top vc 0 dh_top dl_top dss_lsh
xflr in o_flr dl_flr vc 0 dh_flr dl_flr dss_lsh
xbot in o_bot dl_bot vc 0 dh_bot dl_bot dss_lsh
xhi in o_hi dl_hi vc 0 dh_hi dl_hi dss_lsh
* loads, through 0 V ammeters
vml_top o_top ol_top 0
vml_flr o_flr ol_flr 0
vml_bot o_bot ol_bot 0
vml_hi o_hi ol_hi 0
xl_top ol_top dhl_top dl_top bload
xl_flr ol_flr dhl_flr dl_flr bload
xl_bot ol_bot dhl_bot dl_bot bload
xl_hi ol_hi dhl_hi dl_hi bload

* keepers start opposite their (low) input
.ic v(xtop.x)={vdd} v(xtop.xb)={vdd/2} v(xflr.x)={vdd} v(xflr.xb)={vdd-1.3} v(xbot.x)={vdd/2} v(xbot.xb)=0 v(xhi.x)={vdd} v(xhi.xb)={vdd-1.95}

.control
set num_threads=1
save in o_top o_flr o_bot o_hi dh_top dl_top dh_flr dl_flr dh_bot dl_bot dh_hi dl_hi vc i(vdh_hi) i(vml_hi) i(vdh_top) i(vdh_flr) i(bdh_bot) i(vml_top) i(vml_flr) i(vml_bot)
tran 5p 530n
meas tran vcm find v(vc) at=1n
let vth = vcm/2
let nerr = 0
let nchk = 0
foreach c top flr bot hi
  let k = 0
  let od_$c = v(o_$c) - v(dl_$c)
  let rd_$c = v(dh_$c) - v(dl_$c)
  * expected high
  foreach t 13n 33n 53n 73n 320n 340n 400n 440n 499n
    let k = k + 1
    meas tran h$&k$c find od_$c at=$t
    meas tran sh$&k$c find rd_$c at=$t
    let nerr = nerr + (h$&k$c lt 0.9*sh$&k$c)
    let nchk = nchk + 1
  end
  * expected low (the first check is before any edge: the keeper may still be wrong there, so none)
  foreach t 23n 43n 63n 95n 150n 190n 250n 295n 520n
    let k = k + 1
    meas tran l$&k$c find od_$c at=$t
    meas tran sl$&k$c find rd_$c at=$t
    let nerr = nerr + (l$&k$c gt 0.1*sl$&k$c)
    let nchk = nchk + 1
  end
  * delays at the third pulse
  meas tran sw_$c find rd_$c at=44n
  meas tran ql_$c integ i(vml_$c) from=44n to=54n
  let vhalf = sw_$c/2
  meas tran tr_$c trig v(in) val=$&vth td=44n rise=1 targ od_$c val=$&vhalf td=44n rise=1
  meas tran tf_$c trig v(in) val=$&vth td=54n fall=1 targ od_$c val=$&vhalf td=54n fall=1
end
* charge from dh per edge (third pulse: rise at 45 ns, fall at 55 ns), load charge included
meas tran qr_top integ i(vdh_top) from=44n to=54n
meas tran qf_top integ i(vdh_top) from=54n to=64n
meas tran qr_flr integ i(vdh_flr) from=44n to=54n
meas tran qf_flr integ i(vdh_flr) from=54n to=64n
meas tran qr_bot integ i(bdh_bot) from=44n to=54n
meas tran qf_bot integ i(bdh_bot) from=54n to=64n
meas tran qr_hi integ i(vdh_hi) from=44n to=54n
meas tran qf_hi integ i(vdh_hi) from=54n to=64n
let tr_top_ns = tr_top*1e9
let tf_top_ns = tf_top*1e9
let tr_flr_ns = tr_flr*1e9
let tf_flr_ns = tf_flr*1e9
let tr_bot_ns = tr_bot*1e9
let tf_bot_ns = tf_bot*1e9
let tr_hi_ns = tr_hi*1e9
let tf_hi_ns = tf_hi*1e9
let q_rise_top_fc = -qr_top*1e15
let q_fall_top_fc = -qf_top*1e15
let q_rise_flr_fc = -qr_flr*1e15
let q_fall_flr_fc = -qf_flr*1e15
let q_rise_bot_fc = -qr_bot*1e15
let q_fall_bot_fc = -qf_bot*1e15
let q_rise_hi_fc = -qr_hi*1e15
let q_fall_hi_fc = -qf_hi*1e15
let cload_top_ff = ql_top/sw_top*1e15
let q_own_top_fc = q_rise_top_fc + q_fall_top_fc - ql_top*1e15
let q_own_flr_fc = q_rise_flr_fc + q_fall_flr_fc - ql_flr*1e15
let q_own_bot_fc = q_rise_bot_fc + q_fall_bot_fc - ql_bot*1e15
let q_own_hi_fc = q_rise_hi_fc + q_fall_hi_fc - ql_hi*1e15
print tr_top_ns tf_top_ns tr_flr_ns tf_flr_ns tr_bot_ns tf_bot_ns tr_hi_ns tf_hi_ns
print q_rise_top_fc q_fall_top_fc q_rise_flr_fc q_fall_flr_fc q_rise_bot_fc q_fall_bot_fc q_rise_hi_fc q_fall_hi_fc
print cload_top_ff q_own_top_fc q_own_flr_fc q_own_bot_fc q_own_hi_fc
print nchk
echo "errors = $&nerr"
.endc
.end
