* dss_half: one half, the same subcircuit for both (the mirror)
.subckt dss_half vh vl clk cenb web a0 a1 a2 a3
+ dt0 df0 dt1 df1 dt2 df2 dt3 df3 dt4 df4 dt5 df5 dt6 df6
+ otn0 ofn0 otn1 ofn1 otn2 ofn2 otn3 ofn3 otn4 ofn4 otn5 ofn5 otn6 ofn6
+ ble blbe wle pre_n saen sadone wen pon

* decoder and timer on the gated rail
xtim clk cenb web pre_n wlen saen sadone wen vhg vl dss_timer
xdec a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wle
+ vhg vl dss_rowdec
xpg pon vhg wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wle
+ wlen pre_n saen sadone wen vh vl dss_pgate
xarr bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 ble blbe
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wle vh vl dss_array

* inner columns' periphery
xpre0 bl0 blb0 pre_n vh dss_pre
xwd0  bl0 blb0 dt0 df0 wen vl dss_wdrv
xsa0  bl0 blb0 saen sadone otn0 ofn0 vh vl dss_sa
xpre1 bl1 blb1 pre_n vh dss_pre
xwd1  bl1 blb1 dt1 df1 wen vl dss_wdrv
xsa1  bl1 blb1 saen sadone otn1 ofn1 vh vl dss_sa
xpre2 bl2 blb2 pre_n vh dss_pre
xwd2  bl2 blb2 dt2 df2 wen vl dss_wdrv
xsa2  bl2 blb2 saen sadone otn2 ofn2 vh vl dss_sa
xpre3 bl3 blb3 pre_n vh dss_pre
xwd3  bl3 blb3 dt3 df3 wen vl dss_wdrv
xsa3  bl3 blb3 saen sadone otn3 ofn3 vh vl dss_sa
xpre4 bl4 blb4 pre_n vh dss_pre
xwd4  bl4 blb4 dt4 df4 wen vl dss_wdrv
xsa4  bl4 blb4 saen sadone otn4 ofn4 vh vl dss_sa
xpre5 bl5 blb5 pre_n vh dss_pre
xwd5  bl5 blb5 dt5 df5 wen vl dss_wdrv
xsa5  bl5 blb5 saen sadone otn5 ofn5 vh vl dss_sa
xpre6 bl6 blb6 pre_n vh dss_pre
xwd6  bl6 blb6 dt6 df6 wen vl dss_wdrv
xsa6  bl6 blb6 saen sadone otn6 ofn6 vh vl dss_sa

* wiring, by class (macro/dss_wires.sp)
* timer lines across the inner columns
cwpre pre_n vl {7*w_pre_col}
cwsae saen  vl {7*w_saen_col}
cwsad sadone vl {7*w_sadone_col}
cwwen wen   vl {7*w_wen_col}
cwlen wlen  vl {w_gate}
* inner columns: bitlines' periphery, write pulses, sense amplifier outputs
cwbl0 bl0 vl {w_bl_col}
cwblb0 blb0 vl {w_bl_col}
cwdt0 dt0 vl {w_up_out}
cwdf0 df0 vl {w_up_out}
cwot0 otn0 vl {w_sa_out}
cwof0 ofn0 vl {w_sa_out}
cwbl1 bl1 vl {w_bl_col}
cwblb1 blb1 vl {w_bl_col}
cwdt1 dt1 vl {w_up_out}
cwdf1 df1 vl {w_up_out}
cwot1 otn1 vl {w_sa_out}
cwof1 ofn1 vl {w_sa_out}
cwbl2 bl2 vl {w_bl_col}
cwblb2 blb2 vl {w_bl_col}
cwdt2 dt2 vl {w_up_out}
cwdf2 df2 vl {w_up_out}
cwot2 otn2 vl {w_sa_out}
cwof2 ofn2 vl {w_sa_out}
cwbl3 bl3 vl {w_bl_col}
cwblb3 blb3 vl {w_bl_col}
cwdt3 dt3 vl {w_up_out}
cwdf3 df3 vl {w_up_out}
cwot3 otn3 vl {w_sa_out}
cwof3 ofn3 vl {w_sa_out}
cwbl4 bl4 vl {w_bl_col}
cwblb4 blb4 vl {w_bl_col}
cwdt4 dt4 vl {w_up_out}
cwdf4 df4 vl {w_up_out}
cwot4 otn4 vl {w_sa_out}
cwof4 ofn4 vl {w_sa_out}
cwbl5 bl5 vl {w_bl_col}
cwblb5 blb5 vl {w_bl_col}
cwdt5 dt5 vl {w_up_out}
cwdf5 df5 vl {w_up_out}
cwot5 otn5 vl {w_sa_out}
cwof5 ofn5 vl {w_sa_out}
cwbl6 bl6 vl {w_bl_col}
cwblb6 blb6 vl {w_bl_col}
cwdt6 dt6 vl {w_up_out}
cwdf6 df6 vl {w_up_out}
cwot6 otn6 vl {w_sa_out}
cwof6 ofn6 vl {w_sa_out}
.ends dss_half
