v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_outlat: output SR latch on the core rail. Ports s_n r_n rst q vcore vss.} -40 -460 0 0 0.3 0.3 {}
T {s_n low sets q, r_n low clears q, rst high clears q and wins over s_n (OAI21 and NAND3 cross-coupled, output inverter).} -40 -420 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=s_n}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=r_n}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=rst}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=q}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=vcore}
C {iopin.sym} -20 -110 0 0 {name=p6 lab=vss}
T {reset complement} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MRN W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=rstb}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=vss}
T {reset complement: pull-up} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MRP W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -130 0 1 {name=l5 lab=vcore}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=rstb}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=vcore}
T {OAI21 qs = !((s_n+rst).qb): qb device} 1040 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN1 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 -130 0 1 {name=l9 lab=qs}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 1020 -70 0 1 {name=l11 lab=c}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 lab=vss}
T {OAI21: s_n device} 1440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MN2 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 -130 0 1 {name=l13 lab=c}
C {lab_pin.sym} 1380 -100 0 0 {name=l14 lab=s_n}
C {lab_pin.sym} 1420 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l16 lab=vss}
T {OAI21: rst device} 240 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MN3 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=c}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=l20 lab=vss}
T {OAI21 pull-up: holds qs high} 640 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MP1 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 130 0 1 {name=l21 lab=vcore}
C {lab_pin.sym} 580 160 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 620 190 0 1 {name=l23 lab=qs}
C {lab_pin.sym} 620 160 0 1 {name=l24 lab=vcore}
T {OAI21 pull-up: s_n, in series with rst, wide for the set} 1040 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MP2 W=1.26 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 130 0 1 {name=l25 lab=vcore}
C {lab_pin.sym} 980 160 0 0 {name=l26 lab=s_n}
C {lab_pin.sym} 1020 190 0 1 {name=l27 lab=e}
C {lab_pin.sym} 1020 160 0 1 {name=l28 lab=vcore}
T {OAI21 pull-up: rst, lower; rst high blocks the set} 1440 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MP3 W=1.26 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 130 0 1 {name=l29 lab=e}
C {lab_pin.sym} 1380 160 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 1420 190 0 1 {name=l31 lab=qs}
C {lab_pin.sym} 1420 160 0 1 {name=l32 lab=vcore}
T {NAND3 qb = !(qs.r_n.rstb): series} 240 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MB1 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 390 0 1 {name=l33 lab=qb}
C {lab_pin.sym} 180 420 0 0 {name=l34 lab=qs}
C {lab_pin.sym} 220 450 0 1 {name=l35 lab=bx1}
C {lab_pin.sym} 220 420 0 1 {name=l36 lab=vss}
T {NAND3: series} 640 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MB2 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 390 0 1 {name=l37 lab=bx1}
C {lab_pin.sym} 580 420 0 0 {name=l38 lab=r_n}
C {lab_pin.sym} 620 450 0 1 {name=l39 lab=bx2}
C {lab_pin.sym} 620 420 0 1 {name=l40 lab=vss}
T {NAND3: series} 1040 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MB3 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 390 0 1 {name=l41 lab=bx2}
C {lab_pin.sym} 980 420 0 0 {name=l42 lab=rstb}
C {lab_pin.sym} 1020 450 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 420 0 1 {name=l44 lab=vss}
T {NAND3 pull-up} 1440 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 420 0 0 {name=MB4 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 390 0 1 {name=l45 lab=vcore}
C {lab_pin.sym} 1380 420 0 0 {name=l46 lab=qs}
C {lab_pin.sym} 1420 450 0 1 {name=l47 lab=qb}
C {lab_pin.sym} 1420 420 0 1 {name=l48 lab=vcore}
T {NAND3 pull-up r_n: the clear path} 240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 680 0 0 {name=MB5 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 650 0 1 {name=l49 lab=vcore}
C {lab_pin.sym} 180 680 0 0 {name=l50 lab=r_n}
C {lab_pin.sym} 220 710 0 1 {name=l51 lab=qb}
C {lab_pin.sym} 220 680 0 1 {name=l52 lab=vcore}
T {NAND3 pull-up rstb} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 680 0 0 {name=MB6 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 650 0 1 {name=l53 lab=vcore}
C {lab_pin.sym} 580 680 0 0 {name=l54 lab=rstb}
C {lab_pin.sym} 620 710 0 1 {name=l55 lab=qb}
C {lab_pin.sym} 620 680 0 1 {name=l56 lab=vcore}
T {output: macro pin, next stage 20 fF within 0.3 ns} 1040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 680 0 0 {name=MQN W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 650 0 1 {name=l57 lab=q}
C {lab_pin.sym} 980 680 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1020 710 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1020 680 0 1 {name=l60 lab=vss}
T {output: pull-up} 1440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 680 0 0 {name=MQP W=1.68 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 650 0 1 {name=l61 lab=vcore}
C {lab_pin.sym} 1380 680 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1420 710 0 1 {name=l63 lab=q}
C {lab_pin.sym} 1420 680 0 1 {name=l64 lab=vcore}
