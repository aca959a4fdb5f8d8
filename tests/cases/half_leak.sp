* half_leak: one half of dilstacksram at rest (dss_half between 1.7325 V and ground, every input
* low as in STANDBY, pon low: the standby gate off, the decoder's and timer's rail vhg at its
* leakage level and their outputs clamped; its cells holding the checkerboard by .ic through the operating point of a
* 10 ps transient), at ff (3.465 V stack, 85 C): the half's supply current, and every MOSFET's
* current for tools/half_leak.py to sum by block. Run: make half-leak (which puts the kit's ff
* models, the leaf netlists, dss_array, dss_half and the .ic lines in front of this deck).
.options klu
* the gated rail's first guess at the low rail (without it the operating point steps gmin)
.nodeset v(xh.vhg)=0
vh vh 0 1.7325
xh vh 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ otn0 ofn0 otn1 ofn1 otn2 ofn2 otn3 ofn3 otn4 ofn4 otn5 ofn5 otn6 ofn6
+ ble blbe wle pre_n saen sadone wen 0 dss_half
.control
tran 1p 10p
let i_half = -i(vh)[0]
let v_gated = v(xh.vhg)[0]
print i_half v_gated
show m : id vgs vds > half_leak_devices.txt
.endc
.end
