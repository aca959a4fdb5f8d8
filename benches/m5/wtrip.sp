* wtrip: static write trip of one bit cell, wordline at the half
.param vhalf=1.3
VH vh 0 {vhalf}
VL vl 0 0
VWL wl 0 {vhalf}
* each swept bitline is vhalf times its sweep source: swept by dc, then ramped in 2 us by tran
VS1 s1 0 dc 1 pwl(0 1 10n 1 2u 0)
VS0 s0 0 dc 1 pwl(0 1 10n 1 2u 0)
* cell 1 holds 1 and is written through bl; cell 0 holds 0 and is written through blb
E1 bl1 0 s1 0 {vhalf}
VB1 blb1 0 {vhalf}
VB0 bl0 0 {vhalf}
E0 blb0 0 s0 0 {vhalf}
X1 bl1 blb1 wl vh vl dss_bit6t
X0 bl0 blb0 wl vh vl dss_bit6t
.nodeset v(x1.q)={vhalf} v(x1.qb)=0 v(x0.q)=0 v(x0.qb)={vhalf}
.control
set num_threads=1
* one sweep for each cell, because the gmin stepping past one cell's trip may land the other in
* either state
dc VS1 1 0 -0.0005
meas dc vh0 find v(vh) at=1
meas dc q1 find v(x1.q) at=1
meas dc vt1 find v(bl1) when v(x1.q)=v(x1.qb)
dc VS0 1 0 -0.0005
meas dc q0 find v(x0.qb) at=1
meas dc vt0 find v(blb0) when v(x0.q)=v(x0.qb)
let vhv = dc1.vh0
if dc1.q1 < 0.8*vhv or q0 < 0.8*vhv
echo ERROR: a cell did not start in its state
quit 1
end
let vt1 = dc1.vt1
let vt = vt1
if vt0 < vt
let vt = vt0
end
* the same trips on a slow ramp: past the hold state's fold a cell can rest near q = qb before it
* crosses, which a dc point restarted by gmin stepping can skip
tran 100p 2u
meas tran p1 find v(x1.q) at=5n
meas tran p0 find v(x0.qb) at=5n
if p1 < 0.8*dc1.vh0 or p0 < 0.8*dc1.vh0
echo ERROR: a cell did not start the ramp in its state
quit 1
end
meas tran vr1 find v(bl1) when v(x1.q)=v(x1.qb)
meas tran vr0 find v(blb0) when v(x0.q)=v(x0.qb)
let vr = vr1
if vr0 < vr
let vr = vr0
end
let vhv = dc1.vh0
let vt1 = dc1.vt1
let vt0 = dc2.vt0
let vt = dc2.vt
echo "v_half = $&vhv"
echo "v_trip1_v = $&vt1"
echo "v_trip0_v = $&vt0"
echo "v_trip_v = $&vt"
echo "v_trip_ramp_v = $&vr"
.endc
.end
