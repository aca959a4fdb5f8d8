* slice: the drawn slice alone, bits 7 and 8 written 1 and 0 and read back through their shifters
.param vh={vdd/2}

* supplies; VMID held at half the stack by bench equipment
vstack vstack 0 {vdd}
vmid vmid 0 {vdd/2}
vcore vcore 0 {vcore}
vss vss 0 0

.subckt drv a y vh vl wn=1 wp=2
* kit-device inverter driving a slice input, about 100 ps edges
xmn y a vl vl sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vh vh sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* cycles of 20 ns from 5 ns: FORCE (every data pulse high, then low), write bit 7 = 1 and bit 8 = 0,
* read, write bit 7 = 0 and bit 8 = 1, read. Driver inputs are the complements of the pulses.
vdt7 dt7_i 0 pwl(0n {vcore} 5n {vcore} 5.1n 0 15n 0 15.1n {vcore} 25.4n {vcore} 25.5n 0 35n 0 35.1n {vcore})
vdf7 df7_i 0 pwl(0n {vcore} 5n {vcore} 5.1n 0 15n 0 15.1n {vcore} 65.4n {vcore} 65.5n 0 75n 0 75.1n {vcore})
vdt8 dt8_i 0 pwl(0n {vcore} 5n {vcore} 5.1n 0 15n 0 15.1n {vcore} 65.4n {vcore} 65.5n 0 75n 0 75.1n {vcore})
vdf8 df8_i 0 pwl(0n {vcore} 5n {vcore} 5.1n 0 15n 0 15.1n {vcore} 25.4n {vcore} 25.5n 0 35n 0 35.1n {vcore})
vrst rst_i 0 pwl(0 0 17n 0 17.1n {vcore})
vpre7 pre7_i vss pwl(0n {vh} 26n {vh} 26.1n 0 31.5n 0 31.6n {vh} 46n {vh} 46.1n 0 51.5n 0 51.6n {vh} 66n {vh} 66.1n 0 71.5n 0 71.6n {vh} 86n {vh} 86.1n 0 91.5n 0 91.6n {vh})
vwl7 wl7_i vss pwl(0n {vh} 26.5n {vh} 26.6n 0 30n 0 30.1n {vh} 46.5n {vh} 46.6n 0 50n 0 50.1n {vh} 66.5n {vh} 66.6n 0 70n 0 70.1n {vh} 86.5n {vh} 86.6n 0 90n 0 90.1n {vh})
vwen7 wen7_i vss pwl(0n {vh} 26.5n {vh} 26.6n 0 30n 0 30.1n {vh} 66.5n {vh} 66.6n 0 70n 0 70.1n {vh})
vsaen7 saen7_i vss pwl(0n {vh} 48.2n {vh} 48.3n 0 55.5n 0 55.6n {vh} 88.2n {vh} 88.3n 0 95.5n 0 95.6n {vh})
vsadone7 sadone7_i vss pwl(0n {vh} 48.7n {vh} 48.8n 0 55.5n 0 55.6n {vh} 88.7n {vh} 88.8n 0 95.5n 0 95.6n {vh})
vpre8 pre8_i vmid pwl(0n {vh} 26n {vh} 26.1n 0 31.5n 0 31.6n {vh} 46n {vh} 46.1n 0 51.5n 0 51.6n {vh} 66n {vh} 66.1n 0 71.5n 0 71.6n {vh} 86n {vh} 86.1n 0 91.5n 0 91.6n {vh})
vwl8 wl8_i vmid pwl(0n {vh} 26.5n {vh} 26.6n 0 30n 0 30.1n {vh} 46.5n {vh} 46.6n 0 50n 0 50.1n {vh} 66.5n {vh} 66.6n 0 70n 0 70.1n {vh} 86.5n {vh} 86.6n 0 90n 0 90.1n {vh})
vwen8 wen8_i vmid pwl(0n {vh} 26.5n {vh} 26.6n 0 30n 0 30.1n {vh} 66.5n {vh} 66.6n 0 70n 0 70.1n {vh})
vsaen8 saen8_i vmid pwl(0n {vh} 48.2n {vh} 48.3n 0 55.5n 0 55.6n {vh} 88.2n {vh} 88.3n 0 95.5n 0 95.6n {vh})
vsadone8 sadone8_i vmid pwl(0n {vh} 48.7n {vh} 48.8n 0 55.5n 0 55.6n {vh} 88.7n {vh} 88.8n 0 95.5n 0 95.6n {vh})

