* dss_wake_x: the wake controller through d_cosim
* Verilator, because an Icarus model cannot run a second analysis in one process

* output driver, about 0.1 ns into 100 fF at 1.6 V, ss
.subckt dss_wake_drv a y vcore vss
xmn1 m a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp1 m a vcore vcore sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn2 y m vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmp2 y m vcore vcore sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends dss_wake_drv

.subckt dss_wake_x clk rst_n sleep cen wen ready cen_g wr_d run frc rst_dn pon vcore vss
* inputs: logic 1 above half of vcore; 20 ps bridge delay
aadc [%vd(clk vss) %vd(rst_n vss) %vd(sleep vss) %vd(cen vss) %vd(wen vss)]
+ [d_clk d_rst_n d_sleep d_cen d_wen] dss_wake_adc
.model dss_wake_adc adc_bridge in_low={vcore/2} in_high={vcore/2} rise_delay=20p fall_delay=20p
* the controller (its .model in the deck)
avlog [d_clk d_rst_n d_sleep d_cen d_wen] [d_ready d_cen_g d_wr_d d_run d_frc d_rst_dn d_pon]
+ dss_wake_vlog
* outputs: 50 ps edges between vss and vcore
adac [d_ready d_cen_g d_wr_d d_run d_frc d_rst_dn d_pon]
+ [%vd(a_ready vss) %vd(a_cen_g vss) %vd(a_wr_d vss) %vd(a_run vss) %vd(a_frc vss) %vd(a_rst_dn vss)
+ %vd(a_pon vss)]
+ dss_wake_dac
.model dss_wake_dac dac_bridge out_low=0 out_high={vcore} out_undef={vcore/2}
+ input_load=1f t_rise=50p t_fall=50p
xdready  a_ready  ready  vcore vss dss_wake_drv
xdcen_g  a_cen_g  cen_g  vcore vss dss_wake_drv
xdwr_d   a_wr_d   wr_d   vcore vss dss_wake_drv
xdrun    a_run    run    vcore vss dss_wake_drv
xdfrc    a_frc    frc    vcore vss dss_wake_drv
xdrst_dn a_rst_dn rst_dn vcore vss dss_wake_drv
xdpon    a_pon    pon    vcore vss dss_wake_drv
.ends dss_wake_x
