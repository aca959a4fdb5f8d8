* kit_diode_drift: the kit's parasitic junction diode model alone on a floating 20 pF node, the
* mid-rail's case (a reverse-biased p-well to deep n-well junction under the top half). Nothing
* drives the node; physically it holds 1.65 V, less a junction leakage of pA. In ngspice the
* model's series resistance (rs scaled by area: under 1 ohm) leaves an internal node of
* sub-picosecond time constant, and at the nanosecond steps of a macro transient the node is
* pumped: the run prints v_end_trap and v_end_gear, far from 1.65 V and on opposite sides.
* Run: make diode-drift (build/kit_diode_drift.sp with the kit's typical models in front).
vs vstack 0 3.3
cm m 0 20p
xj m vstack sky130_fd_pr__model__parasitic__diode_pw2dn area=5100 perim=290
.ic v(m)=1.65
.control
tran 1n 300n
meas tran v_end_trap find v(m) at=299n
option method=gear
tran 1n 300n
meas tran v_end_gear find v(m) at=299n
.endc
.end