* core-rail drivers: write pulses, down-shifter reset
xddt7 dt7_i dt7 vcore vss drv wn=2 wp=4
xddf7 df7_i df7 vcore vss drv wn=2 wp=4
xddt8 dt8_i dt8 vcore vss drv wn=2 wp=4
xddf8 df8_i df8 vcore vss drv wn=2 wp=4
xdrst rst_i rst vcore vss drv
* the timer's pulses and wordline 15 on each half's rails
xdpre7 pre7_i pre7_n vmid vss drv
xdwl7 wl7_i wl7 vmid vss drv
xdwen7 wen7_i wen7 vmid vss drv
xdsaen7 saen7_i saen7 vmid vss drv
xdsadone7 sadone7_i sadone7 vmid vss drv
xdpre8 pre8_i pre8_n vstack vmid drv
xdwl8 wl8_i wl8 vstack vmid drv
xdwen8 wen8_i wen8 vstack vmid drv
xdsaen8 saen8_i saen8 vstack vmid drv
xdsadone8 sadone8_i sadone8 vstack vmid drv

xdut vstack vmid vss vcore rst
+ bl7 blb7 wl7 pre7_n saen7 sadone7 wen7 wt7 wf7 ot7_n of7_n
+ bl8 blb8 wl8 pre8_n saen8 sadone8 wen8 dt8 df8 s8_n r8_n dss_slice

* bit 7's shifters, which sit in dss_core beside the slice, and their wires (20 um of metal 2)
xu7t dt7 wt7 vss vcore vss vmid vss dss_lsh
xu7f df7 wf7 vss vcore vss vmid vss dss_lsh
xd7t ot7_n s7_n rst vmid vss vcore vss dss_lsh
xd7f of7_n r7_n rst vmid vss vcore vss dss_lsh
cwt7 wt7 vss 4f
cwf7 wf7 vss 4f

* output latch inputs on the core rail load the down-shifters
xls7 s7_n ls7 vcore vss drv wn=0.84 wp=1.26
xlr7 r7_n lr7 vcore vss drv wn=0.84 wp=1.26
xls8 s8_n ls8 vcore vss drv wn=0.84 wp=1.26
xlr8 r8_n lr8 vcore vss drv wn=0.84 wp=1.26

