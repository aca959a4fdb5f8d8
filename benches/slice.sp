* slice: the drawn slice alone, bits 7 and 8 written 1 and 0 and read back (bit 8 through its shifters)
.param vtop={vdd/2}
.param vbot={vdd-vtop}

* supplies; VMID held by bench equipment, at half the stack unless vtop is set (--at vtop=1.3)
vstack vstack 0 {vdd}
vmid vmid 0 {vdd-vtop}
vcore vcore 0 {vcore}
vss vss 0 0

.subckt drv a y vh vl wn=1 wp=2
* kit-device inverter driving a slice input, about 100 ps edges
xmn y a vl vl sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vh vh sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* cycles of 20 ns from 5 ns: FORCE (every data pulse high, then low), write bit 7 = 1 and bit 8 = 0,
* read, write bit 7 = 0 and bit 8 = 1, read. Driver inputs are the complements of the pulses.
vdt7 dt7_i 0 pwl(0n {vbot} 5n {vbot} 5.1n 0 15n 0 15.1n {vbot} 25.4n {vbot} 25.5n 0 35n 0 35.1n {vbot})
vdf7 df7_i 0 pwl(0n {vbot} 5n {vbot} 5.1n 0 15n 0 15.1n {vbot} 65.4n {vbot} 65.5n 0 75n 0 75.1n {vbot})
vdt8 dt8_i 0 pwl(0n {vcore} 5n {vcore} 5.1n 0 15n 0 15.1n {vcore} 65.4n {vcore} 65.5n 0 75n 0 75.1n {vcore})
vdf8 df8_i 0 pwl(0n {vcore} 5n {vcore} 5.1n 0 15n 0 15.1n {vcore} 25.4n {vcore} 25.5n 0 35n 0 35.1n {vcore})
vrst rst_i 0 pwl(0 0 17n 0 17.1n {vcore})
vpre7 pre7_i vss pwl(0n {vbot} 26n {vbot} 26.1n 0 31.5n 0 31.6n {vbot} 46n {vbot} 46.1n 0 51.5n 0 51.6n {vbot} 66n {vbot} 66.1n 0 71.5n 0 71.6n {vbot} 86n {vbot} 86.1n 0 91.5n 0 91.6n {vbot})
vwl7 wl7_i vss pwl(0n {vbot} 26.5n {vbot} 26.6n 0 30n 0 30.1n {vbot} 46.5n {vbot} 46.6n 0 50n 0 50.1n {vbot} 66.5n {vbot} 66.6n 0 70n 0 70.1n {vbot} 86.5n {vbot} 86.6n 0 90n 0 90.1n {vbot})
vwen7 wen7_i vss pwl(0n {vbot} 26.5n {vbot} 26.6n 0 30n 0 30.1n {vbot} 66.5n {vbot} 66.6n 0 70n 0 70.1n {vbot})
vsaen7 saen7_i vss pwl(0n {vbot} 48.2n {vbot} 48.3n 0 55.5n 0 55.6n {vbot} 88.2n {vbot} 88.3n 0 95.5n 0 95.6n {vbot})
vsadone7 sadone7_i vss pwl(0n {vbot} 48.7n {vbot} 48.8n 0 55.5n 0 55.6n {vbot} 88.7n {vbot} 88.8n 0 95.5n 0 95.6n {vbot})
vpre8 pre8_i vmid pwl(0n {vtop} 26n {vtop} 26.1n 0 31.5n 0 31.6n {vtop} 46n {vtop} 46.1n 0 51.5n 0 51.6n {vtop} 66n {vtop} 66.1n 0 71.5n 0 71.6n {vtop} 86n {vtop} 86.1n 0 91.5n 0 91.6n {vtop})
vwl8 wl8_i vmid pwl(0n {vtop} 26.5n {vtop} 26.6n 0 30n 0 30.1n {vtop} 46.5n {vtop} 46.6n 0 50n 0 50.1n {vtop} 66.5n {vtop} 66.6n 0 70n 0 70.1n {vtop} 86.5n {vtop} 86.6n 0 90n 0 90.1n {vtop})
vwen8 wen8_i vmid pwl(0n {vtop} 26.5n {vtop} 26.6n 0 30n 0 30.1n {vtop} 66.5n {vtop} 66.6n 0 70n 0 70.1n {vtop})
vsaen8 saen8_i vmid pwl(0n {vtop} 48.2n {vtop} 48.3n 0 55.5n 0 55.6n {vtop} 88.2n {vtop} 88.3n 0 95.5n 0 95.6n {vtop})
vsadone8 sadone8_i vmid pwl(0n {vtop} 48.7n {vtop} 48.8n 0 55.5n 0 55.6n {vtop} 88.7n {vtop} 88.8n 0 95.5n 0 95.6n {vtop})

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
save xdut.ot8h xdut.of8h xdut.xdt8_x xdut.xdt8_xb xdut.xdt8_ind xdut.xdf8_x xdut.xdf8_xb xdut.xdf8_ind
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
* down-shifter keepers: the split that the plate's edge leaves on x and xb, x's lowest point in
* the pulse, and the times from the input's edge to x at half and at a tenth of the core rail
let ptop = vm + 0.5*(vs - vm)
let pend = vm + 0.1*(vs - vm)
let xmid = 0.5*vc
let xlo = 0.1*vc
meas tran df_t0 when v(xdut.of8h)=$&ptop fall=1 from=45n to=60n
meas tran df_t1 when v(xdut.xdf8_ind)=$&pend fall=1 from=45n to=60n
meas tran df_x find v(xdut.xdf8_x) at=$&df_t1
meas tran df_xb find v(xdut.xdf8_xb) at=$&df_t1
meas tran df_xmin min v(xdut.xdf8_x) from=45n to=65n
meas tran df_th when v(xdut.xdf8_x)=$&xmid fall=1 from=45n to=65n
meas tran dt_t0 when v(xdut.ot8h)=$&ptop fall=1 from=85n to=100n
meas tran dt_t1 when v(xdut.xdt8_ind)=$&pend fall=1 from=85n to=100n
meas tran dt_x find v(xdut.xdt8_x) at=$&dt_t1
meas tran dt_xb find v(xdut.xdt8_xb) at=$&dt_t1
meas tran dt_xmin min v(xdut.xdt8_x) from=85n to=105n
meas tran dt_th when v(xdut.xdt8_x)=$&xmid fall=1 from=85n to=105n
let df_split = df_xb - df_x
let dt_split = dt_xb - dt_x
let df_half = (df_th - df_t0)*1e9
let dt_half = (dt_th - dt_t0)*1e9
echo "dsh_df_split_v = $&df_split"
echo "dsh_dt_split_v = $&dt_split"
echo "dsh_df_xmin_v = $&df_xmin"
echo "dsh_dt_xmin_v = $&dt_xmin"
echo "dsh_df_half_ns = $&df_half"
echo "dsh_dt_half_ns = $&dt_half"
if df_xmin < xlo
  meas tran df_t2 when v(xdut.xdf8_x)=$&xlo fall=1 from=45n to=65n
  let df_rail = (df_t2 - df_t0)*1e9
  echo "dsh_df_rail_ns = $&df_rail"
else
  echo "df: x stays above a tenth of the core rail in the pulse"
end
if dt_xmin < xlo
  meas tran dt_t2 when v(xdut.xdt8_x)=$&xlo fall=1 from=85n to=105n
  let dt_rail = (dt_t2 - dt_t0)*1e9
  echo "dsh_dt_rail_ns = $&dt_rail"
else
  echo "dt: x stays above a tenth of the core rail in the pulse"
end
echo "bit_errors = $&errors"
.endc
.end
