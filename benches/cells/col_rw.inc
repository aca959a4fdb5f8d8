* col_rw netlist
VH vh 0 {vhalf}
VL vl 0 0
VHD vhd 0 {vhalf}

* bench driver: a kit inverter on the half's rails, about 100 ps edges into its load
.subckt colrw_drv in out vhd vl wp=2 wn=1
XP out in vhd vhd sky130_fd_pr__pfet_01v8_lvt W={wp} L=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN out in vl vl sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* stimuli: the driver inputs are the complements of clk, cenb, web, a[3:0], dA, dB
* cycle 0 is FORCE (all rise together at 2n, fall together at 12n); cycles 1..8 every 20n:
* W1 A, R A, W0 B, R B, W0 A, R A, W1 B, R B (A = word 0, B = word 9; odd columns store the complement)
Vclk clk_in 0 pwl(0n {vhalf*1} 2n {vhalf*1} 2.1n {vhalf*0} 12n {vhalf*0} 12.1n {vhalf*1} 22n {vhalf*1} 22.1n {vhalf*0} 32n {vhalf*0} 32.1n {vhalf*1} 42n {vhalf*1} 42.1n {vhalf*0} 52n {vhalf*0} 52.1n {vhalf*1} 62n {vhalf*1} 62.1n {vhalf*0} 72n {vhalf*0} 72.1n {vhalf*1} 82n {vhalf*1} 82.1n {vhalf*0} 92n {vhalf*0} 92.1n {vhalf*1} 102n {vhalf*1} 102.1n {vhalf*0} 112n {vhalf*0} 112.1n {vhalf*1} 122n {vhalf*1} 122.1n {vhalf*0} 132n {vhalf*0} 132.1n {vhalf*1} 142n {vhalf*1} 142.1n {vhalf*0} 152n {vhalf*0} 152.1n {vhalf*1} 162n {vhalf*1} 162.1n {vhalf*0} 172n {vhalf*0} 172.1n {vhalf*1})
Xdclk clk_in clk vhd vl colrw_drv wp=2 wn=1
Vcenb cenb_in 0 pwl(0n {vhalf*1} 2n {vhalf*1} 2.1n {vhalf*0} 12n {vhalf*0} 12.1n {vhalf*1})
Xdcenb cenb_in cenb vhd vl colrw_drv wp=2 wn=1
Vweb web_in 0 pwl(0n {vhalf*1} 2n {vhalf*1} 2.1n {vhalf*0} 12n {vhalf*0} 12.1n {vhalf*1} 42n {vhalf*1} 42.1n {vhalf*0} 62n {vhalf*0} 62.1n {vhalf*1} 82n {vhalf*1} 82.1n {vhalf*0} 102n {vhalf*0} 102.1n {vhalf*1} 122n {vhalf*1} 122.1n {vhalf*0} 142n {vhalf*0} 142.1n {vhalf*1} 162n {vhalf*1} 162.1n {vhalf*0})
Xdweb web_in web vhd vl colrw_drv wp=2 wn=1
Va0 a0_in 0 pwl(0n {vhalf*1} 2n {vhalf*1} 2.1n {vhalf*0} 12n {vhalf*0} 12.1n {vhalf*1} 62n {vhalf*1} 62.1n {vhalf*0} 102n {vhalf*0} 102.1n {vhalf*1} 142n {vhalf*1} 142.1n {vhalf*0})
Xda0 a0_in a0 vhd vl colrw_drv wp=2 wn=1
Va1 a1_in 0 pwl(0n {vhalf*1} 2n {vhalf*1} 2.1n {vhalf*0} 12n {vhalf*0} 12.1n {vhalf*1})
Xda1 a1_in a1 vhd vl colrw_drv wp=2 wn=1
Va2 a2_in 0 pwl(0n {vhalf*1} 2n {vhalf*1} 2.1n {vhalf*0} 12n {vhalf*0} 12.1n {vhalf*1})
Xda2 a2_in a2 vhd vl colrw_drv wp=2 wn=1
Va3 a3_in 0 pwl(0n {vhalf*1} 2n {vhalf*1} 2.1n {vhalf*0} 12n {vhalf*0} 12.1n {vhalf*1} 62n {vhalf*1} 62.1n {vhalf*0} 102n {vhalf*0} 102.1n {vhalf*1} 142n {vhalf*1} 142.1n {vhalf*0})
Xda3 a3_in a3 vhd vl colrw_drv wp=2 wn=1
VdA dA_in 0 pwl(0n {vhalf*1} 2n {vhalf*1} 2.1n {vhalf*0} 12n {vhalf*0} 12.1n {vhalf*1} 22n {vhalf*1} 22.1n {vhalf*0} 32n {vhalf*0} 32.1n {vhalf*1} 142n {vhalf*1} 142.1n {vhalf*0} 152n {vhalf*0} 152.1n {vhalf*1})
XddA dA_in dA vhd vl colrw_drv wp=4 wn=2
VdB dB_in 0 pwl(0n {vhalf*1} 2n {vhalf*1} 2.1n {vhalf*0} 12n {vhalf*0} 12.1n {vhalf*1} 62n {vhalf*1} 62.1n {vhalf*0} 72n {vhalf*0} 72.1n {vhalf*1} 102n {vhalf*1} 102.1n {vhalf*0} 112n {vhalf*0} 112.1n {vhalf*1})
XddB dB_in dB vhd vl colrw_drv wp=4 wn=2

