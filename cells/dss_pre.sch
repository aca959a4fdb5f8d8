v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_pre: bitline precharge and equalise, on while pre_n is low (timer-driven). Ports bl blb pre_n vh.} -40 -420 0 0 0.3 0.3 {}
T {pfet_01v8_lvt: |Vt| of the standard pfet near 1 V leaves 0.2-0.4 V overdrive at a 1.3 V half, ss, -40 C (R5).
1 um (L 0.35, the lvt minimum) per side restores about 25 fF of bitline from vl within 4 ns there; the equaliser shares the residue.} -40 -380 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=bl}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=blb}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=pre_n}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=vh}
T {precharge bl: 1/0.35 lvt restores a written-low bitline in < 4 ns at 1.3 V ss -40 C} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MPB W=1 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vh}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=pre_n}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=bl}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vh}
T {precharge blb: same as bl} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=MPF W=1 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=vh}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=pre_n}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=blb}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=vh}
T {equaliser: ties bl to blb so a read starts with no split} 1040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=MPE W=0.5 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=blb}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=pre_n}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=bl}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=vh}
