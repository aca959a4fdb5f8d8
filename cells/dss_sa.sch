v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_sa: current-latch sense amplifier with outputs strobed by sadone. Ports bl blb saen sadone ot_n of_n vh vl.} -40 -420 0 0 0.3 0.3 {}
T {bl > blb pulls o1 low: ot_n pulses low (a 1); otherwise of_n. Reset while saen is low (all nodes at vh, outputs high).
The strobe NANDs open only at sadone (replica SA), after the loser has recovered (R1).} -40 -380 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=bl}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=blb}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=saen}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=sadone}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=ot_n}
C {iopin.sym} -20 -110 0 0 {name=p6 lab=of_n}
C {iopin.sym} -20 -80 0 0 {name=p7 lab=vh}
C {iopin.sym} -20 -50 0 0 {name=p8 lab=vl}
T {tail: starts the latch on saen} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNT W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=ns}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=saen}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vl}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vl}
T {input (bl side): gate only, bitlines isolated; L=0.3 for matching} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN1 W=1 L=0.3 model=nfet_01v8}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=nx1}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=bl}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=ns}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=vl}
T {input (blb side): twin} 1040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN2 W=1 L=0.3 model=nfet_01v8}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=nx2}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=blb}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=ns}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=vl}
T {latch nfet, o1 side} 1440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MN3 W=0.64 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 70 0 1 {name=l13 lab=o1}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=o2}
C {lab_pin.sym} 1420 130 0 1 {name=l15 lab=nx1}
C {lab_pin.sym} 1420 100 0 1 {name=l16 lab=vl}
T {latch nfet, o2 side} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MN4 W=0.64 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 70 0 1 {name=l17 lab=o2}
C {lab_pin.sym} 1780 100 0 0 {name=l18 lab=o1}
C {lab_pin.sym} 1820 130 0 1 {name=l19 lab=nx2}
C {lab_pin.sym} 1820 100 0 1 {name=l20 lab=vl}
T {latch pfet lvt: regenerates the loser at 1.3 V (R1)} 2240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 100 0 0 {name=MNP3 W=0.64 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 2220 70 0 1 {name=l21 lab=vh}
C {lab_pin.sym} 2180 100 0 0 {name=l22 lab=o2}
C {lab_pin.sym} 2220 130 0 1 {name=l23 lab=o1}
C {lab_pin.sym} 2220 100 0 1 {name=l24 lab=vh}
T {latch pfet lvt, o2 side} 240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MNP4 W=0.64 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 220 270 0 1 {name=l25 lab=vh}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 220 330 0 1 {name=l27 lab=o2}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vh}
T {reset to vh while saen is low: minimum standard pfet, 10 ns to do it} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MNR1 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=vh}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=saen}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=o1}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=vh}
T {reset to vh while saen is low: minimum standard pfet, 10 ns to do it} 1040 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MNR2 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=vh}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=saen}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=o2}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vh}
T {reset to vh while saen is low: minimum standard pfet, 10 ns to do it} 1440 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MNR3 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 270 0 1 {name=l37 lab=vh}
C {lab_pin.sym} 1380 300 0 0 {name=l38 lab=saen}
C {lab_pin.sym} 1420 330 0 1 {name=l39 lab=nx1}
C {lab_pin.sym} 1420 300 0 1 {name=l40 lab=vh}
T {reset to vh while saen is low: minimum standard pfet, 10 ns to do it} 1840 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MNR4 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 270 0 1 {name=l41 lab=vh}
C {lab_pin.sym} 1780 300 0 0 {name=l42 lab=saen}
C {lab_pin.sym} 1820 330 0 1 {name=l43 lab=nx2}
C {lab_pin.sym} 1820 300 0 1 {name=l44 lab=vh}
T {o1 sense: weak pfet, strong nfet, trips only near vl so the loser's dip is ignored (R1); kept small, o1's load sets the read at a 1.3 V half} 2240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MPST W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2220 270 0 1 {name=l45 lab=vh}
C {lab_pin.sym} 2180 300 0 0 {name=l46 lab=o1}
C {lab_pin.sym} 2220 330 0 1 {name=l47 lab=t}
C {lab_pin.sym} 2220 300 0 1 {name=l48 lab=vh}
T {o1 sense: weak pfet, strong nfet, trips only near vl so the loser's dip is ignored (R1)} 240 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNST W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 470 0 1 {name=l49 lab=t}
C {lab_pin.sym} 180 500 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 220 530 0 1 {name=l51 lab=vl}
C {lab_pin.sym} 220 500 0 1 {name=l52 lab=vl}
T {o2 sense: twin} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPSF W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=vh}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=o2}
C {lab_pin.sym} 620 530 0 1 {name=l55 lab=f}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=vh}
T {o2 sense: twin} 1040 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MNSF W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 470 0 1 {name=l57 lab=f}
C {lab_pin.sym} 980 500 0 0 {name=l58 lab=o2}
C {lab_pin.sym} 1020 530 0 1 {name=l59 lab=vl}
C {lab_pin.sym} 1020 500 0 1 {name=l60 lab=vl}
T {strobe pull-up, t side: minimum, off the active edge, so t drives 2.4 um of gate (fan-out 2)} 1440 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPOT0 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 470 0 1 {name=l61 lab=vh}
C {lab_pin.sym} 1380 500 0 0 {name=l62 lab=t}
C {lab_pin.sym} 1420 530 0 1 {name=l63 lab=ot_n}
C {lab_pin.sym} 1420 500 0 1 {name=l64 lab=vh}
T {strobe pull-up, sadone side: 1.0 restores ot_n when sadone falls} 1840 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MPOT1 W=1.0 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 470 0 1 {name=l65 lab=vh}
C {lab_pin.sym} 1780 500 0 0 {name=l66 lab=sadone}
C {lab_pin.sym} 1820 530 0 1 {name=l67 lab=ot_n}
C {lab_pin.sym} 1820 500 0 1 {name=l68 lab=vh}
T {strobe: ot_n low only while sadone is high and o1 has fallen; 2.0 with the foot for a sharp fall into the down-shifter's first driver, about 20 fF} 2240 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MNOT0 W=2.0 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2220 470 0 1 {name=l69 lab=ot_n}
C {lab_pin.sym} 2180 500 0 0 {name=l70 lab=t}
C {lab_pin.sym} 2220 530 0 1 {name=l71 lab=s0}
C {lab_pin.sym} 2220 500 0 1 {name=l72 lab=vl}
T {strobe foot on sadone, shared by both nands since only one of t and f rises: 2.0, a third less load on sadone than a foot each} 240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNS W=2.0 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 670 0 1 {name=l73 lab=s0}
C {lab_pin.sym} 180 700 0 0 {name=l74 lab=sadone}
C {lab_pin.sym} 220 730 0 1 {name=l75 lab=vl}
C {lab_pin.sym} 220 700 0 1 {name=l76 lab=vl}
T {strobe pull-up: of_n, twin, t side minimum} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MPOF0 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 670 0 1 {name=l77 lab=vh}
C {lab_pin.sym} 580 700 0 0 {name=l78 lab=f}
C {lab_pin.sym} 620 730 0 1 {name=l79 lab=of_n}
C {lab_pin.sym} 620 700 0 1 {name=l80 lab=vh}
T {strobe pull-up: of_n, twin, sadone side 1.0} 1040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MPOF1 W=1.0 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 670 0 1 {name=l81 lab=vh}
C {lab_pin.sym} 980 700 0 0 {name=l82 lab=sadone}
C {lab_pin.sym} 1020 730 0 1 {name=l83 lab=of_n}
C {lab_pin.sym} 1020 700 0 1 {name=l84 lab=vh}
T {strobe: of_n, twin, 2.0} 1440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MNOF0 W=2.0 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 670 0 1 {name=l85 lab=of_n}
C {lab_pin.sym} 1380 700 0 0 {name=l86 lab=f}
C {lab_pin.sym} 1420 730 0 1 {name=l87 lab=s0}
C {lab_pin.sym} 1420 700 0 1 {name=l88 lab=vl}
