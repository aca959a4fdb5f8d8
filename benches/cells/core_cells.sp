* core_cells: the core-rail cells

.subckt binv a y vh vl wn=0.42 wp=0.84
* kit-device inverter for drivers and loads, standard Vt, junction areas as the xschem symbols give
xmn y a vl vl sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vh vh sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
.subckt bdrv s y vh vl
* source -> two kit inverters -> y: no ideal edge reaches a cell
x1 s sb vh vl binv wn=0.42 wp=0.84
x2 sb y vh vl binv wn=0.84 wp=1.68
.ends

vcore vc 0 {vcore}
vtop vtop 0 {vdd}
vmid vmid 0 {vdd/2}
vclk clk_s 0 pulse(0 {vcore} 10n 0.1n 0.1n 9.9n 20n)
vd d_s 0 pwl(0 {vcore} 45n {vcore} 45.1n 0 65n 0 65.1n {vcore} 105n {vcore}
+ 105.1n 0 125n 0 125.1n {vcore} 145n {vcore} 145.1n 0)
vwr wr_s 0 pwl(0 {vcore} 65n {vcore} 65.1n 0 105n 0 105.1n {vcore} 145n {vcore}
+ 145.1n 0)
ven en_s 0 pwl(0 {vcore} 125n {vcore} 125.1n 0)
vfrc frc_s 0 pwl(0 0 170.5n 0 170.6n {vcore} 180.5n {vcore} 180.6n 0)
vsn sn_s 0 pwl(0 {vcore} 190n {vcore} 190.1n 0 195n 0 195.1n {vcore} 230n {vcore}
+ 230.1n 0 235n 0 235.1n {vcore} 250n {vcore} 250.1n 0 253n 0
+ 253.1n {vcore})
vrn rn_s 0 pwl(0 {vcore} 210n {vcore} 210.1n 0 215n 0 215.1n {vcore})
vrst rst_s 0 pwl(0 {vcore} 6n {vcore} 6.1n 0 249n 0 249.1n {vcore} 256n {vcore}
+ 256.1n 0)
xdc clk_s clk vc 0 bdrv
xdd d_s d vc 0 bdrv
xdw wr_s wr vc 0 bdrv
xde en_s en vc 0 bdrv
xdf frc_s frc vc 0 bdrv
xds sn_s sn vc 0 bdrv
xdr rn_s rn vc 0 bdrv
xdt rst_s rst vc 0 bdrv

* pin registers
xffd d qd clk vc 0 dss_dff
xffw wr qw clk vc 0 dss_dff
* fgate and its two up-shifters (top and bottom half)
xfg qd en frc y vc 0 dss_fgate
xly1 y ly1 vmid vc 0 vtop vmid dss_lsh
xly2 y ly2 0 vc 0 vmid 0 dss_lsh
* write split, each output into one up-shifter
xws qd qw clk frc dt df vc 0 dss_wsplit
xlt dt lt vmid vc 0 vtop vmid dss_lsh
xlf df lf vmid vc 0 vtop vmid dss_lsh
* output latch into a 20 fF inverter
xol sn rn rst q vc 0 dss_outlat
xql q ql vc 0 binv wn=2.5 wp=4

.control
set num_threads=1
save clk d wr en frc sn rn rst qd qw y dt df q vc
tran 5p 270n
meas tran vcm find v(vc) at=1n
let vth = vcm/2
let nerr = 0
let nchk = 0
let k = 0
* registers: q at mid-phase equals the value taken at the edge
foreach t 15n 35n 75n 95n 135n
  let k = k + 1
  meas tran c$&k find v(qd) at=$t
  let nerr = nerr + (c$&k lt 0.9*vcm)
  let nchk = nchk + 1
end
foreach t 55n 115n 155n
  let k = k + 1
  meas tran c$&k find v(qd) at=$t
  let nerr = nerr + (c$&k gt 0.1*vcm)
  let nchk = nchk + 1
end
foreach t 15n 35n 55n 115n 135n
  let k = k + 1
  meas tran c$&k find v(qw) at=$t
  let nerr = nerr + (c$&k lt 0.9*vcm)
  let nchk = nchk + 1
