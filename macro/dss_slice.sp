* dss_slice: the stack boundary, the unit that is drawn
.subckt dss_slice vstack vmid vss vcore rst
+ bl7 blb7 wl7 pre7_n saen7 sadone7 wen7 wt7 wf7 ot7_n of7_n
+ bl8 blb8 wl8 pre8_n saen8 sadone8 wen8 dt8 df8 s8_n r8_n

* bit 7, bottom half: vh = VMID, vl = VSS
xcb   bl7 blb7 wl7 vmid vss dss_bit6t
xpre7 bl7 blb7 pre7_n vmid dss_pre
xwd7  bl7 blb7 wt7 wf7 wen7 vss dss_wdrv
xsa7  bl7 blb7 saen7 sadone7 ot7_n of7_n vmid vss dss_sa

* bit 8, top half: vh = VSTACK, vl = VMID (NMOS in deep n-well, p-well on VMID)
xct   bl8 blb8 wl8 vstack vmid dss_bit6t
xpre8 bl8 blb8 pre8_n vstack dss_pre
xwd8  bl8 blb8 dt8h df8h wen8 vmid dss_wdrv
xsa8  bl8 blb8 saen8 sadone8 ot8h of8h vstack vmid dss_sa
*     in   out  rst   sh     sl   dh     dl
xut8  dt8  dt8h vmid  vcore  vss  vstack vmid dss_lsh
xuf8  df8  df8h vmid  vcore  vss  vstack vmid dss_lsh
xdt8  ot8h s8_n rst   vstack vmid vcore  vss  dss_lsh
xdf8  of8h r8_n rst   vstack vmid vcore  vss  dss_lsh
.ends dss_slice
