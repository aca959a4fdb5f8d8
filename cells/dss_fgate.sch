v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_fgate: y = d.en + frc on the core rail (AOI21 and inverter). Ports d en frc y vcore vss.} -40 -460 0 0 0.3 0.3 {}
T {Gates a registered level or the clock with run, and forces it high during FORCE; drives two up-shifter inputs.} -40 -420 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=d}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=en}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=frc}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=y}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=vcore}
C {iopin.sym} -20 -110 0 0 {name=p6 lab=vss}
T {AOI21 d.en branch: two in series, doubled} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN1 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=n}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=d}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=a}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=vss}
T {AOI21 d.en branch, lower device} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN2 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 -130 0 1 {name=l5 lab=a}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=vss}
T {AOI21 frc branch: alone, minimum} 1040 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN3 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 -130 0 1 {name=l9 lab=n}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=frc}
C {lab_pin.sym} 1020 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 lab=vss}
T {AOI21 pull-up: frc in series with d||en} 1440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MP3 W=1.26 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 -130 0 1 {name=l13 lab=vcore}
C {lab_pin.sym} 1380 -100 0 0 {name=l14 lab=frc}
C {lab_pin.sym} 1420 -70 0 1 {name=l15 lab=b}
C {lab_pin.sym} 1420 -100 0 1 {name=l16 lab=vcore}
T {AOI21 pull-up d} 240 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MP1 W=1.26 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=b}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=d}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=n}
C {lab_pin.sym} 220 160 0 1 {name=l20 lab=vcore}
T {AOI21 pull-up en} 640 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MP2 W=1.26 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 130 0 1 {name=l21 lab=b}
C {lab_pin.sym} 580 160 0 0 {name=l22 lab=en}
C {lab_pin.sym} 620 190 0 1 {name=l23 lab=n}
C {lab_pin.sym} 620 160 0 1 {name=l24 lab=vcore}
T {output: two shifter inputs and wire, about 15 fF} 1040 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MYN W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 130 0 1 {name=l25 lab=y}
C {lab_pin.sym} 980 160 0 0 {name=l26 lab=n}
C {lab_pin.sym} 1020 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 160 0 1 {name=l28 lab=vss}
T {output: pull-up} 1440 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MYP W=1.68 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 130 0 1 {name=l29 lab=vcore}
C {lab_pin.sym} 1380 160 0 0 {name=l30 lab=n}
C {lab_pin.sym} 1420 190 0 1 {name=l31 lab=y}
C {lab_pin.sym} 1420 160 0 1 {name=l32 lab=vcore}
