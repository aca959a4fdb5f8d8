v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_wdrv: write driver. wt and wen pull blb low (writes a 1); wf and wen pull bl low (writes a 0). Ports bl blb wt wf wen vl.} -40 -420 0 0 0.3 0.3 {}
T {Stack of data device over a shared wen footer; 2 um devices pull 25 fF below the cell's trip
within the wordline pulse at 1.3 V, sf, -40 C, against the pass gate and a fast pull-up.} -40 -380 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=bl}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=blb}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=wt}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=wf}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=wen}
C {iopin.sym} -20 -110 0 0 {name=p6 lab=vl}
T {data-true device: pulls blb (writes a 1); 2 um for sf, -40 C, 1.3 V} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNT W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=blb}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=wt}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=nw}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vl}
T {data-false device: pulls bl (writes a 0)} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNF W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=bl}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=wf}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=nw}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=vl}
T {shared footer on wen: wider so the stack acts like a 2 um device} 1040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNE W=3 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=nw}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=wen}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=vl}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=vl}