* periphery and array: 8 columns; columns 0 and 1 hold all 16 cells, columns 2..7 the cells of
* rows 0 and 9 and an off nfet as wide as 14 pass gates on each bitline standing in for the rest
Xpre0 bl0 blb0 pre_n vh dss_pre
Xwd0 bl0 blb0 dA dB wen vl dss_wdrv
Xsa0 bl0 blb0 saen sadone ot_n0 of_n0 vh vl dss_sa
Xlt0 ot_n0 lt0 vhd vl colrw_drv wp=1 wn=0.5
Xlf0 of_n0 lf0 vhd vl colrw_drv wp=1 wn=0.5
Cbl0 bl0 vl 8f
Cblb0 blb0 vl 8f
Xc0r0 bl0 blb0 wl0 vh vl dss_bit6t
Xc0r1 bl0 blb0 wl1 vh vl dss_bit6t
Xc0r2 bl0 blb0 wl2 vh vl dss_bit6t
Xc0r3 bl0 blb0 wl3 vh vl dss_bit6t
Xc0r4 bl0 blb0 wl4 vh vl dss_bit6t
Xc0r5 bl0 blb0 wl5 vh vl dss_bit6t
Xc0r6 bl0 blb0 wl6 vh vl dss_bit6t
Xc0r7 bl0 blb0 wl7 vh vl dss_bit6t
Xc0r8 bl0 blb0 wl8 vh vl dss_bit6t
Xc0r9 bl0 blb0 wl9 vh vl dss_bit6t
Xc0r10 bl0 blb0 wl10 vh vl dss_bit6t
Xc0r11 bl0 blb0 wl11 vh vl dss_bit6t
Xc0r12 bl0 blb0 wl12 vh vl dss_bit6t
Xc0r13 bl0 blb0 wl13 vh vl dss_bit6t
Xc0r14 bl0 blb0 wl14 vh vl dss_bit6t
Xc0r15 bl0 blb0 wl15 vh vl dss_bit6t
Xpre1 bl1 blb1 pre_n vh dss_pre
Xwd1 bl1 blb1 dB dA wen vl dss_wdrv
Xsa1 bl1 blb1 saen sadone ot_n1 of_n1 vh vl dss_sa
Xlt1 ot_n1 lt1 vhd vl colrw_drv wp=1 wn=0.5
Xlf1 of_n1 lf1 vhd vl colrw_drv wp=1 wn=0.5
Cbl1 bl1 vl 8f
Cblb1 blb1 vl 8f
Xc1r0 bl1 blb1 wl0 vh vl dss_bit6t
Xc1r1 bl1 blb1 wl1 vh vl dss_bit6t
Xc1r2 bl1 blb1 wl2 vh vl dss_bit6t
Xc1r3 bl1 blb1 wl3 vh vl dss_bit6t
Xc1r4 bl1 blb1 wl4 vh vl dss_bit6t
Xc1r5 bl1 blb1 wl5 vh vl dss_bit6t
Xc1r6 bl1 blb1 wl6 vh vl dss_bit6t
Xc1r7 bl1 blb1 wl7 vh vl dss_bit6t
Xc1r8 bl1 blb1 wl8 vh vl dss_bit6t
Xc1r9 bl1 blb1 wl9 vh vl dss_bit6t
Xc1r10 bl1 blb1 wl10 vh vl dss_bit6t
Xc1r11 bl1 blb1 wl11 vh vl dss_bit6t
Xc1r12 bl1 blb1 wl12 vh vl dss_bit6t
Xc1r13 bl1 blb1 wl13 vh vl dss_bit6t
Xc1r14 bl1 blb1 wl14 vh vl dss_bit6t
Xc1r15 bl1 blb1 wl15 vh vl dss_bit6t
Xpre2 bl2 blb2 pre_n vh dss_pre
Xwd2 bl2 blb2 dA dB wen vl dss_wdrv
Xsa2 bl2 blb2 saen sadone ot_n2 of_n2 vh vl dss_sa
Xlt2 ot_n2 lt2 vhd vl colrw_drv wp=1 wn=0.5
Xlf2 of_n2 lf2 vhd vl colrw_drv wp=1 wn=0.5
Cbl2 bl2 vl 8f
Cblb2 blb2 vl 8f
Xc2r0 bl2 blb2 wl0 vh vl dss_bit6t
Xc2r9 bl2 blb2 wl9 vh vl dss_bit6t
XSbl2 bl2 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XSblb2 blb2 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xpre3 bl3 blb3 pre_n vh dss_pre
Xwd3 bl3 blb3 dB dA wen vl dss_wdrv
Xsa3 bl3 blb3 saen sadone ot_n3 of_n3 vh vl dss_sa
Xlt3 ot_n3 lt3 vhd vl colrw_drv wp=1 wn=0.5
Xlf3 of_n3 lf3 vhd vl colrw_drv wp=1 wn=0.5
Cbl3 bl3 vl 8f
Cblb3 blb3 vl 8f
Xc3r0 bl3 blb3 wl0 vh vl dss_bit6t
Xc3r9 bl3 blb3 wl9 vh vl dss_bit6t
XSbl3 bl3 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XSblb3 blb3 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xpre4 bl4 blb4 pre_n vh dss_pre
Xwd4 bl4 blb4 dA dB wen vl dss_wdrv
Xsa4 bl4 blb4 saen sadone ot_n4 of_n4 vh vl dss_sa
Xlt4 ot_n4 lt4 vhd vl colrw_drv wp=1 wn=0.5
Xlf4 of_n4 lf4 vhd vl colrw_drv wp=1 wn=0.5
Cbl4 bl4 vl 8f
Cblb4 blb4 vl 8f
Xc4r0 bl4 blb4 wl0 vh vl dss_bit6t
Xc4r9 bl4 blb4 wl9 vh vl dss_bit6t
XSbl4 bl4 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XSblb4 blb4 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xpre5 bl5 blb5 pre_n vh dss_pre
Xwd5 bl5 blb5 dB dA wen vl dss_wdrv
Xsa5 bl5 blb5 saen sadone ot_n5 of_n5 vh vl dss_sa
Xlt5 ot_n5 lt5 vhd vl colrw_drv wp=1 wn=0.5
Xlf5 of_n5 lf5 vhd vl colrw_drv wp=1 wn=0.5
Cbl5 bl5 vl 8f
Cblb5 blb5 vl 8f
Xc5r0 bl5 blb5 wl0 vh vl dss_bit6t
Xc5r9 bl5 blb5 wl9 vh vl dss_bit6t
XSbl5 bl5 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XSblb5 blb5 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xpre6 bl6 blb6 pre_n vh dss_pre
Xwd6 bl6 blb6 dA dB wen vl dss_wdrv
Xsa6 bl6 blb6 saen sadone ot_n6 of_n6 vh vl dss_sa
Xlt6 ot_n6 lt6 vhd vl colrw_drv wp=1 wn=0.5
Xlf6 of_n6 lf6 vhd vl colrw_drv wp=1 wn=0.5
Cbl6 bl6 vl 8f
Cblb6 blb6 vl 8f
Xc6r0 bl6 blb6 wl0 vh vl dss_bit6t
Xc6r9 bl6 blb6 wl9 vh vl dss_bit6t
XSbl6 bl6 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XSblb6 blb6 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xpre7 bl7 blb7 pre_n vh dss_pre
Xwd7 bl7 blb7 dB dA wen vl dss_wdrv
Xsa7 bl7 blb7 saen sadone ot_n7 of_n7 vh vl dss_sa
Xlt7 ot_n7 lt7 vhd vl colrw_drv wp=1 wn=0.5
Xlf7 of_n7 lf7 vhd vl colrw_drv wp=1 wn=0.5
Cbl7 bl7 vl 8f
Cblb7 blb7 vl 8f
Xc7r0 bl7 blb7 wl0 vh vl dss_bit6t
Xc7r9 bl7 blb7 wl9 vh vl dss_bit6t
XSbl7 bl7 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XSblb7 blb7 vl vl vl sky130_fd_pr__nfet_01v8 W=5.88 L=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Cwl0 wl0 vl 6f
Cwl1 wl1 vl 6f
Cwl2 wl2 vl 6f
Cwl3 wl3 vl 6f
Cwl4 wl4 vl 6f
Cwl5 wl5 vl 6f
Cwl6 wl6 vl 6f
Cwl7 wl7 vl 6f
Cwl8 wl8 vl 6f
Cwl9 wl9 vl 6f
Cwl10 wl10 vl 6f
Cwl11 wl11 vl 6f
Cwl12 wl12 vl 6f
Cwl13 wl13 vl 6f
Cwl14 wl14 vl 6f
Cwl15 wl15 vl 6f
* decoder and timer on the standby gate's rail vhg, the gate on (pon high)
Xdec a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vhg vl dss_rowdec
Xtim clk cenb web pre_n wlen saen sadone wen vhg vl dss_timer
Xpg vhd vhg wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlen pre_n saen sadone wen
+ vh vl dss_pgate

