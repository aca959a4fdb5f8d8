* slice: the drawn slice alone, bits 7 and 8 written 1 and 0 and read back (bit 8 through its shifters)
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
vdt7 dt7_i 0 pwl(0n {vh} 5n {vh} 5.1n 0 15n 0 15.1n {vh} 25.4n {vh} 25.5n 0 35n 0 35.1n {vh})
vdf7 df7_i 0 pwl(0n {vh} 5n {vh} 5.1n 0 15n 0 15.1n {vh} 65.4n {vh} 65.5n 0 75n 0 75.1n {vh})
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

* core-rail drivers: bit 8's write pulses, down-shifter reset; bit 7's write pulses on its half's
* rails (its up-shifters sit in dss_core), with the wires from them (20 um of metal 2)
xdwt7 dt7_i wt7 vmid vss drv wn=2 wp=4
xdwf7 df7_i wf7 vmid vss drv wn=2 wp=4
cwt7 wt7 vss 4f
cwf7 wf7 vss 4f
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

* next stages: bit 7's down-shifter inputs on its half's rails, the output latch inputs on the core rail
xlt7 ot7_n lt7 vmid vss drv wn=0.65 wp=1.3
xlf7 of7_n lf7 vmid vss drv wn=0.65 wp=1.3
xls8 s8_n ls8 vcore vss drv wn=0.84 wp=1.26
xlr8 r8_n lr8 vcore vss drv wn=0.84 wp=1.26

* the rest of each column: the other 15 cells' pass gates as one off nfet as wide on each bitline
* (junction areas of 15 cells), and the bitline wires (16 cells, 8 fF)
xsbl7 bl7 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xsblb7 blb7 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xsbl8 bl8 vmid vmid vmid sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3
xsblb8 blb8 vmid vmid vmid sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3
cbl7 bl7 vss 8f
cblb7 blb7 vss 8f
cbl8 bl8 vmid 8f
cblb8 blb8 vmid 8f

.control
set num_threads=1
save ot7_n of7_n lt7 lf7 s8_n r8_n bl7 blb7 bl8 blb8 vcore vmid vstack
tran 10p 105n
meas tran vc find v(vcore) at=1n
meas tran vm find v(vmid) at=1n
meas tran vs find v(vstack) at=1n
let lo7 = 0.2*vm
let hi7 = 0.8*vm
let lo = 0.2*vc
let hi = 0.8*vc
* reads: the cycle at 45 ns returns bit 7 = 1 (ot7_n pulses) and bit 8 = 0 (r8_n pulses),
* the cycle at 85 ns the opposite; the other output stays high. Bit 7 is read at its next stage's
* output (lt7, lf7: inverted), as its down-shifter sees it.
meas tran a7s max v(lt7) from=47n to=60n
meas tran a7r max v(lf7) from=47n to=60n
meas tran a8s min v(s8_n) from=47n to=60n
meas tran a8r min v(r8_n) from=47n to=60n
meas tran b7s max v(lt7) from=87n to=100n
meas tran b7r max v(lf7) from=87n to=100n
meas tran b8s min v(s8_n) from=87n to=100n
meas tran b8r min v(r8_n) from=87n to=100n
let errors = (a7s lt hi7) + (a7r gt lo7) + (a8r gt lo) + (a8s lt hi)
let errors = errors + (b7r lt hi7) + (b7s gt lo7) + (b8s gt lo) + (b8r lt hi)
* no output pulses in the write cycles
meas tran w7s max v(lt7) from=22n to=40n
meas tran w7r max v(lf7) from=22n to=40n
meas tran w8s min v(s8_n) from=22n to=40n
meas tran w8r min v(r8_n) from=22n to=40n
let errors = errors + (w7s gt lo7) + (w7r gt lo7) + (w8s lt hi) + (w8r lt hi)
echo "bit_errors = $&errors"
.endc
.end
