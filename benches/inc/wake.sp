* wake controller model
* delay past the largest time step, because d_cosim cannot step back when a cut step is rejected
.model dss_wake_vlog d_cosim simulation="$ROOT/build/dss_wake_cosim.so" delay=1.1n
