# Leaf cells

One block a file, as an xschem schematic (`dss_*.sch`), netlisted by `make netlists` into
`build/dss_*.spice` (a `.subckt` whose ports are the schematic's `iopin`s, in their order).

How these schematics are drawn: each device is a kit symbol (`sky130_fd_pr/nfet_01v8.sym`,
`pfet_01v8_lvt.sym`, `cap_mim_m3_1.sym`, ...) with a `lab_pin.sym` label on each of its pins, so
nets are named at the device; a text object (`T {...}`) beside each device gives the reason for its
size. Ports are `iopin.sym` with `lab=` the port name. Device pin offsets from the symbol origin
(rotation 0): nfet D (20,-30), G (-20,0), S (20,30), B (20,0); pfet S (20,-30), G (-20,0),
D (20,30), B (20,0); cap_mim_m3_1 c0 (0,-30), c1 (0,30). The symbols' default `ad as pd ps`
give every device its junction areas; never override them with zero.
