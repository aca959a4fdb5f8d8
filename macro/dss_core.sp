* dss_core: the macro without its controller
.subckt dss_core clk cen_g wen wr_d a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ run frc rst_dn pon vstack vmid vcore vss

* pin registers
xra0  a0 aq0 clk vcore vss dss_dff
xra1  a1 aq1 clk vcore vss dss_dff
xra2  a2 aq2 clk vcore vss dss_dff
xra3  a3 aq3 clk vcore vss dss_dff
xrcen cen_g cenq clk vcore vss dss_dff
xrwen wen wenq clk vcore vss dss_dff
xrwr  wr_d wrq clk vcore vss dss_dff
xrd0 d0 dq0 clk vcore vss dss_dff
xrd1 d1 dq1 clk vcore vss dss_dff
xrd2 d2 dq2 clk vcore vss dss_dff
xrd3 d3 dq3 clk vcore vss dss_dff
xrd4 d4 dq4 clk vcore vss dss_dff
xrd5 d5 dq5 clk vcore vss dss_dff
xrd6 d6 dq6 clk vcore vss dss_dff
xrd7 d7 dq7 clk vcore vss dss_dff
xrd8 d8 dq8 clk vcore vss dss_dff
xrd9 d9 dq9 clk vcore vss dss_dff
xrd10 d10 dq10 clk vcore vss dss_dff
xrd11 d11 dq11 clk vcore vss dss_dff
xrd12 d12 dq12 clk vcore vss dss_dff
xrd13 d13 dq13 clk vcore vss dss_dff
xrd14 d14 dq14 clk vcore vss dss_dff
xrd15 d15 dq15 clk vcore vss dss_dff

* half-facing gates, one for both halves
xgck  clk  run frc ckc  vcore vss dss_fgate
xga0  aq0  run frc ac0  vcore vss dss_fgate
xga1  aq1  run frc ac1  vcore vss dss_fgate
xga2  aq2  run frc ac2  vcore vss dss_fgate
xga3  aq3  run frc ac3  vcore vss dss_fgate
xgcen cenq run frc cenc vcore vss dss_fgate
xgwen wenq run frc wenc vcore vss dss_fgate

* the top half's pon: a set pulse clk.pon (pon moves at a fall only), and pon at the rise, so
* that the clear moves half a cycle after the last set pulse
xgpon clk pon vss pons vcore vss dss_fgate
xrpon pon ponr clk vcore vss dss_dff

* write pulses
xws0 dq0 wrq clk frc dtc0 dfc0 vcore vss dss_wsplit
xws1 dq1 wrq clk frc dtc1 dfc1 vcore vss dss_wsplit
xws2 dq2 wrq clk frc dtc2 dfc2 vcore vss dss_wsplit
xws3 dq3 wrq clk frc dtc3 dfc3 vcore vss dss_wsplit
xws4 dq4 wrq clk frc dtc4 dfc4 vcore vss dss_wsplit
xws5 dq5 wrq clk frc dtc5 dfc5 vcore vss dss_wsplit
xws6 dq6 wrq clk frc dtc6 dfc6 vcore vss dss_wsplit
xws7 dq7 wrq clk frc dtc7 dfc7 vcore vss dss_wsplit
xws8 dq8 wrq clk frc dtc8 dfc8 vcore vss dss_wsplit
xws9 dq9 wrq clk frc dtc9 dfc9 vcore vss dss_wsplit
xws10 dq10 wrq clk frc dtc10 dfc10 vcore vss dss_wsplit
xws11 dq11 wrq clk frc dtc11 dfc11 vcore vss dss_wsplit
xws12 dq12 wrq clk frc dtc12 dfc12 vcore vss dss_wsplit
xws13 dq13 wrq clk frc dtc13 dfc13 vcore vss dss_wsplit
xws14 dq14 wrq clk frc dtc14 dfc14 vcore vss dss_wsplit
xws15 dq15 wrq clk frc dtc15 dfc15 vcore vss dss_wsplit

