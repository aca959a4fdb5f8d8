* dss_slice: the stack boundary, the unit that is drawn (specification, use case 4). Bit 7 (bottom
* half, VMID/VSS) and bit 8 (top half, VSTACK/VMID) side by side across the deep n-well edge: each
* column's periphery (precharge, write driver, sense amplifier), its row-15 cell, and the bit's four
* shifters (dt/df up from the core rail, ot_n/of_n down to it). dss_core instantiates it once; the
* halves bring it their edge column's bitlines, wordline 15 and their timer's pulses.
*
* Core-rail ports: dt7/df7, dt8/df8 (write pulses from dss_wsplit), s7_n/r7_n, s8_n/r8_n (read
* pulses to dss_outlat), rst (down-shifters to rest). Half ports: *7 on the bottom half's rails,
* *8 on the top half's.
.subckt dss_slice vstack vmid vss vcore rst
+ bl7 blb7 wl7 pre7_n saen7 sadone7 wen7 dt7 df7 s7_n r7_n
+ bl8 blb8 wl8 pre8_n saen8 sadone8 wen8 dt8 df8 s8_n r8_n

* ---- bit 7, bottom half: vh = VMID, vl = VSS
xcb   bl7 blb7 wl7 vmid vss dss_bit6t
xpre7 bl7 blb7 pre7_n vmid dss_pre
xwd7  bl7 blb7 dt7h df7h wen7 vss dss_wdrv
xsa7  bl7 blb7 saen7 sadone7 ot7h of7h vmid vss dss_sa
*     in   out  rst  sh    sl  dh    dl
xut7  dt7  dt7h vss  vcore vss vmid  vss dss_lsh
xuf7  df7  df7h vss  vcore vss vmid  vss dss_lsh
xdt7  ot7h s7_n rst  vmid  vss vcore vss dss_lsh
xdf7  of7h r7_n rst  vmid  vss vcore vss dss_lsh

* ---- bit 8, top half: vh = VSTACK, vl = VMID (NMOS in deep n-well, p-well on VMID)
xct   bl8 blb8 wl8 vstack vmid dss_bit6t
xpre8 bl8 blb8 pre8_n vstack dss_pre
xwd8  bl8 blb8 dt8h df8h wen8 vmid dss_wdrv
xsa8  bl8 blb8 saen8 sadone8 ot8h of8h vstack vmid dss_sa
xut8  dt8  dt8h vmid  vcore vss  vstack vmid dss_lsh
xuf8  df8  df8h vmid  vcore vss  vstack vmid dss_lsh
xdt8  ot8h s8_n rst   vstack vmid vcore vss dss_lsh
xdf8  of8h r8_n rst   vstack vmid vcore vss dss_lsh

* Wire estimates: the timer lines' last column (3.8 um of metal 2 each) and the shifter lines
* between the slice's shifter row and its columns (about 20 um of metal 2, 4 fF).
cwp7 pre7_n vss 1f
cws7 saen7 vss 1f
cwd7 sadone7 vss 1f
cww7 wen7 vss 1f
cwp8 pre8_n vmid 1f
cws8 saen8 vmid 1f
cwd8 sadone8 vmid 1f
cww8 wen8 vmid 1f
cwt7 dt7h vss 4f
cwf7 df7h vss 4f
cwt8 dt8h vmid 4f
cwf8 df8h vmid 4f
.ends dss_slice
