v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_pgate: a half's standby gate: the header of the decoder's and timer's rail and the clamps of their outputs. Ports pon vhg wl0..wl15 wlen pre_n saen sadone wen vh vl.} -40 -460 0 0 0.3 0.3 {}
T {pon (from its up-shifter) high: pd low, the header on, vhg at vh, then cn low, the clamps off. pon low (STANDBY): pd high, the header off, cn high, every output of the gated blocks held at its rest, low; vhg falls to its leakage level. cn = !(pon.vhg) keeps the clamps on until vhg is up: while vhg is below the nfets' threshold the gated logic holds nothing (wlen rose to 0.64 V at ss with the clamps on pd).} -40 -420 0 0 0.2 0.2 {}
T {Device figures from make pgate-devices: off current at ff, 85 C, 1.73 V; on current at ss, -40 C, |vgs| = |vds| = 1.3 V.} -40 -380 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=pon}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=vhg}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=wl0}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=wl1}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=wl2}
C {iopin.sym} -20 -110 0 0 {name=p6 lab=wl3}
C {iopin.sym} -20 -80 0 0 {name=p7 lab=wl4}
C {iopin.sym} -20 -50 0 0 {name=p8 lab=wl5}
C {iopin.sym} -20 -20 0 0 {name=p9 lab=wl6}
C {iopin.sym} -20 10 0 0 {name=p10 lab=wl7}
C {iopin.sym} -20 40 0 0 {name=p11 lab=wl8}
C {iopin.sym} -20 70 0 0 {name=p12 lab=wl9}
C {iopin.sym} -20 100 0 0 {name=p13 lab=wl10}
C {iopin.sym} -20 130 0 0 {name=p14 lab=wl11}
C {iopin.sym} -20 160 0 0 {name=p15 lab=wl12}
C {iopin.sym} -20 190 0 0 {name=p16 lab=wl13}
C {iopin.sym} -20 220 0 0 {name=p17 lab=wl14}
C {iopin.sym} -20 250 0 0 {name=p18 lab=wl15}
C {iopin.sym} -20 280 0 0 {name=p19 lab=wlen}
C {iopin.sym} -20 310 0 0 {name=p20 lab=pre_n}
C {iopin.sym} -20 340 0 0 {name=p21 lab=saen}
C {iopin.sym} -20 370 0 0 {name=p22 lab=sadone}
C {iopin.sym} -20 400 0 0 {name=p23 lab=wen}
C {iopin.sym} -20 430 0 0 {name=p24 lab=vh}
C {iopin.sym} -20 460 0 0 {name=p25 lab=vl}
T {pd pull-up: turns the header off at STANDBY; svt at L 0.25, 0.004 nA/um off (lvt: 365)} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPI W=1 L=0.25 model=pfet_01v8}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=vh}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=pon}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=pd}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vh}
T {pd pull-down: long and narrow, turns the header on over a few ns: the rush current from a half at ff peaks at 1.1 mA (3.9 mA at 1/0.15)} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNI W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=pd}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=pon}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=vl}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=vl}
T {header: svt, L 0.2, 24 fingers of 5 um: 0.012 nA/um off at ff (lvt 190, svt at L 0.15 19); 18.7 uA/um on at ss; sized by col_rw13 at ss (access within 0.1 ns of the ungated rail)} 1040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MH W=120 L=0.2 nf=24 model=pfet_01v8}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=vh}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=vhg}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=vh}
T {clamp: holds wl0 at its rest (low) while cn is high; 0.04 nA/um off at ff} 1440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MCWL0 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 70 0 1 {name=l13 lab=wl0}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=cn}
C {lab_pin.sym} 1420 130 0 1 {name=l15 lab=vl}
C {lab_pin.sym} 1420 100 0 1 {name=l16 lab=vl}
T {clamp: holds wl1 at its rest (low) while cn is high; 0.04 nA/um off at ff} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MCWL1 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 70 0 1 {name=l17 lab=wl1}
C {lab_pin.sym} 1780 100 0 0 {name=l18 lab=cn}
C {lab_pin.sym} 1820 130 0 1 {name=l19 lab=vl}
C {lab_pin.sym} 1820 100 0 1 {name=l20 lab=vl}
T {clamp: holds wl2 at its rest (low) while cn is high; 0.04 nA/um off at ff} 2240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MCWL2 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2220 70 0 1 {name=l21 lab=wl2}
C {lab_pin.sym} 2180 100 0 0 {name=l22 lab=cn}
C {lab_pin.sym} 2220 130 0 1 {name=l23 lab=vl}
C {lab_pin.sym} 2220 100 0 1 {name=l24 lab=vl}
T {clamp: holds wl3 at its rest (low) while cn is high; 0.04 nA/um off at ff} 240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MCWL3 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 270 0 1 {name=l25 lab=wl3}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=cn}
C {lab_pin.sym} 220 330 0 1 {name=l27 lab=vl}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vl}
T {clamp: holds wl4 at its rest (low) while cn is high; 0.04 nA/um off at ff} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MCWL4 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=wl4}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=cn}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=vl}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=vl}
T {clamp: holds wl5 at its rest (low) while cn is high; 0.04 nA/um off at ff} 1040 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MCWL5 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=wl5}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=cn}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=vl}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vl}
T {clamp: holds wl6 at its rest (low) while cn is high; 0.04 nA/um off at ff} 1440 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MCWL6 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 270 0 1 {name=l37 lab=wl6}
C {lab_pin.sym} 1380 300 0 0 {name=l38 lab=cn}
C {lab_pin.sym} 1420 330 0 1 {name=l39 lab=vl}
C {lab_pin.sym} 1420 300 0 1 {name=l40 lab=vl}
T {clamp: holds wl7 at its rest (low) while cn is high; 0.04 nA/um off at ff} 1840 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MCWL7 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 270 0 1 {name=l41 lab=wl7}
C {lab_pin.sym} 1780 300 0 0 {name=l42 lab=cn}
C {lab_pin.sym} 1820 330 0 1 {name=l43 lab=vl}
C {lab_pin.sym} 1820 300 0 1 {name=l44 lab=vl}
T {clamp: holds wl8 at its rest (low) while cn is high; 0.04 nA/um off at ff} 2240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MCWL8 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2220 270 0 1 {name=l45 lab=wl8}
C {lab_pin.sym} 2180 300 0 0 {name=l46 lab=cn}
C {lab_pin.sym} 2220 330 0 1 {name=l47 lab=vl}
C {lab_pin.sym} 2220 300 0 1 {name=l48 lab=vl}
T {clamp: holds wl9 at its rest (low) while cn is high; 0.04 nA/um off at ff} 240 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MCWL9 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 470 0 1 {name=l49 lab=wl9}
C {lab_pin.sym} 180 500 0 0 {name=l50 lab=cn}
C {lab_pin.sym} 220 530 0 1 {name=l51 lab=vl}
C {lab_pin.sym} 220 500 0 1 {name=l52 lab=vl}
T {clamp: holds wl10 at its rest (low) while cn is high; 0.04 nA/um off at ff} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MCWL10 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=wl10}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=cn}
C {lab_pin.sym} 620 530 0 1 {name=l55 lab=vl}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=vl}
T {clamp: holds wl11 at its rest (low) while cn is high; 0.04 nA/um off at ff} 1040 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MCWL11 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 470 0 1 {name=l57 lab=wl11}
C {lab_pin.sym} 980 500 0 0 {name=l58 lab=cn}
C {lab_pin.sym} 1020 530 0 1 {name=l59 lab=vl}
C {lab_pin.sym} 1020 500 0 1 {name=l60 lab=vl}
T {clamp: holds wl12 at its rest (low) while cn is high; 0.04 nA/um off at ff} 1440 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MCWL12 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 470 0 1 {name=l61 lab=wl12}
C {lab_pin.sym} 1380 500 0 0 {name=l62 lab=cn}
C {lab_pin.sym} 1420 530 0 1 {name=l63 lab=vl}
C {lab_pin.sym} 1420 500 0 1 {name=l64 lab=vl}
T {clamp: holds wl13 at its rest (low) while cn is high; 0.04 nA/um off at ff} 1840 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MCWL13 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 470 0 1 {name=l65 lab=wl13}
C {lab_pin.sym} 1780 500 0 0 {name=l66 lab=cn}
C {lab_pin.sym} 1820 530 0 1 {name=l67 lab=vl}
C {lab_pin.sym} 1820 500 0 1 {name=l68 lab=vl}
T {clamp: holds wl14 at its rest (low) while cn is high; 0.04 nA/um off at ff} 2240 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MCWL14 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2220 470 0 1 {name=l69 lab=wl14}
C {lab_pin.sym} 2180 500 0 0 {name=l70 lab=cn}
C {lab_pin.sym} 2220 530 0 1 {name=l71 lab=vl}
C {lab_pin.sym} 2220 500 0 1 {name=l72 lab=vl}
T {clamp: holds wl15 at its rest (low) while cn is high; 0.04 nA/um off at ff} 240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MCWL15 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 670 0 1 {name=l73 lab=wl15}
C {lab_pin.sym} 180 700 0 0 {name=l74 lab=cn}
C {lab_pin.sym} 220 730 0 1 {name=l75 lab=vl}
C {lab_pin.sym} 220 700 0 1 {name=l76 lab=vl}
T {clamp: holds wlen at its rest (low) while cn is high; 0.04 nA/um off at ff} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MCWLEN W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 670 0 1 {name=l77 lab=wlen}
C {lab_pin.sym} 580 700 0 0 {name=l78 lab=cn}
C {lab_pin.sym} 620 730 0 1 {name=l79 lab=vl}
C {lab_pin.sym} 620 700 0 1 {name=l80 lab=vl}
T {clamp: holds pre_n at its rest (low) while cn is high; 0.04 nA/um off at ff} 1040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MCPREN W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 670 0 1 {name=l81 lab=pre_n}
C {lab_pin.sym} 980 700 0 0 {name=l82 lab=cn}
C {lab_pin.sym} 1020 730 0 1 {name=l83 lab=vl}
C {lab_pin.sym} 1020 700 0 1 {name=l84 lab=vl}
T {clamp: holds saen at its rest (low) while cn is high; 0.04 nA/um off at ff} 1440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MCSAEN W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 670 0 1 {name=l85 lab=saen}
C {lab_pin.sym} 1380 700 0 0 {name=l86 lab=cn}
C {lab_pin.sym} 1420 730 0 1 {name=l87 lab=vl}
C {lab_pin.sym} 1420 700 0 1 {name=l88 lab=vl}
T {clamp: holds sadone at its rest (low) while cn is high; 0.04 nA/um off at ff} 1840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MCSADONE W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 670 0 1 {name=l89 lab=sadone}
C {lab_pin.sym} 1780 700 0 0 {name=l90 lab=cn}
C {lab_pin.sym} 1820 730 0 1 {name=l91 lab=vl}
C {lab_pin.sym} 1820 700 0 1 {name=l92 lab=vl}
T {clamp: holds wen at its rest (low) while cn is high; 0.04 nA/um off at ff} 2240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=MCWEN W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2220 670 0 1 {name=l93 lab=wen}
C {lab_pin.sym} 2180 700 0 0 {name=l94 lab=cn}
C {lab_pin.sym} 2220 730 0 1 {name=l95 lab=vl}
C {lab_pin.sym} 2220 700 0 1 {name=l96 lab=vl}
T {cn pull-up: pon low (STANDBY, power-up): clamps on} 1000 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPC1 W=1 L=0.25 model=pfet_01v8}
C {lab_pin.sym} 1020 -130 0 1 {name=lc1 lab=vh}
C {lab_pin.sym} 980 -100 0 0 {name=lc2 lab=pon}
C {lab_pin.sym} 1020 -70 0 1 {name=lc3 lab=cn}
C {lab_pin.sym} 1020 -100 0 1 {name=lc4 lab=vh}
T {cn pull-up: vhg low: clamps on; svt at L 0.25, off in operation (0.004 nA/um at ff)} 1400 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MPC2 W=1 L=0.25 model=pfet_01v8}
C {lab_pin.sym} 1420 -130 0 1 {name=lc5 lab=vh}
C {lab_pin.sym} 1380 -100 0 0 {name=lc6 lab=vhg}
C {lab_pin.sym} 1420 -70 0 1 {name=lc7 lab=cn}
C {lab_pin.sym} 1420 -100 0 1 {name=lc8 lab=vh}
T {cn pull-down, pon side} 1800 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MNC1 W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 1820 -130 0 1 {name=lc9 lab=cn}
C {lab_pin.sym} 1780 -100 0 0 {name=lc10 lab=pon}
C {lab_pin.sym} 1820 -70 0 1 {name=lc11 lab=cnx}
C {lab_pin.sym} 1820 -100 0 1 {name=lc12 lab=vl}
T {cn pull-down, vhg side: weak, so cn falls only once vhg is past the nfets' threshold and the gated logic holds its rest} 2200 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MNC2 W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 2220 -130 0 1 {name=lc13 lab=cnx}
C {lab_pin.sym} 2180 -100 0 0 {name=lc14 lab=vhg}
C {lab_pin.sym} 2220 -70 0 1 {name=lc15 lab=vl}
C {lab_pin.sym} 2220 -100 0 1 {name=lc16 lab=vl}
