v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_dff: positive-edge master-slave D flip-flop on the core rail, transmission gates. Ports d q clk vcore vss.} -40 -460 0 0 0.3 0.3 {}
T {Master transparent while clk is low, slave while high; clk-to-q is two clock inverters, the slave gate and the output inverter (about 0.3 ns at tt).} -40 -420 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=d}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=q}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=clk}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=vcore}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=vss}
T {clock inverter: ckb, minimum} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MC1N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=vss}
T {clock inverter: pull-up} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MC1P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -130 0 1 {name=l5 lab=vcore}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=ckb}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=vcore}
T {clock buffer: ckd, in phase with clk} 1040 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MC2N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 -130 0 1 {name=l9 lab=ckd}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 1020 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 lab=vss}
T {clock buffer: pull-up} 1440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MC2P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 -130 0 1 {name=l13 lab=vcore}
C {lab_pin.sym} 1380 -100 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1420 -70 0 1 {name=l15 lab=ckd}
C {lab_pin.sym} 1420 -100 0 1 {name=l16 lab=vcore}
T {master input gate: open while clk is low} 240 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MT1N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=d}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=m}
C {lab_pin.sym} 220 160 0 1 {name=l20 lab=vss}
T {master input gate: p side} 640 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MT1P W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 130 0 1 {name=l21 lab=d}
C {lab_pin.sym} 580 160 0 0 {name=l22 lab=ckd}
C {lab_pin.sym} 620 190 0 1 {name=l23 lab=m}
C {lab_pin.sym} 620 160 0 1 {name=l24 lab=vcore}
T {master inverter: drives the slave gate} 1040 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MM1N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 130 0 1 {name=l25 lab=mb}
C {lab_pin.sym} 980 160 0 0 {name=l26 lab=m}
C {lab_pin.sym} 1020 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 160 0 1 {name=l28 lab=vss}
T {master inverter: pull-up} 1440 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MM1P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 130 0 1 {name=l29 lab=vcore}
C {lab_pin.sym} 1380 160 0 0 {name=l30 lab=m}
C {lab_pin.sym} 1420 190 0 1 {name=l31 lab=mb}
C {lab_pin.sym} 1420 160 0 1 {name=l32 lab=vcore}
T {master feedback: minimum, gated} 240 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MM2N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 390 0 1 {name=l33 lab=mf}
C {lab_pin.sym} 180 420 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 220 450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 420 0 1 {name=l36 lab=vss}
T {master feedback: pull-up} 640 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MM2P W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 390 0 1 {name=l37 lab=vcore}
C {lab_pin.sym} 580 420 0 0 {name=l38 lab=mb}
C {lab_pin.sym} 620 450 0 1 {name=l39 lab=mf}
C {lab_pin.sym} 620 420 0 1 {name=l40 lab=vcore}
T {master feedback gate: closed while clk is high} 1040 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MT2N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 390 0 1 {name=l41 lab=mf}
C {lab_pin.sym} 980 420 0 0 {name=l42 lab=ckd}
C {lab_pin.sym} 1020 450 0 1 {name=l43 lab=m}
C {lab_pin.sym} 1020 420 0 1 {name=l44 lab=vss}
T {master feedback gate: p side} 1440 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 420 0 0 {name=MT2P W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 390 0 1 {name=l45 lab=mf}
C {lab_pin.sym} 1380 420 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 1420 450 0 1 {name=l47 lab=m}
C {lab_pin.sym} 1420 420 0 1 {name=l48 lab=vcore}
T {slave input gate: open while clk is high} 240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MT3N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 650 0 1 {name=l49 lab=mb}
C {lab_pin.sym} 180 680 0 0 {name=l50 lab=ckd}
C {lab_pin.sym} 220 710 0 1 {name=l51 lab=s}
C {lab_pin.sym} 220 680 0 1 {name=l52 lab=vss}
T {slave input gate: p side} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 680 0 0 {name=MT3P W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 650 0 1 {name=l53 lab=mb}
C {lab_pin.sym} 580 680 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 620 710 0 1 {name=l55 lab=s}
C {lab_pin.sym} 620 680 0 1 {name=l56 lab=vcore}
T {output: q into 15 fF in about 0.1 ns} 1040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 680 0 0 {name=MQN W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 650 0 1 {name=l57 lab=q}
C {lab_pin.sym} 980 680 0 0 {name=l58 lab=s}
C {lab_pin.sym} 1020 710 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1020 680 0 1 {name=l60 lab=vss}
T {output: pull-up} 1440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 680 0 0 {name=MQP W=1.68 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 650 0 1 {name=l61 lab=vcore}
C {lab_pin.sym} 1380 680 0 0 {name=l62 lab=s}
C {lab_pin.sym} 1420 710 0 1 {name=l63 lab=q}
C {lab_pin.sym} 1420 680 0 1 {name=l64 lab=vcore}
T {slave feedback: minimum, gated} 240 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 940 0 0 {name=MS2N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 910 0 1 {name=l65 lab=sf}
C {lab_pin.sym} 180 940 0 0 {name=l66 lab=q}
C {lab_pin.sym} 220 970 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 220 940 0 1 {name=l68 lab=vss}
T {slave feedback: pull-up} 640 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 940 0 0 {name=MS2P W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 910 0 1 {name=l69 lab=vcore}
C {lab_pin.sym} 580 940 0 0 {name=l70 lab=q}
C {lab_pin.sym} 620 970 0 1 {name=l71 lab=sf}
C {lab_pin.sym} 620 940 0 1 {name=l72 lab=vcore}
T {slave feedback gate: closed while clk is low} 1040 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 940 0 0 {name=MT4N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 910 0 1 {name=l73 lab=sf}
C {lab_pin.sym} 980 940 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 1020 970 0 1 {name=l75 lab=s}
C {lab_pin.sym} 1020 940 0 1 {name=l76 lab=vss}
T {slave feedback gate: p side} 1440 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 940 0 0 {name=MT4P W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 910 0 1 {name=l77 lab=sf}
C {lab_pin.sym} 1380 940 0 0 {name=l78 lab=ckd}
C {lab_pin.sym} 1420 970 0 1 {name=l79 lab=s}
C {lab_pin.sym} 1420 940 0 1 {name=l80 lab=vcore}