end
foreach t 75n 95n 155n
  let k = k + 1
  meas tran c$&k find v(qw) at=$t
  let nerr = nerr + (c$&k gt 0.1*vcm)
  let nchk = nchk + 1
end
* fgate: y = d.en + frc
foreach t 15n 35n 75n 95n 175n
  let k = k + 1
  meas tran c$&k find v(y) at=$t
  let nerr = nerr + (c$&k lt 0.9*vcm)
  let nchk = nchk + 1
end
foreach t 55n 115n 135n 155n
  let k = k + 1
  meas tran c$&k find v(y) at=$t
  let nerr = nerr + (c$&k gt 0.1*vcm)
  let nchk = nchk + 1
end
* wsplit: one pulse per write, both under frc
foreach t 15n 35n 135n 175n
  let k = k + 1
  meas tran c$&k find v(dt) at=$t
  let nerr = nerr + (c$&k lt 0.9*vcm)
  let nchk = nchk + 1
end
foreach t 55n 115n 175n
  let k = k + 1
  meas tran c$&k find v(df) at=$t
  let nerr = nerr + (c$&k lt 0.9*vcm)
  let nchk = nchk + 1
end
* wsplit: no glitch from 2 ns after the previous clock fall to this clock fall, where no pulse is due
foreach t 42e-9 62e-9 82e-9 102e-9 142e-9
  let k = k + 1
  let te = $t + 18e-9
  meas tran c$&k max v(dt) from=$t to=$&te
  let nerr = nerr + (c$&k gt 0.2*vcm)
  let nchk = nchk + 1
end
foreach t 2e-9 22e-9 62e-9 82e-9 122e-9 142e-9
  let k = k + 1
  let te = $t + 18e-9
  meas tran c$&k max v(df) from=$t to=$&te
  let nerr = nerr + (c$&k gt 0.2*vcm)
  let nchk = nchk + 1
end
* output latch: rst clears, s_n sets, r_n clears, rst wins over s_n
foreach t 198n 238n
  let k = k + 1
  meas tran c$&k find v(q) at=$t
  let nerr = nerr + (c$&k lt 0.9*vcm)
  let nchk = nchk + 1
end
foreach t 8n 218n 252n 260n
  let k = k + 1
  meas tran c$&k find v(q) at=$t
  let nerr = nerr + (c$&k gt 0.1*vcm)
  let nchk = nchk + 1
end
* delays
meas tran t_ckq_r trig v(clk) val=$&vth td=69n rise=1 targ v(qd) val=$&vth td=69n rise=1
meas tran t_ckq_f trig v(clk) val=$&vth td=49n rise=1 targ v(qd) val=$&vth td=49n fall=1
meas tran t_ckdt trig v(clk) val=$&vth td=9n rise=1 targ v(dt) val=$&vth td=9n rise=1
meas tran t_dtoff trig v(clk) val=$&vth td=19n fall=1 targ v(dt) val=$&vth td=19n fall=1
meas tran t_fg trig v(qd) val=$&vth td=69n rise=1 targ v(y) val=$&vth td=69n rise=1
meas tran t_set trig v(sn) val=$&vth td=189n fall=1 targ v(q) val=$&vth td=189n rise=1
meas tran t_clr trig v(rn) val=$&vth td=209n fall=1 targ v(q) val=$&vth td=209n fall=1
let clk_to_q_rise_ns = t_ckq_r*1e9
let clk_to_q_fall_ns = t_ckq_f*1e9
let clk_to_dt_ns = t_ckdt*1e9
let clk_fall_to_dt_fall_ns = t_dtoff*1e9
let fgate_d_to_y_ns = t_fg*1e9
let outlat_set_ns = t_set*1e9
let outlat_clear_ns = t_clr*1e9
print clk_to_q_rise_ns clk_to_q_fall_ns clk_to_dt_ns clk_fall_to_dt_fall_ns fgate_d_to_y_ns outlat_set_ns outlat_clear_ns
print nchk
echo "errors = $&nerr"
.endc
.end
