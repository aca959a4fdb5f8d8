* lsh_down: dss_lsh from a half to the core rail

.subckt binv a y vh vl wn=0.42 wp=0.84
* kit-device inverter for drivers and loads, standard Vt, junction areas as the xschem symbols give
xmn y a vl vl sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vh vh sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
.subckt bdrvl a y vh vl
* source-rail driver of a half: SA output stage, lvt pull-up for a 1.3 V half
x1 a ab vh vl binv wn=0.42 wp=0.84
xmn y ab vl vl sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*1.13} ps={2*1.13}
xmp y ab vh vh sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad={1.68*0.29} as={1.68*0.29} pd={2*1.97} ps={2*1.97}
.ends

* excursion of VMID and of the core rail: +100 mV, -100 mV with the input high, again with it low
vmov mv 0 pwl(0 0 100n 0 102n 0.1 200n 0.1 202n -0.1 280n -0.1 282n 0 350n 0 352n 0.1 420n 0.1 422n -0.1 480n -0.1 482n 0)
vcore vc 0 {vcore}
bdh_top dh_top 0 v={vcore} + v(mv)
bdh_flr dh_flr 0 v={vcore} + v(mv)
bcl cl 0 v={vcore} + v(mv)
vsh_top sh_top 0 {vdd}
bsl_top sl_top 0 v={vdd/2} + v(mv)
bsh_flr sh_flr 0 v=1.3 + v(mv)
vsl_flr sl_flr 0 0

* input, as a 0/1 waveform u scaled onto each half's rails before two kit inverters (bdrvl)
vu u 0 pwl(0 1 15n 1 15.1n 0 25n 0 25.1n 1 35n 1 35.1n 0 45n 0 45.1n 1 55n 1 55.1n 0 65n 0 65.1n 1
+ 75n 1 75.1n 0 85n 0 85.1n 1 300n 1 300.1n 0 500n 0 500.1n 1)
bs_top s_top 0 v=v(sl_top) + v(u)*v(sh_top,sl_top)
bs_flr s_flr 0 v=v(sl_flr) + v(u)*v(sh_flr,sl_flr)
xd_top s_top in_top sh_top sl_top bdrvl
xd_flr s_flr in_flr sh_flr sl_flr bdrvl
* rst on the core rail, high until 8 ns
vr rs 0 pwl(0 {vcore} 8n {vcore} 8.1n 0)
xr1 rs rsb cl 0 binv
xr2 rsb rst cl 0 binv wn=0.84 wp=1.68

xtop in_top o_top rst sh_top sl_top dh_top 0 dss_lsh
xflr in_flr o_flr rst sh_flr sl_flr dh_flr 0 dss_lsh
* loads: an output-latch input (about 5 fF), through 0 V ammeters, on their own core supply
vml_top o_top ol_top 0
vml_flr o_flr ol_flr 0
xl_top ol_top lt cl 0 binv wn=0.84 wp=1.68
xl_flr ol_flr lf cl 0 binv wn=0.84 wp=1.68

* keepers start opposite their (high) input
.ic v(xtop.x)=0 v(xtop.xb)={vcore} v(xflr.x)=0 v(xflr.xb)={vcore}

.control
set num_threads=1
save in_top in_flr o_top o_flr sh_top sl_top sh_flr sl_flr dh_top dh_flr rst i(bdh_top) i(bdh_flr) i(vml_top) i(vml_flr)
tran 5p 530n
let nerr = 0
let nchk = 0
foreach c top flr
  let k = 0
  * expected high (6 ns: rst holds it there)
  foreach t 6n 13n 33n 53n 73n 95n 150n 190n 250n 295n 520n
    let k = k + 1
    meas tran h$&k$c find v(o_$c) at=$t
    meas tran sh$&k$c find v(dh_$c) at=$t
    let nerr = nerr + (h$&k$c lt 0.9*sh$&k$c)
    let nchk = nchk + 1
  end
  foreach t 23n 43n 63n 83n 320n 340n 400n 440n 499n
    let k = k + 1
    meas tran l$&k$c find v(o_$c) at=$t
    meas tran sl$&k$c find v(dh_$c) at=$t
    let nerr = nerr + (l$&k$c gt 0.1*sl$&k$c)
    let nchk = nchk + 1
  end
  * delays at the third pulse: input at its half's mid-swing, out at vcore/2
  let id_$c = v(in_$c) - v(sl_$c)
  let sd_$c = v(sh_$c) - v(sl_$c)
  meas tran sw_$c find sd_$c at=54n
  meas tran vc_$c find v(dh_$c) at=54n
  let vhalf = sw_$c/2
  let vthc = vc_$c/2
  meas tran tf_$c trig id_$c val=$&vhalf td=54n fall=1 targ v(o_$c) val=$&vthc td=54n fall=1
  meas tran tr_$c trig id_$c val=$&vhalf td=64n rise=1 targ v(o_$c) val=$&vthc td=64n rise=1
  meas tran ql_$c integ i(vml_$c) from=64n to=74n
end
meas tran qf_top integ i(bdh_top) from=54n to=64n
meas tran qr_top integ i(bdh_top) from=64n to=74n
meas tran qf_flr integ i(bdh_flr) from=54n to=64n
meas tran qr_flr integ i(bdh_flr) from=64n to=74n
let tf_top_ns = tf_top*1e9
let tr_top_ns = tr_top*1e9
let tf_flr_ns = tf_flr*1e9
let tr_flr_ns = tr_flr*1e9
let q_fall_top_fc = -qf_top*1e15
let q_rise_top_fc = -qr_top*1e15
let q_fall_flr_fc = -qf_flr*1e15
let q_rise_flr_fc = -qr_flr*1e15
let cload_top_ff = ql_top/vc_top*1e15
let q_own_top_fc = q_rise_top_fc + q_fall_top_fc - ql_top*1e15
let q_own_flr_fc = q_rise_flr_fc + q_fall_flr_fc - ql_flr*1e15
print tf_top_ns tr_top_ns tf_flr_ns tr_flr_ns
print q_fall_top_fc q_rise_top_fc q_fall_flr_fc q_rise_flr_fc cload_top_ff q_own_top_fc q_own_flr_fc
print nchk
echo "errors = $&nerr"
.endc
.end
