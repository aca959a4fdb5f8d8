v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_ponlat: the top half's pon latch, on the half's ungated rails. Ports s r pon vh vl.} -40 -460 0 0 0.3 0.3 {}
T {s high (the set pulse, every cycle in READY) sets it, r low (pon registered, from its shifter) clears it and wins over s; q = !qb, qb = !((s+q).r) (OAI21 and inverter cross-coupled, output inverter).} -40 -420 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=s}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=r}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=pon}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=vh}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=vl}
T {OAI21 qb: set device, minimum; ratioless, its pull-up p1 turns off as it turns on} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN1 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=qb}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=s}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=nx}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=vl}
T {OAI21 qb: hold device, minimum} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN2 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 -130 0 1 {name=l5 lab=qb}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=q}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=nx}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=vl}
T {OAI21 qb: clear in series with set or hold, minimum} 1040 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN3 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 -130 0 1 {name=l9 lab=nx}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=r}
C {lab_pin.sym} 1020 -70 0 1 {name=l11 lab=vl}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 lab=vl}
T {OAI21 pull-up: set in series with hold, minimum} 1440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MP1 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 -130 0 1 {name=l13 lab=vh}
C {lab_pin.sym} 1380 -100 0 0 {name=l14 lab=s}
C {lab_pin.sym} 1420 -70 0 1 {name=l15 lab=px}
C {lab_pin.sym} 1420 -100 0 1 {name=l16 lab=vh}
T {OAI21 pull-up: hold, minimum} 1840 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MP2 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 -130 0 1 {name=l17 lab=px}
C {lab_pin.sym} 1780 -100 0 0 {name=l18 lab=q}
C {lab_pin.sym} 1820 -70 0 1 {name=l19 lab=qb}
C {lab_pin.sym} 1820 -100 0 1 {name=l20 lab=vh}
T {OAI21 pull-up: clear alone, minimum} 240 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MP3 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 130 0 1 {name=l21 lab=vh}
C {lab_pin.sym} 180 160 0 0 {name=l22 lab=r}
C {lab_pin.sym} 220 190 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 220 160 0 1 {name=l24 lab=vh}
T {q = !qb, the feedback: minimum} 640 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MQN W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 130 0 1 {name=l25 lab=q}
C {lab_pin.sym} 580 160 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 620 190 0 1 {name=l27 lab=vl}
C {lab_pin.sym} 620 160 0 1 {name=l28 lab=vl}
T {q = !qb: pull-up, minimum} 1040 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MQP W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 130 0 1 {name=l29 lab=vh}
C {lab_pin.sym} 980 160 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 1020 190 0 1 {name=l31 lab=q}
C {lab_pin.sym} 1020 160 0 1 {name=l32 lab=vh}
T {output: the standby gate's pd inverter and cn NAND and the wire, about 15 fF, as the shifter's output did} 1440 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MON W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 130 0 1 {name=l33 lab=pon}
C {lab_pin.sym} 1380 160 0 0 {name=l34 lab=qb}
C {lab_pin.sym} 1420 190 0 1 {name=l35 lab=vl}
C {lab_pin.sym} 1420 160 0 1 {name=l36 lab=vl}
T {output pull-up: on in READY, off across the half in standby: svt at L 0.2 (0.015 nA/um off at ff); 2 um for a 1.3 V half at ss} 1840 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MOP W=2 L=0.2 model=pfet_01v8}
C {lab_pin.sym} 1820 130 0 1 {name=l37 lab=vh}
C {lab_pin.sym} 1780 160 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 1820 190 0 1 {name=l39 lab=pon}
C {lab_pin.sym} 1820 160 0 1 {name=l40 lab=vh}