* the rest of each column: 15 cells holding a checkerboard, wordlines low, and the bitline wires
xl7_0 bl7 blb7 vss vmid vss dss_bit6t
xl7_1 bl7 blb7 vss vmid vss dss_bit6t
xl7_2 bl7 blb7 vss vmid vss dss_bit6t
xl7_3 bl7 blb7 vss vmid vss dss_bit6t
xl7_4 bl7 blb7 vss vmid vss dss_bit6t
xl7_5 bl7 blb7 vss vmid vss dss_bit6t
xl7_6 bl7 blb7 vss vmid vss dss_bit6t
xl7_7 bl7 blb7 vss vmid vss dss_bit6t
xl7_8 bl7 blb7 vss vmid vss dss_bit6t
xl7_9 bl7 blb7 vss vmid vss dss_bit6t
xl7_10 bl7 blb7 vss vmid vss dss_bit6t
xl7_11 bl7 blb7 vss vmid vss dss_bit6t
xl7_12 bl7 blb7 vss vmid vss dss_bit6t
xl7_13 bl7 blb7 vss vmid vss dss_bit6t
xl7_14 bl7 blb7 vss vmid vss dss_bit6t
xl8_0 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_1 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_2 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_3 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_4 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_5 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_6 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_7 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_8 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_9 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_10 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_11 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_12 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_13 bl8 blb8 vmid vstack vmid dss_bit6t
xl8_14 bl8 blb8 vmid vstack vmid dss_bit6t
cbl7 bl7 vss 8f
cblb7 blb7 vss 8f
cbl8 bl8 vmid 8f
cblb8 blb8 vmid 8f
.ic v(xl7_0.q)={vh} v(xl7_0.qb)=0 v(xl8_0.q)={vh} v(xl8_0.qb)={vdd}
.ic v(xl7_1.q)=0 v(xl7_1.qb)={vh} v(xl8_1.q)={vdd} v(xl8_1.qb)={vh}
.ic v(xl7_2.q)={vh} v(xl7_2.qb)=0 v(xl8_2.q)={vh} v(xl8_2.qb)={vdd}
.ic v(xl7_3.q)=0 v(xl7_3.qb)={vh} v(xl8_3.q)={vdd} v(xl8_3.qb)={vh}
.ic v(xl7_4.q)={vh} v(xl7_4.qb)=0 v(xl8_4.q)={vh} v(xl8_4.qb)={vdd}
.ic v(xl7_5.q)=0 v(xl7_5.qb)={vh} v(xl8_5.q)={vdd} v(xl8_5.qb)={vh}
.ic v(xl7_6.q)={vh} v(xl7_6.qb)=0 v(xl8_6.q)={vh} v(xl8_6.qb)={vdd}
.ic v(xl7_7.q)=0 v(xl7_7.qb)={vh} v(xl8_7.q)={vdd} v(xl8_7.qb)={vh}
.ic v(xl7_8.q)={vh} v(xl7_8.qb)=0 v(xl8_8.q)={vh} v(xl8_8.qb)={vdd}
.ic v(xl7_9.q)=0 v(xl7_9.qb)={vh} v(xl8_9.q)={vdd} v(xl8_9.qb)={vh}
.ic v(xl7_10.q)={vh} v(xl7_10.qb)=0 v(xl8_10.q)={vh} v(xl8_10.qb)={vdd}
.ic v(xl7_11.q)=0 v(xl7_11.qb)={vh} v(xl8_11.q)={vdd} v(xl8_11.qb)={vh}
.ic v(xl7_12.q)={vh} v(xl7_12.qb)=0 v(xl8_12.q)={vh} v(xl8_12.qb)={vdd}
.ic v(xl7_13.q)=0 v(xl7_13.qb)={vh} v(xl8_13.q)={vdd} v(xl8_13.qb)={vh}
.ic v(xl7_14.q)={vh} v(xl7_14.qb)=0 v(xl8_14.q)={vh} v(xl8_14.qb)={vdd}

