* col_rw: one half's columns, decoder and timer at vdd/2
.param vhalf={vdd/2}
.include col_rw.inc
.end
