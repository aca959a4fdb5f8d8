v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_wsplit: dual-rail return-to-zero write data on the core rail. Ports d wr clk frc dt df vcore vss.} -40 -460 0 0 0.3 0.3 {}
T {dt = d.wr.clkd + frc, df = !d.wr.clkd + frc; clkd is clk through four inverters (long L), later than a register clock-to-q at ff, so d and wr have settled before it rises.} -40 -420 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=d}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=wr}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=clk}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=frc}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=dt}
C {iopin.sym} -20 -110 0 0 {name=p6 lab=df}
C {iopin.sym} -20 -80 0 0 {name=p7 lab=vcore}
C {iopin.sym} -20 -50 0 0 {name=p8 lab=vss}
T {clock delay 1: long L, past a fast-corner clock-to-q} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MD1N W=0.42 L=0.6 model=nfet_01v8}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=c1}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=vss}
T {clock delay 1: pull-up} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MD1P W=0.42 L=0.6 model=pfet_01v8}
C {lab_pin.sym} 620 -130 0 1 {name=l5 lab=vcore}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=c1}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=vcore}
T {clock delay 2: long L} 1040 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MD2N W=0.42 L=0.6 model=nfet_01v8}
C {lab_pin.sym} 1020 -130 0 1 {name=l9 lab=c2}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 1020 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 lab=vss}
T {clock delay 2: pull-up} 1440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MD2P W=0.42 L=0.6 model=pfet_01v8}
C {lab_pin.sym} 1420 -130 0 1 {name=l13 lab=vcore}
C {lab_pin.sym} 1380 -100 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 1420 -70 0 1 {name=l15 lab=c2}
C {lab_pin.sym} 1420 -100 0 1 {name=l16 lab=vcore}
T {clock delay 3: long L} 240 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MD3N W=0.42 L=0.6 model=nfet_01v8}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=c3}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=l20 lab=vss}
T {clock delay 3: pull-up} 640 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MD3P W=0.42 L=0.6 model=pfet_01v8}
C {lab_pin.sym} 620 130 0 1 {name=l21 lab=vcore}
C {lab_pin.sym} 580 160 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 620 190 0 1 {name=l23 lab=c3}
C {lab_pin.sym} 620 160 0 1 {name=l24 lab=vcore}
T {clock delay 4: clkd drives two NAND3s} 1040 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MD4N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 130 0 1 {name=l25 lab=clkd}
C {lab_pin.sym} 980 160 0 0 {name=l26 lab=c3}
C {lab_pin.sym} 1020 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 160 0 1 {name=l28 lab=vss}
T {clock delay 4: pull-up} 1440 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MD4P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 130 0 1 {name=l29 lab=vcore}
C {lab_pin.sym} 1380 160 0 0 {name=l30 lab=c3}
C {lab_pin.sym} 1420 190 0 1 {name=l31 lab=clkd}
C {lab_pin.sym} 1420 160 0 1 {name=l32 lab=vcore}
T {data complement for df} 240 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MI1N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 390 0 1 {name=l33 lab=dn}
C {lab_pin.sym} 180 420 0 0 {name=l34 lab=d}
C {lab_pin.sym} 220 450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 420 0 1 {name=l36 lab=vss}
T {data complement for df: pull-up} 640 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MI1P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 390 0 1 {name=l37 lab=vcore}
C {lab_pin.sym} 580 420 0 0 {name=l38 lab=d}
C {lab_pin.sym} 620 450 0 1 {name=l39 lab=dn}
C {lab_pin.sym} 620 420 0 1 {name=l40 lab=vcore}
T {force complement for both outputs} 1040 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MI2N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 390 0 1 {name=l41 lab=frcb}
C {lab_pin.sym} 980 420 0 0 {name=l42 lab=frc}
C {lab_pin.sym} 1020 450 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 420 0 1 {name=l44 lab=vss}
T {force complement for both outputs: pull-up} 1440 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 420 0 0 {name=MI2P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 390 0 1 {name=l45 lab=vcore}
C {lab_pin.sym} 1380 420 0 0 {name=l46 lab=frc}
C {lab_pin.sym} 1420 450 0 1 {name=l47 lab=frcb}
C {lab_pin.sym} 1420 420 0 1 {name=l48 lab=vcore}
T {NAND3 d.wr.clkd: series NMOS, top} 240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MAN1 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 650 0 1 {name=l49 lab=at}
C {lab_pin.sym} 180 680 0 0 {name=l50 lab=d}
C {lab_pin.sym} 220 710 0 1 {name=l51 lab=MAx1}
C {lab_pin.sym} 220 680 0 1 {name=l52 lab=vss}
T {NAND3 d.wr.clkd: series NMOS} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 680 0 0 {name=MAN2 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 650 0 1 {name=l53 lab=MAx1}
C {lab_pin.sym} 580 680 0 0 {name=l54 lab=wr}
C {lab_pin.sym} 620 710 0 1 {name=l55 lab=MAx2}
C {lab_pin.sym} 620 680 0 1 {name=l56 lab=vss}
T {NAND3 d.wr.clkd: series NMOS, clkd last} 1040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 680 0 0 {name=MAN3 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 650 0 1 {name=l57 lab=MAx2}
C {lab_pin.sym} 980 680 0 0 {name=l58 lab=clkd}
C {lab_pin.sym} 1020 710 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1020 680 0 1 {name=l60 lab=vss}
T {NAND3 d.wr.clkd: pull-up} 1440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 680 0 0 {name=MAP1 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 650 0 1 {name=l61 lab=vcore}
C {lab_pin.sym} 1380 680 0 0 {name=l62 lab=d}
C {lab_pin.sym} 1420 710 0 1 {name=l63 lab=at}
C {lab_pin.sym} 1420 680 0 1 {name=l64 lab=vcore}
T {NAND3 d.wr.clkd: pull-up} 240 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 940 0 0 {name=MAP2 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 910 0 1 {name=l65 lab=vcore}
C {lab_pin.sym} 180 940 0 0 {name=l66 lab=wr}
C {lab_pin.sym} 220 970 0 1 {name=l67 lab=at}
C {lab_pin.sym} 220 940 0 1 {name=l68 lab=vcore}
T {NAND3 d.wr.clkd: pull-up} 640 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 940 0 0 {name=MAP3 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 910 0 1 {name=l69 lab=vcore}
C {lab_pin.sym} 580 940 0 0 {name=l70 lab=clkd}
C {lab_pin.sym} 620 970 0 1 {name=l71 lab=at}
C {lab_pin.sym} 620 940 0 1 {name=l72 lab=vcore}
T {NAND3 !d.wr.clkd: series NMOS, top} 1040 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 940 0 0 {name=MBN1 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 910 0 1 {name=l73 lab=af}
C {lab_pin.sym} 980 940 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 1020 970 0 1 {name=l75 lab=MBx1}
C {lab_pin.sym} 1020 940 0 1 {name=l76 lab=vss}
T {NAND3 !d.wr.clkd: series NMOS} 1440 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 940 0 0 {name=MBN2 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 910 0 1 {name=l77 lab=MBx1}
C {lab_pin.sym} 1380 940 0 0 {name=l78 lab=wr}
C {lab_pin.sym} 1420 970 0 1 {name=l79 lab=MBx2}
C {lab_pin.sym} 1420 940 0 1 {name=l80 lab=vss}
T {NAND3 !d.wr.clkd: series NMOS, clkd last} 240 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MBN3 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 1170 0 1 {name=l81 lab=MBx2}
C {lab_pin.sym} 180 1200 0 0 {name=l82 lab=clkd}
C {lab_pin.sym} 220 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l84 lab=vss}
T {NAND3 !d.wr.clkd: pull-up} 640 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MBP1 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 1170 0 1 {name=l85 lab=vcore}
C {lab_pin.sym} 580 1200 0 0 {name=l86 lab=dn}
C {lab_pin.sym} 620 1230 0 1 {name=l87 lab=af}
C {lab_pin.sym} 620 1200 0 1 {name=l88 lab=vcore}
T {NAND3 !d.wr.clkd: pull-up} 1040 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MBP2 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 1170 0 1 {name=l89 lab=vcore}
C {lab_pin.sym} 980 1200 0 0 {name=l90 lab=wr}
C {lab_pin.sym} 1020 1230 0 1 {name=l91 lab=af}
C {lab_pin.sym} 1020 1200 0 1 {name=l92 lab=vcore}
T {NAND3 !d.wr.clkd: pull-up} 1440 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MBP3 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 1170 0 1 {name=l93 lab=vcore}
C {lab_pin.sym} 1380 1200 0 0 {name=l94 lab=clkd}
C {lab_pin.sym} 1420 1230 0 1 {name=l95 lab=af}
C {lab_pin.sym} 1420 1200 0 1 {name=l96 lab=vcore}
T {dt = d.wr.clkd + frc: drives one up-shifter input: series NMOS} 240 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1460 0 0 {name=MTN1 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 1430 0 1 {name=l97 lab=dt}
C {lab_pin.sym} 180 1460 0 0 {name=l98 lab=at}
C {lab_pin.sym} 220 1490 0 1 {name=l99 lab=MTx1}
C {lab_pin.sym} 220 1460 0 1 {name=l100 lab=vss}
T {dt = d.wr.clkd + frc: drives one up-shifter input: series NMOS} 640 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1460 0 0 {name=MTN2 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 1430 0 1 {name=l101 lab=MTx1}
C {lab_pin.sym} 580 1460 0 0 {name=l102 lab=frcb}
C {lab_pin.sym} 620 1490 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 620 1460 0 1 {name=l104 lab=vss}
T {dt = d.wr.clkd + frc: drives one up-shifter input: pull-up} 1040 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1460 0 0 {name=MTP1 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 1430 0 1 {name=l105 lab=vcore}
C {lab_pin.sym} 980 1460 0 0 {name=l106 lab=at}
C {lab_pin.sym} 1020 1490 0 1 {name=l107 lab=dt}
C {lab_pin.sym} 1020 1460 0 1 {name=l108 lab=vcore}
T {dt = d.wr.clkd + frc: drives one up-shifter input: pull-up} 1440 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1460 0 0 {name=MTP2 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 1430 0 1 {name=l109 lab=vcore}
C {lab_pin.sym} 1380 1460 0 0 {name=l110 lab=frcb}
C {lab_pin.sym} 1420 1490 0 1 {name=l111 lab=dt}
C {lab_pin.sym} 1420 1460 0 1 {name=l112 lab=vcore}
T {df = !d.wr.clkd + frc: drives one up-shifter input: series NMOS} 240 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1720 0 0 {name=MFN1 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 1690 0 1 {name=l113 lab=df}
C {lab_pin.sym} 180 1720 0 0 {name=l114 lab=af}
C {lab_pin.sym} 220 1750 0 1 {name=l115 lab=MFx1}
C {lab_pin.sym} 220 1720 0 1 {name=l116 lab=vss}
T {df = !d.wr.clkd + frc: drives one up-shifter input: series NMOS} 640 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1720 0 0 {name=MFN2 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 1690 0 1 {name=l117 lab=MFx1}
C {lab_pin.sym} 580 1720 0 0 {name=l118 lab=frcb}
C {lab_pin.sym} 620 1750 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 620 1720 0 1 {name=l120 lab=vss}
T {df = !d.wr.clkd + frc: drives one up-shifter input: pull-up} 1040 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1720 0 0 {name=MFP1 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 1690 0 1 {name=l121 lab=vcore}
C {lab_pin.sym} 980 1720 0 0 {name=l122 lab=af}
C {lab_pin.sym} 1020 1750 0 1 {name=l123 lab=df}
C {lab_pin.sym} 1020 1720 0 1 {name=l124 lab=vcore}
T {df = !d.wr.clkd + frc: drives one up-shifter input: pull-up} 1440 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1720 0 0 {name=MFP2 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 1690 0 1 {name=l125 lab=vcore}
C {lab_pin.sym} 1380 1720 0 0 {name=l126 lab=frcb}
C {lab_pin.sym} 1420 1750 0 1 {name=l127 lab=df}
C {lab_pin.sym} 1420 1720 0 1 {name=l128 lab=vcore}