.control
set num_threads=1
save s7_n r7_n s8_n r8_n bl7 blb7 bl8 blb8 vcore vmid vstack xl7_0.q xl7_1.q xl7_2.q xl7_3.q xl7_4.q
+ xl7_5.q xl7_6.q xl7_7.q xl7_8.q xl7_9.q xl7_10.q xl7_11.q xl7_12.q xl7_13.q xl7_14.q xl8_0.q
+ xl8_1.q xl8_2.q xl8_3.q xl8_4.q xl8_5.q xl8_6.q xl8_7.q xl8_8.q xl8_9.q xl8_10.q xl8_11.q xl8_12.q
+ xl8_13.q xl8_14.q
tran 10p 105n
meas tran vc find v(vcore) at=1n
meas tran vm find v(vmid) at=1n
meas tran vs find v(vstack) at=1n
let lo = 0.2*vc
let hi = 0.8*vc
let errors = 0
* reads: the cycle at 45 ns returns bit 7 = 1 (s7_n pulses) and bit 8 = 0 (r8_n pulses),
* the cycle at 85 ns the opposite; the other output stays high
meas tran a7s min v(s7_n) from=47n to=60n
meas tran a7r min v(r7_n) from=47n to=60n
meas tran a8s min v(s8_n) from=47n to=60n
meas tran a8r min v(r8_n) from=47n to=60n
meas tran b7s min v(s7_n) from=87n to=100n
meas tran b7r min v(r7_n) from=87n to=100n
meas tran b8s min v(s8_n) from=87n to=100n
meas tran b8r min v(r8_n) from=87n to=100n
let errors = errors + (a7s gt lo) + (a7r lt hi) + (a8r gt lo) + (a8s lt hi)
let errors = errors + (b7r gt lo) + (b7s lt hi) + (b8s gt lo) + (b8r lt hi)
* no output pulses in the write cycles
meas tran w7s min v(s7_n) from=22n to=40n
meas tran w7r min v(r7_n) from=22n to=40n
meas tran w8s min v(s8_n) from=22n to=40n
meas tran w8r min v(r8_n) from=22n to=40n
let errors = errors + (w7s lt hi) + (w7r lt hi) + (w8s lt hi) + (w8r lt hi)
* the column's other cells hold their data from the start (before the first edge) to the end
let nbad = 0
meas tran p7_0 find v(xl7_0.q) at=4n
meas tran e7_0 find v(xl7_0.q) at=104n
meas tran p8_0 find v(xl8_0.q) at=4n
meas tran e8_0 find v(xl8_0.q) at=104n
let nbad = nbad + (p7_0 lt 0.9*vm) + (e7_0 lt 0.9*vm) + (p8_0 gt vm + 0.1*(vs-vm)) + (e8_0 gt vm + 0.1*(vs-vm))
meas tran p7_1 find v(xl7_1.q) at=4n
meas tran e7_1 find v(xl7_1.q) at=104n
meas tran p8_1 find v(xl8_1.q) at=4n
meas tran e8_1 find v(xl8_1.q) at=104n
let nbad = nbad + (p7_1 gt 0.1*vm) + (e7_1 gt 0.1*vm) + (p8_1 lt vs - 0.1*(vs-vm)) + (e8_1 lt vs - 0.1*(vs-vm))
meas tran p7_2 find v(xl7_2.q) at=4n
meas tran e7_2 find v(xl7_2.q) at=104n
meas tran p8_2 find v(xl8_2.q) at=4n
meas tran e8_2 find v(xl8_2.q) at=104n
let nbad = nbad + (p7_2 lt 0.9*vm) + (e7_2 lt 0.9*vm) + (p8_2 gt vm + 0.1*(vs-vm)) + (e8_2 gt vm + 0.1*(vs-vm))
meas tran p7_3 find v(xl7_3.q) at=4n
meas tran e7_3 find v(xl7_3.q) at=104n
meas tran p8_3 find v(xl8_3.q) at=4n
meas tran e8_3 find v(xl8_3.q) at=104n
let nbad = nbad + (p7_3 gt 0.1*vm) + (e7_3 gt 0.1*vm) + (p8_3 lt vs - 0.1*(vs-vm)) + (e8_3 lt vs - 0.1*(vs-vm))
meas tran p7_4 find v(xl7_4.q) at=4n
meas tran e7_4 find v(xl7_4.q) at=104n
meas tran p8_4 find v(xl8_4.q) at=4n
meas tran e8_4 find v(xl8_4.q) at=104n
let nbad = nbad + (p7_4 lt 0.9*vm) + (e7_4 lt 0.9*vm) + (p8_4 gt vm + 0.1*(vs-vm)) + (e8_4 gt vm + 0.1*(vs-vm))
meas tran p7_5 find v(xl7_5.q) at=4n
meas tran e7_5 find v(xl7_5.q) at=104n
meas tran p8_5 find v(xl8_5.q) at=4n
meas tran e8_5 find v(xl8_5.q) at=104n
let nbad = nbad + (p7_5 gt 0.1*vm) + (e7_5 gt 0.1*vm) + (p8_5 lt vs - 0.1*(vs-vm)) + (e8_5 lt vs - 0.1*(vs-vm))
meas tran p7_6 find v(xl7_6.q) at=4n
meas tran e7_6 find v(xl7_6.q) at=104n
meas tran p8_6 find v(xl8_6.q) at=4n
meas tran e8_6 find v(xl8_6.q) at=104n
let nbad = nbad + (p7_6 lt 0.9*vm) + (e7_6 lt 0.9*vm) + (p8_6 gt vm + 0.1*(vs-vm)) + (e8_6 gt vm + 0.1*(vs-vm))
meas tran p7_7 find v(xl7_7.q) at=4n
meas tran e7_7 find v(xl7_7.q) at=104n
meas tran p8_7 find v(xl8_7.q) at=4n
meas tran e8_7 find v(xl8_7.q) at=104n
let nbad = nbad + (p7_7 gt 0.1*vm) + (e7_7 gt 0.1*vm) + (p8_7 lt vs - 0.1*(vs-vm)) + (e8_7 lt vs - 0.1*(vs-vm))
meas tran p7_8 find v(xl7_8.q) at=4n
meas tran e7_8 find v(xl7_8.q) at=104n
meas tran p8_8 find v(xl8_8.q) at=4n
meas tran e8_8 find v(xl8_8.q) at=104n
let nbad = nbad + (p7_8 lt 0.9*vm) + (e7_8 lt 0.9*vm) + (p8_8 gt vm + 0.1*(vs-vm)) + (e8_8 gt vm + 0.1*(vs-vm))
meas tran p7_9 find v(xl7_9.q) at=4n
meas tran e7_9 find v(xl7_9.q) at=104n
meas tran p8_9 find v(xl8_9.q) at=4n
meas tran e8_9 find v(xl8_9.q) at=104n
let nbad = nbad + (p7_9 gt 0.1*vm) + (e7_9 gt 0.1*vm) + (p8_9 lt vs - 0.1*(vs-vm)) + (e8_9 lt vs - 0.1*(vs-vm))
meas tran p7_10 find v(xl7_10.q) at=4n
meas tran e7_10 find v(xl7_10.q) at=104n
meas tran p8_10 find v(xl8_10.q) at=4n
meas tran e8_10 find v(xl8_10.q) at=104n
let nbad = nbad + (p7_10 lt 0.9*vm) + (e7_10 lt 0.9*vm) + (p8_10 gt vm + 0.1*(vs-vm)) + (e8_10 gt vm + 0.1*(vs-vm))
meas tran p7_11 find v(xl7_11.q) at=4n
meas tran e7_11 find v(xl7_11.q) at=104n
meas tran p8_11 find v(xl8_11.q) at=4n
meas tran e8_11 find v(xl8_11.q) at=104n
let nbad = nbad + (p7_11 gt 0.1*vm) + (e7_11 gt 0.1*vm) + (p8_11 lt vs - 0.1*(vs-vm)) + (e8_11 lt vs - 0.1*(vs-vm))
meas tran p7_12 find v(xl7_12.q) at=4n
meas tran e7_12 find v(xl7_12.q) at=104n
meas tran p8_12 find v(xl8_12.q) at=4n
meas tran e8_12 find v(xl8_12.q) at=104n
let nbad = nbad + (p7_12 lt 0.9*vm) + (e7_12 lt 0.9*vm) + (p8_12 gt vm + 0.1*(vs-vm)) + (e8_12 gt vm + 0.1*(vs-vm))
meas tran p7_13 find v(xl7_13.q) at=4n
meas tran e7_13 find v(xl7_13.q) at=104n
meas tran p8_13 find v(xl8_13.q) at=4n
meas tran e8_13 find v(xl8_13.q) at=104n
let nbad = nbad + (p7_13 gt 0.1*vm) + (e7_13 gt 0.1*vm) + (p8_13 lt vs - 0.1*(vs-vm)) + (e8_13 lt vs - 0.1*(vs-vm))
meas tran p7_14 find v(xl7_14.q) at=4n
meas tran e7_14 find v(xl7_14.q) at=104n
meas tran p8_14 find v(xl8_14.q) at=4n
meas tran e8_14 find v(xl8_14.q) at=104n
let nbad = nbad + (p7_14 lt 0.9*vm) + (e7_14 lt 0.9*vm) + (p8_14 gt vm + 0.1*(vs-vm)) + (e8_14 gt vm + 0.1*(vs-vm))
let errors = errors + nbad
echo "bit_errors = $&errors"
.endc
.end
