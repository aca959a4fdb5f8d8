* pgate_wake: one half's standby gate opening and closing (dss_half between vhalf and ground,
* every other input low as in STANDBY, its cells holding the checkerboard). pon starts low, so the
* transient's operating point is the gated state (vhg at its leakage level); pon rises at 5 ns
* through a kit inverter on the half's rails (about 100 ps), as its up-shifter drives it, and falls
* at 45 ns. Prints the time from pon's rise to vhg within 5 % and 1 % of vh and to the clamps'
* release (cn at half of vh), the highest level of every gated output (wordlines, wlen, pre_n,
* saen, sadone, wen) over the whole run, and the peak and total charge drawn from vh while the
* rail returns. Run: make pgate-wake (the kit's models of
* the corner, the leaf netlists, dss_array, dss_half and the cells' .ic lines in front).
.options klu
* the gated rail's first guess at the low rail (without it the operating point steps gmin)
.nodeset v(xh.vhg)=0
vh vh 0 {vhalf}
vpi pi 0 pwl(0 {vhalf} 5n {vhalf} 5.1n 0 45n 0 45.1n {vhalf})
xpp pon pi vh vh sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpn pon pi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xh vh 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ otn0 ofn0 otn1 ofn1 otn2 ofn2 otn3 ofn3 otn4 ofn4 otn5 ofn5 otn6 ofn6
+ ble blbe wle pre_n saen sadone wen pon dss_half
.control
tran 10p 80n
let vhv = v(vh)[0]
let th = vhv / 2
let v95 = 0.95 * vhv
let v99 = 0.99 * vhv
meas tran t_pon when v(pon)=th rise=1
meas tran t_95 when v(xh.vhg)=v95 rise=1
meas tran t_99 when v(xh.vhg)=v99 rise=1
meas tran t_cn when v(xh.xpg.cn)=th fall=1
meas tran vhg0 find v(xh.vhg) at=4n
meas tran vhg_end find v(xh.vhg) at=80n
let gmax = 0
foreach n xh.wl0 xh.wl1 xh.wl2 xh.wl3 xh.wl4 xh.wl5 xh.wl6 xh.wl7 xh.wl8 xh.wl9 xh.wl10 xh.wl11 xh.wl12 xh.wl13 xh.wl14 wle xh.wlen pre_n saen sadone wen
  let vmax = maximum(v($n))
  if vmax > gmax
    let gmax = vmax
  end
end
meas tran ipk min i(vh) from=5n to=45n
meas tran qwake integ i(vh) from=5n to=45n
let t_rail95_ns = (t_95 - t_pon) * 1e9
let t_rail99_ns = (t_99 - t_pon) * 1e9
let t_clamp_ns = (t_cn - t_pon) * 1e9
let i_peak_ma = -ipk * 1e3
let q_wake_pc = -qwake * 1e12
echo "v_half = $&vhv"
echo "vhg_gated_v = $&vhg0"
echo "t_rail95_ns = $&t_rail95_ns"
echo "t_rail99_ns = $&t_rail99_ns"
echo "t_clamp_off_ns = $&t_clamp_ns"
echo "gated_out_max_v = $&gmax"
echo "i_peak_ma = $&i_peak_ma"
echo "q_wake_pc = $&q_wake_pc"
echo "vhg_after_close_v = $&vhg_end"
.endc
.end
