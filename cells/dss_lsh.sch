v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_lsh: capacitor-coupled level shifter, one cell for up and down. Ports in out rst sh sl dh dl; source driver on sh/sl, keeper and buffer on dh/dl.} -40 -460 0 0 0.3 0.3 {}
T {Two MIM plates driven in antiphase couple each edge into both keeper nodes; the DC offset between domains sits across the MIMs. Keeper holds levels indefinitely; rst (destination level) forces out high.} -40 -420 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=in}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=out}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=rst}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=sh}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=sl}
C {iopin.sym} -20 -110 0 0 {name=p6 lab=dh}
C {iopin.sym} -20 -80 0 0 {name=p7 lab=dl}
T {driver 1 pull-down: plate of CB and driver 2; 1.3 um so the plate's edge at sf, -40 C and a 1.3 V half outruns the keeper} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MD1N W=1.3 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=inb}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=sl}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=sl}
T {driver 1 pull-up: off at rest (in high) in a down-shifter, across a half in standby: svt at L 0.2, 0.015 nA/um off at ff (lvt 350); 8.4 um for the plate's edge at a 1.3 V half, sf and -40 C} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MD1P W=8.4 L=0.2 model=pfet_01v8}
C {lab_pin.sym} 620 -130 0 1 {name=l5 lab=sh}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=inb}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=sh}
T {driver 2 pull-down: plate of CA, 1.3 um as driver 1} 1040 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MD2N W=1.3 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 -130 0 1 {name=l9 lab=ind}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 1020 -70 0 1 {name=l11 lab=sl}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 lab=sl}
T {driver 2 pull-up: lvt, as driver 1} 1440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -100 0 0 {name=MD2P W=1.3 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 1420 -130 0 1 {name=l13 lab=sh}
C {lab_pin.sym} 1380 -100 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1420 -70 0 1 {name=l15 lab=ind}
C {lab_pin.sym} 1420 -100 0 1 {name=l16 lab=sh}
T {coupling to x: 7.7 x 7.7 um, about 123 fF, 8x the keeper node (11.6 fF of devices with x low at fs, 3.7 fF of its tile's wiring), so a 1.3 V half's edge moves x well past the middle of a 1.95 V core rail} 240 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 160 0 0 {name=CA model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 130 0 1 {name=l17 lab=x}
C {lab_pin.sym} 200 190 0 1 {name=l18 lab=ind}
T {coupling to xb, the opposite edge: the keeper sees both, differential; the same plate, 13x its lighter node} 640 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 160 0 0 {name=CB model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 130 0 1 {name=l19 lab=xb}
C {lab_pin.sym} 600 190 0 1 {name=l20 lab=inb}
T {keeper: minimum, standard Vt (leakage); loses to the coupled edge} 1040 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MKN1 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 130 0 1 {name=l21 lab=x}
C {lab_pin.sym} 980 160 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 1020 190 0 1 {name=l23 lab=kn}
C {lab_pin.sym} 1020 160 0 1 {name=l24 lab=dl}
T {keeper: minimum, standard Vt} 1440 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MKP1 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 130 0 1 {name=l25 lab=kp}
C {lab_pin.sym} 1380 160 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 1420 190 0 1 {name=l27 lab=x}
C {lab_pin.sym} 1420 160 0 1 {name=l28 lab=dh}
T {keeper, other side} 240 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MKN2 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 390 0 1 {name=l29 lab=xb}
C {lab_pin.sym} 180 420 0 0 {name=l30 lab=x}
C {lab_pin.sym} 220 450 0 1 {name=l31 lab=kn}
C {lab_pin.sym} 220 420 0 1 {name=l32 lab=dl}
T {keeper, other side} 640 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MKP2 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 390 0 1 {name=l33 lab=kp}
C {lab_pin.sym} 580 420 0 0 {name=l34 lab=x}
C {lab_pin.sym} 620 450 0 1 {name=l35 lab=xb}
C {lab_pin.sym} 620 420 0 1 {name=l36 lab=dh}
T {keeper tail: long L, always on, limits the keeper so a slow 1.3 V edge wins; gate on a rail, not on x} 1040 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MTN W=0.42 L=2 model=nfet_01v8}
C {lab_pin.sym} 1020 390 0 1 {name=l37 lab=kn}
C {lab_pin.sym} 980 420 0 0 {name=l38 lab=dh}
C {lab_pin.sym} 1020 450 0 1 {name=l39 lab=dl}
C {lab_pin.sym} 1020 420 0 1 {name=l40 lab=dl}
T {keeper tail, p side: long L, always on} 1440 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 420 0 0 {name=MTP W=0.42 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1420 390 0 1 {name=l41 lab=dh}
C {lab_pin.sym} 1380 420 0 0 {name=l42 lab=dl}
C {lab_pin.sym} 1420 450 0 1 {name=l43 lab=kp}
C {lab_pin.sym} 1420 420 0 1 {name=l44 lab=dh}
T {rest: pulls xb low, so the keeper's n side lets go of x} 240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MRN W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 650 0 1 {name=l45 lab=xb}
C {lab_pin.sym} 180 680 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 220 710 0 1 {name=l47 lab=dl}
C {lab_pin.sym} 220 680 0 1 {name=l48 lab=dl}
T {buffer 1: 0.84 um for y's drawn 20 fF and the 4 um output gate; 2 fF on x} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 680 0 0 {name=MYN W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 650 0 1 {name=l49 lab=y}
C {lab_pin.sym} 580 680 0 0 {name=l50 lab=x}
C {lab_pin.sym} 620 710 0 1 {name=l51 lab=dl}
C {lab_pin.sym} 620 680 0 1 {name=l52 lab=dl}
T {buffer 1 pull-up: lvt for a 1.3 V half; 1.65 um so y rises with x's fall in a down-shifter} 1040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 680 0 0 {name=MYP W=1.65 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 1020 650 0 1 {name=l53 lab=dh}
C {lab_pin.sym} 980 680 0 0 {name=l54 lab=x}
C {lab_pin.sym} 1020 710 0 1 {name=l55 lab=y}
C {lab_pin.sym} 1020 680 0 1 {name=l56 lab=dh}
T {output: 25 fF (up) in about 0.15 ns; 1 um for the read pulse into the drawn slice's r8_n and s8_n} 1440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 680 0 0 {name=MON W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 650 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1380 680 0 0 {name=l58 lab=y}
C {lab_pin.sym} 1420 710 0 1 {name=l59 lab=dl}
C {lab_pin.sym} 1420 680 0 1 {name=l60 lab=dl}
T {output pull-up: off at rest (out low) in an up-shifter, across a half in standby: svt at L 0.2, 0.015 nA/um off at ff (lvt 350); 4 um for the drive of 1.26 um lvt at a 1.3 V half, ss} 240 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 940 0 0 {name=MOP W=4 L=0.2 model=pfet_01v8}
C {lab_pin.sym} 220 910 0 1 {name=l61 lab=dh}
C {lab_pin.sym} 180 940 0 0 {name=l62 lab=y}
C {lab_pin.sym} 220 970 0 1 {name=l63 lab=out}
C {lab_pin.sym} 220 940 0 1 {name=l64 lab=dh}
T {rest, rst inverted: minimum} 640 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 940 0 0 {name=MRIN W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 910 0 1 {name=l65 lab=rb}
C {lab_pin.sym} 580 940 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 620 970 0 1 {name=l67 lab=dl}
C {lab_pin.sym} 620 940 0 1 {name=l68 lab=dl}
T {rest, rst inverted: pull-up} 1040 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 940 0 0 {name=MRIP W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 910 0 1 {name=l69 lab=dh}
C {lab_pin.sym} 980 940 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 1020 970 0 1 {name=l71 lab=rb}
C {lab_pin.sym} 1020 940 0 1 {name=l72 lab=dh}
T {rest: pulls x high, since the keeper's tail-limited p side takes 15 ns through the MIM at ss; 1 um puts out high 1.45 ns after rst at ss; off across a half in an up-shifter: L 0.2 for its leakage at rest (L 0.15 leaked 35 nA/um at ff)} 1440 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 940 0 0 {name=MRP W=1 L=0.2 model=pfet_01v8}
C {lab_pin.sym} 1420 910 0 1 {name=l73 lab=dh}
C {lab_pin.sym} 1380 940 0 0 {name=l74 lab=rb}
C {lab_pin.sym} 1420 970 0 1 {name=l75 lab=x}
C {lab_pin.sym} 1420 940 0 1 {name=l76 lab=dh}
