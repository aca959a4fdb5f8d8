* pon_cross: the top half's pon from the core rail into its latch, with upsets in READY
.include ../../macro/dss_wires.sp

vcore vc 0 {vcore}
vclk clk 0 pulse(0 {vcore} 2n 0.1n 0.1n 9.9n 20n)
* pon from the fall at 52 ns to the fall at 292 ns, 1.1 ns late as the controller's
vpon pon 0 pwl(0 0 53.1n 0 53.2n {vcore} 293.1n {vcore} 293.2n 0)
* the half at vdd/2 (top) and at its 1.3 V floor (flr)
vdh dh 0 {vdd}
vdl_top dl_top 0 {vdd/2}
vdl_flr dl_flr 0 {vdd-1.3}

.subckt ponx clk pon pont vc vh vl
xg clk pon 0 pons vc 0 dss_fgate
xr pon ponr clk vc 0 dss_dff
xs pons pst vl vc 0 vh vl dss_lsh
xc ponr prt pst vc 0 vh vl dss_lsh
xl pst prt pont vh vl dss_ponlat
cwg pons 0 {w_wp_core}
cwr ponr 0 {w_wp_core}
cws pst vl {w_dn_out}
cwc prt vl {w_dn_out}
cwp pont vl {w_up_out}
* the standby gate's pd inverter and cn NAND
xmn pd pont vl vl sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp pd pont vh vh sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc cn pont vh vh sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xtop clk pon pont_top vc dh dl_top ponx
xflr clk pon pont_flr vc dh dl_flr ponx

* upsets, 300 uA for 1 ns with CLK low: the latch's q at 134 ns, the clear shifter's keeper at 174 ns
.subckt upset a b t0=0
iup a b pwl(0 0 {t0} 0 {t0+0.1n} 300u {t0+1.1n} 300u {t0+1.2n} 0)
.ends
xuq_top xtop.xl.q dl_top upset t0=134n
xuc_top xtop.xc.x dl_top upset t0=174n
xuq_flr xflr.xl.q dl_flr upset t0=134n
xuc_flr xflr.xc.x dl_flr upset t0=174n

.control
tran 0.02n 330n
foreach c top flr
  let h = v(dh) - v(dl_$c)
  let p = (v(pont_$c) - v(dl_$c)) / h
  meas tran set_$c when p=0.9 rise=1
  meas tran qmin_$c min p from=134.1n to=140n
  meas tran qback_$c when p=0.9 rise=2
  meas tran cmin_$c min p from=174.1n to=180n
  meas tran cback_$c when p=0.9 rise=3
  meas tran clr_$c when p=0.1 fall=3
  let t_set = (set_$c - 62n) * 1e9
  let t_qback = (qback_$c - 134.1n) * 1e9
  let t_cback = (cback_$c - 174.1n) * 1e9
  let t_clr = (clr_$c - 302n) * 1e9
  let q_min = qmin_$c
  let c_min = cmin_$c
  echo "t_set_ns_$c = $&t_set"
  echo "pon_min_q_upset_$c = $&q_min"
  echo "t_upset_q_back_ns_$c = $&t_qback"
  echo "pon_min_clear_upset_$c = $&c_min"
  echo "t_upset_clear_back_ns_$c = $&t_cback"
  echo "t_clear_ns_$c = $&t_clr"
end
.endc
.end
