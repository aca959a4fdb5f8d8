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

* timer lines across the half, 30 um
cwpre pre_n vl 6f
cwsae saen  vl 6f
cwsad sadone vl 6f
cwwen wen   vl 6f
.ends dss_half