* start: cells of words A and B opposite to their first writes, the other rows a checkerboard
.ic v(xc0r0.q)={vhalf*0} v(xc0r0.qb)={vhalf*1} v(xc0r1.q)={vhalf*1} v(xc0r1.qb)={vhalf*0} v(xc0r2.q)={vhalf*0} v(xc0r2.qb)={vhalf*1} v(xc0r3.q)={vhalf*1} v(xc0r3.qb)={vhalf*0}
.ic v(xc0r4.q)={vhalf*0} v(xc0r4.qb)={vhalf*1} v(xc0r5.q)={vhalf*1} v(xc0r5.qb)={vhalf*0} v(xc0r6.q)={vhalf*0} v(xc0r6.qb)={vhalf*1} v(xc0r7.q)={vhalf*1} v(xc0r7.qb)={vhalf*0}
.ic v(xc0r8.q)={vhalf*0} v(xc0r8.qb)={vhalf*1} v(xc0r9.q)={vhalf*1} v(xc0r9.qb)={vhalf*0} v(xc0r10.q)={vhalf*0} v(xc0r10.qb)={vhalf*1} v(xc0r11.q)={vhalf*1} v(xc0r11.qb)={vhalf*0}
.ic v(xc0r12.q)={vhalf*0} v(xc0r12.qb)={vhalf*1} v(xc0r13.q)={vhalf*1} v(xc0r13.qb)={vhalf*0} v(xc0r14.q)={vhalf*0} v(xc0r14.qb)={vhalf*1} v(xc0r15.q)={vhalf*1} v(xc0r15.qb)={vhalf*0}
.ic v(xc1r0.q)={vhalf*1} v(xc1r0.qb)={vhalf*0} v(xc1r1.q)={vhalf*0} v(xc1r1.qb)={vhalf*1} v(xc1r2.q)={vhalf*1} v(xc1r2.qb)={vhalf*0} v(xc1r3.q)={vhalf*0} v(xc1r3.qb)={vhalf*1}
.ic v(xc1r4.q)={vhalf*1} v(xc1r4.qb)={vhalf*0} v(xc1r5.q)={vhalf*0} v(xc1r5.qb)={vhalf*1} v(xc1r6.q)={vhalf*1} v(xc1r6.qb)={vhalf*0} v(xc1r7.q)={vhalf*0} v(xc1r7.qb)={vhalf*1}
.ic v(xc1r8.q)={vhalf*1} v(xc1r8.qb)={vhalf*0} v(xc1r9.q)={vhalf*0} v(xc1r9.qb)={vhalf*1} v(xc1r10.q)={vhalf*1} v(xc1r10.qb)={vhalf*0} v(xc1r11.q)={vhalf*0} v(xc1r11.qb)={vhalf*1}
.ic v(xc1r12.q)={vhalf*1} v(xc1r12.qb)={vhalf*0} v(xc1r13.q)={vhalf*0} v(xc1r13.qb)={vhalf*1} v(xc1r14.q)={vhalf*1} v(xc1r14.qb)={vhalf*0} v(xc1r15.q)={vhalf*0} v(xc1r15.qb)={vhalf*1}
.ic v(xc2r0.q)={vhalf*0} v(xc2r0.qb)={vhalf*1} v(xc2r9.q)={vhalf*1} v(xc2r9.qb)={vhalf*0} v(xc3r0.q)={vhalf*1} v(xc3r0.qb)={vhalf*0} v(xc3r9.q)={vhalf*0} v(xc3r9.qb)={vhalf*1}
.ic v(xc4r0.q)={vhalf*0} v(xc4r0.qb)={vhalf*1} v(xc4r9.q)={vhalf*1} v(xc4r9.qb)={vhalf*0} v(xc5r0.q)={vhalf*1} v(xc5r0.qb)={vhalf*0} v(xc5r9.q)={vhalf*0} v(xc5r9.qb)={vhalf*1}
.ic v(xc6r0.q)={vhalf*0} v(xc6r0.qb)={vhalf*1} v(xc6r9.q)={vhalf*1} v(xc6r9.qb)={vhalf*0} v(xc7r0.q)={vhalf*1} v(xc7r0.qb)={vhalf*0} v(xc7r9.q)={vhalf*0} v(xc7r9.qb)={vhalf*1}

