* col_rw13: one half's column periphery (8 columns), row decoder and timer, a half at the floor of
* the standby window, max(1.3 V, vdd - 1.95 V): 1.3 V at tt, ss and sf, 1.515 V at ff and fs
* 20 ns cycles: write 1, read, write 0, read to words 0 and 9; prints errors (wrong reads),
* disturb (other cells flipped), t_sa_ns (clk rise to the SA output's fall), restore_ns
* (pre_n fall to a written bitline within 50 mV of vh), q_vh_pc (charge from vh per cycle)
* the floor of the standby window at this corner (design review R8): max(1.3 V, vdd - 1.95 V)
.param vstack = {vdd}
.param vhalf = {max(1.3, vstack - 1.95)}
.include col_rw.inc
.end
