v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_bit6t: 6T SRAM cell, logic rules (one of 256). Ports bl blb wl vh vl; bodies on the cell's own rails.} -40 -420 0 0 0.3 0.3 {}
T {Sizes: pull-down 0.84/0.15 against pass gate 0.42/0.15 gives a cell ratio of 2 for read stability at 1.3 V;
pull-up 0.42/0.25 is about 4x weaker than the pass gate so a write wins at sf, -40 C, 1.3 V;
minimum widths keep leakage and bitline load down (standby budget: array 0.6 uA a half at ff, 85 C).} -40 -380 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=bl}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=blb}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=wl}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=vh}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=vl}
T {pull-up, left: long L for write-ability} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPL W=0.42 L=0.25 model=pfet_01v8}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=vh}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=q}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=vh}
T {pull-down, left: ratio 2 to the pass gate} 240 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNL W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=q}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=vl}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=vl}
T {pull-up, right} 540 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPR W=0.42 L=0.25 model=pfet_01v8}
C {lab_pin.sym} 520 -130 0 1 {name=l9 lab=vh}
C {lab_pin.sym} 480 -100 0 0 {name=l10 lab=q}
C {lab_pin.sym} 520 -70 0 1 {name=l11 lab=qb}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=vh}
T {pull-down, right} 540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MNR W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 520 70 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=q}
C {lab_pin.sym} 520 130 0 1 {name=l15 lab=vl}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=vl}
T {pass gate q-bl: minimum, sets read current and load} 240 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MAL W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 270 0 1 {name=l17 lab=bl}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=wl}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=q}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=vl}
T {pass gate qb-blb: minimum} 540 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MAR W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=blb}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=wl}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=vl}
