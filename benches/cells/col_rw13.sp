* col_rw13: one half's columns, decoder and timer at the standby floor
.param vstack = {vdd}
.param vhalf = {max(1.3, vstack - 1.95)}
.include col_rw.inc
.end