.save i(VH) v(vh) v(vhg) v(clk) v(pre_n) v(wlen) v(saen) v(sadone) v(wen) v(wl0) v(wl9) v(xtim.rbl) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(ot_n0) v(ot_n1) v(ot_n2) v(ot_n3) v(ot_n4) v(ot_n5) v(ot_n6) v(ot_n7) v(of_n0) v(of_n1) v(of_n2) v(of_n3) v(of_n4) v(of_n5) v(of_n6) v(of_n7) v(xc0r0.q) v(xc0r1.q) v(xc0r2.q) v(xc0r3.q) v(xc0r4.q) v(xc0r5.q) v(xc0r6.q) v(xc0r7.q) v(xc0r8.q) v(xc0r9.q) v(xc0r10.q) v(xc0r11.q) v(xc0r12.q) v(xc0r13.q) v(xc0r14.q) v(xc0r15.q) v(xc1r0.q) v(xc1r1.q) v(xc1r2.q) v(xc1r3.q) v(xc1r4.q) v(xc1r5.q) v(xc1r6.q) v(xc1r7.q) v(xc1r8.q) v(xc1r9.q) v(xc1r10.q) v(xc1r11.q) v(xc1r12.q) v(xc1r13.q) v(xc1r14.q) v(xc1r15.q) v(xc2r0.q) v(xc2r9.q) v(xc3r0.q) v(xc3r9.q) v(xc4r0.q) v(xc4r9.q) v(xc5r0.q) v(xc5r9.q) v(xc6r0.q) v(xc6r9.q) v(xc7r0.q) v(xc7r9.q)