* up-shifters
* bottom half
xub_ckb ckc ckb vss vcore vss vmid vss dss_lsh
xub_ab0 ac0 ab0 vss vcore vss vmid vss dss_lsh
xub_ab1 ac1 ab1 vss vcore vss vmid vss dss_lsh
xub_ab2 ac2 ab2 vss vcore vss vmid vss dss_lsh
xub_ab3 ac3 ab3 vss vcore vss vmid vss dss_lsh
xub_cenbb cenc cenbb vss vcore vss vmid vss dss_lsh
xub_webb wenc webb vss vcore vss vmid vss dss_lsh
xubt0 dtc0 dtb0 vss vcore vss vmid vss dss_lsh
xubf0 dfc0 dfb0 vss vcore vss vmid vss dss_lsh
xubt1 dtc1 dtb1 vss vcore vss vmid vss dss_lsh
xubf1 dfc1 dfb1 vss vcore vss vmid vss dss_lsh
xubt2 dtc2 dtb2 vss vcore vss vmid vss dss_lsh
xubf2 dfc2 dfb2 vss vcore vss vmid vss dss_lsh
xubt3 dtc3 dtb3 vss vcore vss vmid vss dss_lsh
xubf3 dfc3 dfb3 vss vcore vss vmid vss dss_lsh
xubt4 dtc4 dtb4 vss vcore vss vmid vss dss_lsh
xubf4 dfc4 dfb4 vss vcore vss vmid vss dss_lsh
xubt5 dtc5 dtb5 vss vcore vss vmid vss dss_lsh
xubf5 dfc5 dfb5 vss vcore vss vmid vss dss_lsh
xubt6 dtc6 dtb6 vss vcore vss vmid vss dss_lsh
xubf6 dfc6 dfb6 vss vcore vss vmid vss dss_lsh
xubt7 dtc7 dtb7 vss vcore vss vmid vss dss_lsh
xubf7 dfc7 dfb7 vss vcore vss vmid vss dss_lsh
* top half, inner column i is bit 9+i
xut_ckt ckc ckt vmid vcore vss vstack vmid dss_lsh
xut_at0 ac0 at0 vmid vcore vss vstack vmid dss_lsh
xut_at1 ac1 at1 vmid vcore vss vstack vmid dss_lsh
xut_at2 ac2 at2 vmid vcore vss vstack vmid dss_lsh
xut_at3 ac3 at3 vmid vcore vss vstack vmid dss_lsh
xut_cenbt cenc cenbt vmid vcore vss vstack vmid dss_lsh
xut_webt wenc webt vmid vcore vss vstack vmid dss_lsh
xutt0 dtc9 dtt0 vmid vcore vss vstack vmid dss_lsh
xutf0 dfc9 dft0 vmid vcore vss vstack vmid dss_lsh
xutt1 dtc10 dtt1 vmid vcore vss vstack vmid dss_lsh
xutf1 dfc10 dft1 vmid vcore vss vstack vmid dss_lsh
xutt2 dtc11 dtt2 vmid vcore vss vstack vmid dss_lsh
xutf2 dfc11 dft2 vmid vcore vss vstack vmid dss_lsh
xutt3 dtc12 dtt3 vmid vcore vss vstack vmid dss_lsh
xutf3 dfc12 dft3 vmid vcore vss vstack vmid dss_lsh
xutt4 dtc13 dtt4 vmid vcore vss vstack vmid dss_lsh
xutf4 dfc13 dft4 vmid vcore vss vstack vmid dss_lsh
xutt5 dtc14 dtt5 vmid vcore vss vstack vmid dss_lsh
xutf5 dfc14 dft5 vmid vcore vss vstack vmid dss_lsh
xutt6 dtc15 dtt6 vmid vcore vss vstack vmid dss_lsh
xutf6 dfc15 dft6 vmid vcore vss vstack vmid dss_lsh
* top half's standby gate: a latch on the half's ungated rails, set by a pulse in every high half
* of clk while pon is high and cleared by pon registered at the rise; the set pulse puts the clear
* shifter back at its READY level, so that an upset of either keeper or of the latch is undone
* within a cycle
xut_pons pons pst vmid vcore vss vstack vmid dss_lsh
xut_ponr ponr prt pst vcore vss vstack vmid dss_lsh
xut_ponl pst prt pont vstack vmid dss_ponlat
* bottom half's standby gate, static, because a keeper there powered up on at fs
xlb_pon pon ponb vcore vmid vss dss_lsdc

