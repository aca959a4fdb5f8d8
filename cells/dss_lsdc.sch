v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_lsdc: static level shifter from the core rail into the bottom half, which shares VSS with it. Ports in out vin vh vl.} -40 -460 0 0 0.3 0.3 {}
T {Carries pon into the bottom half: its output is the input's level whenever the half is powered, with no keeper to power up wrong.} -40 -420 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=in}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=out}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=vin}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=vh}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=vl}
T {input inverter, core rail: minimum, it drives one gate} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNI W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=inb}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=vl}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=vl}
T {input inverter pull-up} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPI W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -130 0 1 {name=l5 lab=vin}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=inb}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=vin}
T {pull-down: its 1.6 V gate beats the long pull-up at ss and sf (powerup at both; no cell bench yet)} 1040 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN1 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 -130 0 1 {name=l9 lab=ob}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 1020 -70 0 1 {name=l11 lab=vl}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 lab=vl}
T {pull-down, other side} 1440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MN2 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 -130 0 1 {name=l13 lab=o}
C {lab_pin.sym} 1380 -100 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1420 -70 0 1 {name=l15 lab=vl}
C {lab_pin.sym} 1420 -100 0 1 {name=l16 lab=vl}
T {cross-coupled pull-up: weak and long so the pull-downs win} 240 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MP1 W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=vh}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=o}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=ob}
C {lab_pin.sym} 220 160 0 1 {name=l20 lab=vh}
T {cross-coupled pull-up, other side} 640 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MP2 W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 620 130 0 1 {name=l21 lab=vh}
C {lab_pin.sym} 580 160 0 0 {name=l22 lab=ob}
C {lab_pin.sym} 620 190 0 1 {name=l23 lab=o}
C {lab_pin.sym} 620 160 0 1 {name=l24 lab=vh}
T {output: the gate's input and 8 fF of wire} 1040 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MON W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 130 0 1 {name=l25 lab=out}
C {lab_pin.sym} 980 160 0 0 {name=l26 lab=ob}
C {lab_pin.sym} 1020 190 0 1 {name=l27 lab=vl}
C {lab_pin.sym} 1020 160 0 1 {name=l28 lab=vl}
T {output pull-up} 1440 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MOP W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 130 0 1 {name=l29 lab=vh}
C {lab_pin.sym} 1380 160 0 0 {name=l30 lab=ob}
C {lab_pin.sym} 1420 190 0 1 {name=l31 lab=out}
C {lab_pin.sym} 1420 160 0 1 {name=l32 lab=vh}