.control
set num_threads=1
* The start state: every cell held by .ic at the half's rails through the transient's operating
* point only (nodesets alone let gmin stepping settle cells at q = qb at ff and fs); at 1.9 ns,
* before the first clock edge, every listed cell must still hold it, else the bench fails.
tran 50p 182n
meas tran vh0 find v(vh) at=1n
let vhv = vh0
let opbad = 0
meas tran cs1 find v(xc0r0.q) at=1.9n
if abs(cs1 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs2 find v(xc0r1.q) at=1.9n
if abs(cs2 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs3 find v(xc0r2.q) at=1.9n
if abs(cs3 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs4 find v(xc0r3.q) at=1.9n
if abs(cs4 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs5 find v(xc0r4.q) at=1.9n
if abs(cs5 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs6 find v(xc0r5.q) at=1.9n
if abs(cs6 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs7 find v(xc0r6.q) at=1.9n
if abs(cs7 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs8 find v(xc0r7.q) at=1.9n
if abs(cs8 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs9 find v(xc0r8.q) at=1.9n
if abs(cs9 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs10 find v(xc0r9.q) at=1.9n
if abs(cs10 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs11 find v(xc0r10.q) at=1.9n
if abs(cs11 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs12 find v(xc0r11.q) at=1.9n
if abs(cs12 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs13 find v(xc0r12.q) at=1.9n
if abs(cs13 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs14 find v(xc0r13.q) at=1.9n
if abs(cs14 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs15 find v(xc0r14.q) at=1.9n
if abs(cs15 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs16 find v(xc0r15.q) at=1.9n
if abs(cs16 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs17 find v(xc1r0.q) at=1.9n
if abs(cs17 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs18 find v(xc1r1.q) at=1.9n
if abs(cs18 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs19 find v(xc1r2.q) at=1.9n
if abs(cs19 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs20 find v(xc1r3.q) at=1.9n
if abs(cs20 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs21 find v(xc1r4.q) at=1.9n
if abs(cs21 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs22 find v(xc1r5.q) at=1.9n
if abs(cs22 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs23 find v(xc1r6.q) at=1.9n
if abs(cs23 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs24 find v(xc1r7.q) at=1.9n
if abs(cs24 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs25 find v(xc1r8.q) at=1.9n
if abs(cs25 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs26 find v(xc1r9.q) at=1.9n
if abs(cs26 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs27 find v(xc1r10.q) at=1.9n
if abs(cs27 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs28 find v(xc1r11.q) at=1.9n
if abs(cs28 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs29 find v(xc1r12.q) at=1.9n
if abs(cs29 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs30 find v(xc1r13.q) at=1.9n
if abs(cs30 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs31 find v(xc1r14.q) at=1.9n
if abs(cs31 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs32 find v(xc1r15.q) at=1.9n
if abs(cs32 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs33 find v(xc2r0.q) at=1.9n
if abs(cs33 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs34 find v(xc2r9.q) at=1.9n
if abs(cs34 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs35 find v(xc3r0.q) at=1.9n
if abs(cs35 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs36 find v(xc3r9.q) at=1.9n
if abs(cs36 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs37 find v(xc4r0.q) at=1.9n
if abs(cs37 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs38 find v(xc4r9.q) at=1.9n
if abs(cs38 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs39 find v(xc5r0.q) at=1.9n
if abs(cs39 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs40 find v(xc5r9.q) at=1.9n
if abs(cs40 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs41 find v(xc6r0.q) at=1.9n
if abs(cs41 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs42 find v(xc6r9.q) at=1.9n
if abs(cs42 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs43 find v(xc7r0.q) at=1.9n
if abs(cs43 - vhv*1) > 0.1*vhv
let opbad = opbad + 1
end
meas tran cs44 find v(xc7r9.q) at=1.9n
if abs(cs44 - vhv*0) > 0.1*vhv
let opbad = opbad + 1
end
if opbad > 0
echo ERROR: start state lost before the first access, $&opbad cells off
quit 1
end
meas tran vhm find v(vh) at=1n
let vhv = vhm
let th = vhv/2
let lo = 0.2*vhv
let hi = 0.8*vhv
let errors = 0
let tsa = 0
meas tran mg2_0 min v(ot_n0) from=42n to=53n
meas tran mb2_0 min v(of_n0) from=42n to=53n
if mg2_0 > lo or mb2_0 < hi
let errors = errors + 1
end
meas tran tc2_0 when v(clk)=$&th rise=1 td=41n
meas tran to2_0 when v(ot_n0)=$&th fall=1 td=41n
let d = to2_0 - tc2_0
if d > tsa
let tsa = d
end
meas tran mg2_1 min v(of_n1) from=42n to=53n
meas tran mb2_1 min v(ot_n1) from=42n to=53n
if mg2_1 > lo or mb2_1 < hi
let errors = errors + 1
end
meas tran tc2_1 when v(clk)=$&th rise=1 td=41n
meas tran to2_1 when v(of_n1)=$&th fall=1 td=41n
let d = to2_1 - tc2_1
if d > tsa
let tsa = d
end
meas tran mg2_2 min v(ot_n2) from=42n to=53n
meas tran mb2_2 min v(of_n2) from=42n to=53n
if mg2_2 > lo or mb2_2 < hi
let errors = errors + 1
end
meas tran mg2_3 min v(of_n3) from=42n to=53n
meas tran mb2_3 min v(ot_n3) from=42n to=53n
if mg2_3 > lo or mb2_3 < hi
let errors = errors + 1
end
meas tran mg2_4 min v(ot_n4) from=42n to=53n
meas tran mb2_4 min v(of_n4) from=42n to=53n
if mg2_4 > lo or mb2_4 < hi
let errors = errors + 1
end
meas tran mg2_5 min v(of_n5) from=42n to=53n
meas tran mb2_5 min v(ot_n5) from=42n to=53n
if mg2_5 > lo or mb2_5 < hi
let errors = errors + 1
end
meas tran mg2_6 min v(ot_n6) from=42n to=53n
meas tran mb2_6 min v(of_n6) from=42n to=53n
if mg2_6 > lo or mb2_6 < hi
let errors = errors + 1
end
meas tran mg2_7 min v(of_n7) from=42n to=53n
meas tran mb2_7 min v(ot_n7) from=42n to=53n
if mg2_7 > lo or mb2_7 < hi
let errors = errors + 1
end
meas tran mg4_0 min v(of_n0) from=82n to=93n
meas tran mb4_0 min v(ot_n0) from=82n to=93n
if mg4_0 > lo or mb4_0 < hi
let errors = errors + 1
end
meas tran tc4_0 when v(clk)=$&th rise=1 td=81n
meas tran to4_0 when v(of_n0)=$&th fall=1 td=81n
let d = to4_0 - tc4_0
if d > tsa
let tsa = d
end
meas tran mg4_1 min v(ot_n1) from=82n to=93n
meas tran mb4_1 min v(of_n1) from=82n to=93n
if mg4_1 > lo or mb4_1 < hi
let errors = errors + 1
end
meas tran tc4_1 when v(clk)=$&th rise=1 td=81n
meas tran to4_1 when v(ot_n1)=$&th fall=1 td=81n
let d = to4_1 - tc4_1
if d > tsa
let tsa = d
end
meas tran mg4_2 min v(of_n2) from=82n to=93n
meas tran mb4_2 min v(ot_n2) from=82n to=93n
if mg4_2 > lo or mb4_2 < hi
let errors = errors + 1
end
meas tran mg4_3 min v(ot_n3) from=82n to=93n
meas tran mb4_3 min v(of_n3) from=82n to=93n
if mg4_3 > lo or mb4_3 < hi
let errors = errors + 1
end
meas tran mg4_4 min v(of_n4) from=82n to=93n
meas tran mb4_4 min v(ot_n4) from=82n to=93n
if mg4_4 > lo or mb4_4 < hi
let errors = errors + 1
end
meas tran mg4_5 min v(ot_n5) from=82n to=93n
meas tran mb4_5 min v(of_n5) from=82n to=93n
if mg4_5 > lo or mb4_5 < hi
let errors = errors + 1
end
meas tran mg4_6 min v(of_n6) from=82n to=93n
meas tran mb4_6 min v(ot_n6) from=82n to=93n
if mg4_6 > lo or mb4_6 < hi
let errors = errors + 1
end
meas tran mg4_7 min v(ot_n7) from=82n to=93n
meas tran mb4_7 min v(of_n7) from=82n to=93n
if mg4_7 > lo or mb4_7 < hi
let errors = errors + 1
end
meas tran mg6_0 min v(of_n0) from=122n to=133n
meas tran mb6_0 min v(ot_n0) from=122n to=133n
if mg6_0 > lo or mb6_0 < hi
let errors = errors + 1
end
meas tran tc6_0 when v(clk)=$&th rise=1 td=121n
meas tran to6_0 when v(of_n0)=$&th fall=1 td=121n
let d = to6_0 - tc6_0
if d > tsa
let tsa = d
end
meas tran mg6_1 min v(ot_n1) from=122n to=133n
meas tran mb6_1 min v(of_n1) from=122n to=133n
if mg6_1 > lo or mb6_1 < hi
let errors = errors + 1
end
meas tran tc6_1 when v(clk)=$&th rise=1 td=121n
meas tran to6_1 when v(ot_n1)=$&th fall=1 td=121n
let d = to6_1 - tc6_1
if d > tsa
let tsa = d
end
meas tran mg6_2 min v(of_n2) from=122n to=133n
meas tran mb6_2 min v(ot_n2) from=122n to=133n
if mg6_2 > lo or mb6_2 < hi
let errors = errors + 1
end
meas tran mg6_3 min v(ot_n3) from=122n to=133n
meas tran mb6_3 min v(of_n3) from=122n to=133n
if mg6_3 > lo or mb6_3 < hi
let errors = errors + 1
end
meas tran mg6_4 min v(of_n4) from=122n to=133n
meas tran mb6_4 min v(ot_n4) from=122n to=133n
if mg6_4 > lo or mb6_4 < hi
let errors = errors + 1
end
meas tran mg6_5 min v(ot_n5) from=122n to=133n
meas tran mb6_5 min v(of_n5) from=122n to=133n
if mg6_5 > lo or mb6_5 < hi
let errors = errors + 1
end
meas tran mg6_6 min v(of_n6) from=122n to=133n
meas tran mb6_6 min v(ot_n6) from=122n to=133n
if mg6_6 > lo or mb6_6 < hi
let errors = errors + 1
end
meas tran mg6_7 min v(ot_n7) from=122n to=133n
meas tran mb6_7 min v(of_n7) from=122n to=133n
if mg6_7 > lo or mb6_7 < hi
let errors = errors + 1
end
meas tran mg8_0 min v(ot_n0) from=162n to=173n
meas tran mb8_0 min v(of_n0) from=162n to=173n
if mg8_0 > lo or mb8_0 < hi
let errors = errors + 1
end
meas tran tc8_0 when v(clk)=$&th rise=1 td=161n
meas tran to8_0 when v(ot_n0)=$&th fall=1 td=161n
let d = to8_0 - tc8_0
if d > tsa
let tsa = d
end
meas tran mg8_1 min v(of_n1) from=162n to=173n
meas tran mb8_1 min v(ot_n1) from=162n to=173n
if mg8_1 > lo or mb8_1 < hi
let errors = errors + 1
end
meas tran tc8_1 when v(clk)=$&th rise=1 td=161n
meas tran to8_1 when v(of_n1)=$&th fall=1 td=161n
let d = to8_1 - tc8_1
if d > tsa
let tsa = d
end
meas tran mg8_2 min v(ot_n2) from=162n to=173n
meas tran mb8_2 min v(of_n2) from=162n to=173n
if mg8_2 > lo or mb8_2 < hi
let errors = errors + 1
end
meas tran mg8_3 min v(of_n3) from=162n to=173n
meas tran mb8_3 min v(ot_n3) from=162n to=173n
if mg8_3 > lo or mb8_3 < hi
let errors = errors + 1
end
meas tran mg8_4 min v(ot_n4) from=162n to=173n
meas tran mb8_4 min v(of_n4) from=162n to=173n
if mg8_4 > lo or mb8_4 < hi
let errors = errors + 1
end
meas tran mg8_5 min v(of_n5) from=162n to=173n
meas tran mb8_5 min v(ot_n5) from=162n to=173n
if mg8_5 > lo or mb8_5 < hi
let errors = errors + 1
end
meas tran mg8_6 min v(ot_n6) from=162n to=173n
meas tran mb8_6 min v(of_n6) from=162n to=173n
if mg8_6 > lo or mb8_6 < hi
let errors = errors + 1
end
meas tran mg8_7 min v(of_n7) from=162n to=173n
meas tran mb8_7 min v(ot_n7) from=162n to=173n
if mg8_7 > lo or mb8_7 < hi
let errors = errors + 1
end
* restore: pre_n falling after each write to the pulled bitline back within 50 mV of vh
let trest = 0
let vr = vhv - 0.05
meas tran tp1_0 when v(pre_n)=$&th fall=1 td=22.1n
meas tran tr1_0 when v(blb0)=$&vr rise=1 td=22.1n
meas tran vw1_0 min v(blb0) from=22n to=32n
let d = tr1_0 - tp1_0
if d > trest
let trest = d
end
meas tran tp1_1 when v(pre_n)=$&th fall=1 td=22.1n
meas tran tr1_1 when v(bl1)=$&vr rise=1 td=22.1n
meas tran vw1_1 min v(bl1) from=22n to=32n
let d = tr1_1 - tp1_1
if d > trest
let trest = d
end
meas tran tp3_0 when v(pre_n)=$&th fall=1 td=62.1n
meas tran tr3_0 when v(bl0)=$&vr rise=1 td=62.1n
meas tran vw3_0 min v(bl0) from=62n to=72n
let d = tr3_0 - tp3_0
if d > trest
let trest = d
end
meas tran tp3_1 when v(pre_n)=$&th fall=1 td=62.1n
meas tran tr3_1 when v(blb1)=$&vr rise=1 td=62.1n
meas tran vw3_1 min v(blb1) from=62n to=72n
let d = tr3_1 - tp3_1
if d > trest
let trest = d
end
meas tran tp5_0 when v(pre_n)=$&th fall=1 td=102.1n
meas tran tr5_0 when v(bl0)=$&vr rise=1 td=102.1n
meas tran vw5_0 min v(bl0) from=102n to=112n
let d = tr5_0 - tp5_0
if d > trest
let trest = d
end
meas tran tp5_1 when v(pre_n)=$&th fall=1 td=102.1n
meas tran tr5_1 when v(blb1)=$&vr rise=1 td=102.1n
meas tran vw5_1 min v(blb1) from=102n to=112n
let d = tr5_1 - tp5_1
if d > trest
let trest = d
end
meas tran tp7_0 when v(pre_n)=$&th fall=1 td=142.1n
meas tran tr7_0 when v(blb0)=$&vr rise=1 td=142.1n
meas tran vw7_0 min v(blb0) from=142n to=152n
let d = tr7_0 - tp7_0
if d > trest
let trest = d
end
meas tran tp7_1 when v(pre_n)=$&th fall=1 td=142.1n
meas tran tr7_1 when v(bl1)=$&vr rise=1 td=142.1n
meas tran vw7_1 min v(bl1) from=142n to=152n
let d = tr7_1 - tp7_1
if d > trest
let trest = d
end
* cells of the other rows (columns 0 and 1) keep their data through the reads and writes
let disturb = 0
meas tran fq0_1 find v(xc0r1.q) at=181.5n
if abs(fq0_1 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq0_2 find v(xc0r2.q) at=181.5n
if abs(fq0_2 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq0_3 find v(xc0r3.q) at=181.5n
if abs(fq0_3 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq0_4 find v(xc0r4.q) at=181.5n
if abs(fq0_4 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq0_5 find v(xc0r5.q) at=181.5n
if abs(fq0_5 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq0_6 find v(xc0r6.q) at=181.5n
if abs(fq0_6 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq0_7 find v(xc0r7.q) at=181.5n
if abs(fq0_7 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq0_8 find v(xc0r8.q) at=181.5n
if abs(fq0_8 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq0_10 find v(xc0r10.q) at=181.5n
if abs(fq0_10 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq0_11 find v(xc0r11.q) at=181.5n
if abs(fq0_11 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq0_12 find v(xc0r12.q) at=181.5n
if abs(fq0_12 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq0_13 find v(xc0r13.q) at=181.5n
if abs(fq0_13 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq0_14 find v(xc0r14.q) at=181.5n
if abs(fq0_14 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq0_15 find v(xc0r15.q) at=181.5n
if abs(fq0_15 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq1_1 find v(xc1r1.q) at=181.5n
if abs(fq1_1 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq1_2 find v(xc1r2.q) at=181.5n
if abs(fq1_2 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq1_3 find v(xc1r3.q) at=181.5n
if abs(fq1_3 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq1_4 find v(xc1r4.q) at=181.5n
if abs(fq1_4 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq1_5 find v(xc1r5.q) at=181.5n
if abs(fq1_5 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq1_6 find v(xc1r6.q) at=181.5n
if abs(fq1_6 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq1_7 find v(xc1r7.q) at=181.5n
if abs(fq1_7 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq1_8 find v(xc1r8.q) at=181.5n
if abs(fq1_8 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq1_10 find v(xc1r10.q) at=181.5n
if abs(fq1_10 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq1_11 find v(xc1r11.q) at=181.5n
if abs(fq1_11 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq1_12 find v(xc1r12.q) at=181.5n
if abs(fq1_12 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq1_13 find v(xc1r13.q) at=181.5n
if abs(fq1_13 - vhv*0) > th
let disturb = disturb + 1
end
meas tran fq1_14 find v(xc1r14.q) at=181.5n
if abs(fq1_14 - vhv*1) > th
let disturb = disturb + 1
end
meas tran fq1_15 find v(xc1r15.q) at=181.5n
if abs(fq1_15 - vhv*0) > th
let disturb = disturb + 1
end
* FORCE (cycle 0) starts nothing
meas tran fwl max v(wlen) from=1.5n to=21.5n
meas tran fsa max v(saen) from=1.5n to=21.5n
meas tran fwe max v(wen) from=1.5n to=21.5n
let force_max = fwl
if fsa > force_max
let force_max = fsa
end
if fwe > force_max
let force_max = fwe
end
* charge from vh over the 8 access cycles, per cycle
meas tran qvh integ i(VH) from=22n to=182n
let q_pc = -qvh/8*1e12
let t_sa_ns = tsa*1e9
let restore_ns = trest*1e9
let f_ns = 0
echo "errors = $&errors"
echo "disturb = $&disturb"
echo "t_sa_ns = $&t_sa_ns"
echo "restore_ns = $&restore_ns"
echo "q_vh_pc = $&q_pc"
echo "force_max_v = $&force_max"
echo "v_half = $&vhv"
.endc