* shifted lines
cw_ckb ckb vss {w_up_out}
cw_ab0 ab0 vss {w_up_out}
cw_ab1 ab1 vss {w_up_out}
cw_ab2 ab2 vss {w_up_out}
cw_ab3 ab3 vss {w_up_out}
cw_cenbb cenbb vss {w_up_out}
cw_webb webb vss {w_up_out}
cw_ckt ckt vmid {w_up_out}
cw_at0 at0 vmid {w_up_out}
cw_at1 at1 vmid {w_up_out}
cw_at2 at2 vmid {w_up_out}
cw_at3 at3 vmid {w_up_out}
cw_cenbt cenbt vmid {w_up_out}
cw_webt webt vmid {w_up_out}
cw_ponb ponb vss {w_up_out}
cw_pont pont vmid {w_up_out}
* the top pon shifters' outputs into their latch beside them
cw_pst pst vmid {w_dn_out}
cw_prt prt vmid {w_dn_out}

* halves
xhb vmid vss ckb cenbb webb ab0 ab1 ab2 ab3
+ dtb0 dfb0 dtb1 dfb1 dtb2 dfb2 dtb3 dfb3 dtb4 dfb4 dtb5 dfb5 dtb6 dfb6
+ otnb0 ofnb0 otnb1 ofnb1 otnb2 ofnb2 otnb3 ofnb3 otnb4 ofnb4 otnb5 ofnb5 otnb6 ofnb6
+ ble_b blbe_b wle_b pre_b saen_b sadone_b wen_b ponb dss_half
xht vstack vmid ckt cenbt webt at0 at1 at2 at3
+ dtt0 dft0 dtt1 dft1 dtt2 dft2 dtt3 dft3 dtt4 dft4 dtt5 dft5 dtt6 dft6
+ otnt0 ofnt0 otnt1 ofnt1 otnt2 ofnt2 otnt3 ofnt3 otnt4 ofnt4 otnt5 ofnt5 otnt6 ofnt6
+ ble_t blbe_t wle_t pre_t saen_t sadone_t wen_t pont dss_half

* stack-boundary slice
xslice vstack vmid vss vcore rst_dn
+ ble_b blbe_b wle_b pre_b saen_b sadone_b wen_b dtb7 dfb7 otnb7 ofnb7
+ ble_t blbe_t wle_t pre_t saen_t sadone_t wen_t dtc8 dfc8 s8n r8n dss_slice
* bit 7's write pulses and sense amplifier outputs outside the slice
cws_t7 dtb7 vss {w_wp_rest}
cws_f7 dfb7 vss {w_wp_rest}
cwo_t7 otnb7 vss {w_sa_out_rest}
cwo_f7 ofnb7 vss {w_sa_out_rest}

* down-shifters of the inner columns
xdbt0 otnb0 s0n rst_dn vmid vss vcore vss dss_lsh
xdbf0 ofnb0 r0n rst_dn vmid vss vcore vss dss_lsh
xdbt1 otnb1 s1n rst_dn vmid vss vcore vss dss_lsh
xdbf1 ofnb1 r1n rst_dn vmid vss vcore vss dss_lsh
xdbt2 otnb2 s2n rst_dn vmid vss vcore vss dss_lsh
xdbf2 ofnb2 r2n rst_dn vmid vss vcore vss dss_lsh
xdbt3 otnb3 s3n rst_dn vmid vss vcore vss dss_lsh
xdbf3 ofnb3 r3n rst_dn vmid vss vcore vss dss_lsh
xdbt4 otnb4 s4n rst_dn vmid vss vcore vss dss_lsh
xdbf4 ofnb4 r4n rst_dn vmid vss vcore vss dss_lsh
xdbt5 otnb5 s5n rst_dn vmid vss vcore vss dss_lsh
xdbf5 ofnb5 r5n rst_dn vmid vss vcore vss dss_lsh
xdbt6 otnb6 s6n rst_dn vmid vss vcore vss dss_lsh
xdbf6 ofnb6 r6n rst_dn vmid vss vcore vss dss_lsh
xdbt7 otnb7 s7n rst_dn vmid vss vcore vss dss_lsh
xdbf7 ofnb7 r7n rst_dn vmid vss vcore vss dss_lsh
xdtt0 otnt0 s9n rst_dn vstack vmid vcore vss dss_lsh
xdtf0 ofnt0 r9n rst_dn vstack vmid vcore vss dss_lsh
xdtt1 otnt1 s10n rst_dn vstack vmid vcore vss dss_lsh
xdtf1 ofnt1 r10n rst_dn vstack vmid vcore vss dss_lsh
xdtt2 otnt2 s11n rst_dn vstack vmid vcore vss dss_lsh
xdtf2 ofnt2 r11n rst_dn vstack vmid vcore vss dss_lsh
xdtt3 otnt3 s12n rst_dn vstack vmid vcore vss dss_lsh
xdtf3 ofnt3 r12n rst_dn vstack vmid vcore vss dss_lsh
xdtt4 otnt4 s13n rst_dn vstack vmid vcore vss dss_lsh
xdtf4 ofnt4 r13n rst_dn vstack vmid vcore vss dss_lsh
xdtt5 otnt5 s14n rst_dn vstack vmid vcore vss dss_lsh
xdtf5 ofnt5 r14n rst_dn vstack vmid vcore vss dss_lsh
xdtt6 otnt6 s15n rst_dn vstack vmid vcore vss dss_lsh
xdtf6 ofnt6 r15n rst_dn vstack vmid vcore vss dss_lsh

* output latches
xol0 s0n r0n rst_dn q0 vcore vss dss_outlat
xol1 s1n r1n rst_dn q1 vcore vss dss_outlat
xol2 s2n r2n rst_dn q2 vcore vss dss_outlat
xol3 s3n r3n rst_dn q3 vcore vss dss_outlat
xol4 s4n r4n rst_dn q4 vcore vss dss_outlat
xol5 s5n r5n rst_dn q5 vcore vss dss_outlat
xol6 s6n r6n rst_dn q6 vcore vss dss_outlat
xol7 s7n r7n rst_dn q7 vcore vss dss_outlat
xol8 s8n r8n rst_dn q8 vcore vss dss_outlat
xol9 s9n r9n rst_dn q9 vcore vss dss_outlat
xol10 s10n r10n rst_dn q10 vcore vss dss_outlat
xol11 s11n r11n rst_dn q11 vcore vss dss_outlat
xol12 s12n r12n rst_dn q12 vcore vss dss_outlat
xol13 s13n r13n rst_dn q13 vcore vss dss_outlat
xol14 s14n r14n rst_dn q14 vcore vss dss_outlat
xol15 s15n r15n rst_dn q15 vcore vss dss_outlat

* wiring of the core rail, by class (macro/dss_wires.sp)
* pin registers' outputs
cwr_aq0 aq0 vss {w_gate}
cwr_aq1 aq1 vss {w_gate}
cwr_aq2 aq2 vss {w_gate}
cwr_aq3 aq3 vss {w_gate}
cwr_cenq cenq vss {w_gate}
cwr_wenq wenq vss {w_gate}
cwr_wrq wrq vss {w_gate}
cwr_dq0 dq0 vss {w_gate}
cwr_dq1 dq1 vss {w_gate}
cwr_dq2 dq2 vss {w_gate}
cwr_dq3 dq3 vss {w_gate}
cwr_dq4 dq4 vss {w_gate}
cwr_dq5 dq5 vss {w_gate}
cwr_dq6 dq6 vss {w_gate}
cwr_dq7 dq7 vss {w_gate}
cwr_dq8 dq8 vss {w_gate}
cwr_dq9 dq9 vss {w_gate}
cwr_dq10 dq10 vss {w_gate}
cwr_dq11 dq11 vss {w_gate}
cwr_dq12 dq12 vss {w_gate}
cwr_dq13 dq13 vss {w_gate}
cwr_dq14 dq14 vss {w_gate}
cwr_dq15 dq15 vss {w_gate}
* gates' outputs, each into two up-shifters
cwg_ckc ckc vss {2*w_wp_core}
cwg_ac0 ac0 vss {2*w_wp_core}
cwg_ac1 ac1 vss {2*w_wp_core}
cwg_ac2 ac2 vss {2*w_wp_core}
cwg_ac3 ac3 vss {2*w_wp_core}
cwg_cenc cenc vss {2*w_wp_core}
cwg_wenc wenc vss {2*w_wp_core}
* the top pon's set pulse and registered level into their up-shifters
cwg_pons pons vss {w_wp_core}
cwr_ponr ponr vss {w_wp_core}
* write pulses into the up-shifters; bit 8's are in the slice
cwc_t0 dtc0 vss {w_wp_core}
cwc_f0 dfc0 vss {w_wp_core}
cwc_t1 dtc1 vss {w_wp_core}
cwc_f1 dfc1 vss {w_wp_core}
cwc_t2 dtc2 vss {w_wp_core}
cwc_f2 dfc2 vss {w_wp_core}
cwc_t3 dtc3 vss {w_wp_core}
cwc_f3 dfc3 vss {w_wp_core}
cwc_t4 dtc4 vss {w_wp_core}
cwc_f4 dfc4 vss {w_wp_core}
cwc_t5 dtc5 vss {w_wp_core}
cwc_f5 dfc5 vss {w_wp_core}
cwc_t6 dtc6 vss {w_wp_core}
cwc_f6 dfc6 vss {w_wp_core}
cwc_t7 dtc7 vss {w_wp_core}
cwc_f7 dfc7 vss {w_wp_core}
cwc_t9 dtc9 vss {w_wp_core}
cwc_f9 dfc9 vss {w_wp_core}
cwc_t10 dtc10 vss {w_wp_core}
cwc_f10 dfc10 vss {w_wp_core}
cwc_t11 dtc11 vss {w_wp_core}
cwc_f11 dfc11 vss {w_wp_core}
cwc_t12 dtc12 vss {w_wp_core}
cwc_f12 dfc12 vss {w_wp_core}
cwc_t13 dtc13 vss {w_wp_core}
cwc_f13 dfc13 vss {w_wp_core}
cwc_t14 dtc14 vss {w_wp_core}
cwc_f14 dfc14 vss {w_wp_core}
cwc_t15 dtc15 vss {w_wp_core}
cwc_f15 dfc15 vss {w_wp_core}
* down-shifters' outputs; bit 8's are in the slice
cwd_s0 s0n vss {w_dn_out}
cwd_r0 r0n vss {w_dn_out}
cwd_s1 s1n vss {w_dn_out}
cwd_r1 r1n vss {w_dn_out}
cwd_s2 s2n vss {w_dn_out}
cwd_r2 r2n vss {w_dn_out}
cwd_s3 s3n vss {w_dn_out}
cwd_r3 r3n vss {w_dn_out}
cwd_s4 s4n vss {w_dn_out}
cwd_r4 r4n vss {w_dn_out}
cwd_s5 s5n vss {w_dn_out}
cwd_r5 r5n vss {w_dn_out}
cwd_s6 s6n vss {w_dn_out}
cwd_r6 r6n vss {w_dn_out}
cwd_s7 s7n vss {w_dn_out}
cwd_r7 r7n vss {w_dn_out}
cwd_s9 s9n vss {w_dn_out}
cwd_r9 r9n vss {w_dn_out}
cwd_s10 s10n vss {w_dn_out}
cwd_r10 r10n vss {w_dn_out}
cwd_s11 s11n vss {w_dn_out}
cwd_r11 r11n vss {w_dn_out}
cwd_s12 s12n vss {w_dn_out}
cwd_r12 r12n vss {w_dn_out}
cwd_s13 s13n vss {w_dn_out}
cwd_r13 r13n vss {w_dn_out}
cwd_s14 s14n vss {w_dn_out}
cwd_r14 r14n vss {w_dn_out}
cwd_s15 s15n vss {w_dn_out}
cwd_r15 r15n vss {w_dn_out}

* split decoupling
* the 79 shifters each hang one MIM, about 9.8 pF in all, from VMID onto core-rail nodes, which a
* VSTACK ramp sees as bottom decap: six plates and fifteen gates on top, two and five below, so
* that with the well junctions a ramp divides at the middle
xdct vstack vmid dss_decap nmim=6 nmos=15
xdcb vmid vss dss_decap nmim=2 nmos=5

* well junctions
* linear capacitors of the kit's junction models at typical, because ngspice integrates the models'
* sub-ohm series resistance wrongly at nanosecond steps
* pw2dn, top half's p-well in deep n-well, 5100 um2, 290 um
cjpw vmid vstack 1.32p
* ps2dn, deep n-well on the substrate, 5100 um2, 290 um
cjdn vstack vss 0.31p
* ps2dn for the bottom half's n-wells on the substrate, 1050 um2, 420 um
cjnw vmid vss 0.30p
.ends dss_core
