v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dss_pufrc: y = rstn.(frc + clk.rst.!pon) on the core rail (complex gate and inverter). Ports clk rstn rst pon frc y vcore vss.} -40 -460 0 0 0.3 0.3 {}
T {The half-facing force: FORCE as the controller sends it, and each cycle's high phase of the power-up SETTLE (RST_N released, rst_dn high, pon low), so that an up-shifter keeper that powered up off its rest is set back within a cycle. Low with RST_N low, none in STANDBY (rst_dn low) or a wake (pon high).} -40 -420 0 0 0.2 0.2 {}
C {iopin.sym} -20 -260 0 0 {name=p1 lab=clk}
C {iopin.sym} -20 -230 0 0 {name=p2 lab=rstn}
C {iopin.sym} -20 -200 0 0 {name=p3 lab=rst}
C {iopin.sym} -20 -170 0 0 {name=p4 lab=pon}
C {iopin.sym} -20 -140 0 0 {name=p5 lab=frc}
C {iopin.sym} -20 -110 0 0 {name=p6 lab=y}
C {iopin.sym} -20 -80 0 0 {name=p7 lab=vcore}
C {iopin.sym} -20 -50 0 0 {name=p8 lab=vss}
T {pon inverter: minimum; pon changes only at a CLK fall, while clk is low} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MIN W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=ponb}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=pon}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=vss}
T {pon inverter: pull-up} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MIP W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -130 0 1 {name=l5 lab=vcore}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=pon}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=ponb}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=vcore}
T {pull-down foot on rstn: RST_N low holds y low whatever the controller's registers hold, FORCE included (it would end at the next fall)} 1040 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MNR W=2.52 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 -130 0 1 {name=l9 lab=f}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=rstn}
C {lab_pin.sym} 1020 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 lab=vss}
T {frc branch over the foot: two in series at four times minimum, so FORCE is no later than through the controller's own driver} 1440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MN5 W=1.68 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 -130 0 1 {name=l13 lab=n}
C {lab_pin.sym} 1380 -100 0 0 {name=l14 lab=frc}
C {lab_pin.sym} 1420 -70 0 1 {name=l15 lab=f}
C {lab_pin.sym} 1420 -100 0 1 {name=l16 lab=vss}
T {clk.rst.ponb branch over the foot: four in series at six times minimum, clk on top; the pulse is half a cycle, so its edge may take a nanosecond} 240 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MN1 W=2.52 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=n}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=a}
C {lab_pin.sym} 220 160 0 1 {name=l20 lab=vss}
T {branch: rst} 640 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MN3 W=2.52 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 130 0 1 {name=l21 lab=a}
C {lab_pin.sym} 580 160 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 620 190 0 1 {name=l23 lab=b}
C {lab_pin.sym} 620 160 0 1 {name=l24 lab=vss}
T {branch: ponb} 1040 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MN4 W=2.52 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 130 0 1 {name=l25 lab=b}
C {lab_pin.sym} 980 160 0 0 {name=l26 lab=ponb}
C {lab_pin.sym} 1020 190 0 1 {name=l27 lab=f}
C {lab_pin.sym} 1020 160 0 1 {name=l28 lab=vss}
T {pull-up rstn} 1440 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MPR W=1.26 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 130 0 1 {name=l29 lab=vcore}
C {lab_pin.sym} 1380 160 0 0 {name=l30 lab=rstn}
C {lab_pin.sym} 1420 190 0 1 {name=l31 lab=n}
C {lab_pin.sym} 1420 160 0 1 {name=l32 lab=vcore}
T {pull-up: frc in series with clk||rst||ponb, doubled} 240 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=MP5 W=2.52 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 390 0 1 {name=l33 lab=vcore}
C {lab_pin.sym} 180 420 0 0 {name=l34 lab=frc}
C {lab_pin.sym} 220 450 0 1 {name=l35 lab=c}
C {lab_pin.sym} 220 420 0 1 {name=l36 lab=vcore}
T {pull-up clk} 640 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 420 0 0 {name=MP1 W=1.26 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 390 0 1 {name=l37 lab=c}
C {lab_pin.sym} 580 420 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 620 450 0 1 {name=l39 lab=n}
C {lab_pin.sym} 620 420 0 1 {name=l40 lab=vcore}
T {pull-up rst} 1040 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=MP3 W=1.26 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 390 0 1 {name=l41 lab=c}
C {lab_pin.sym} 980 420 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 1020 450 0 1 {name=l43 lab=n}
C {lab_pin.sym} 1020 420 0 1 {name=l44 lab=vcore}
T {pull-up ponb} 1440 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 420 0 0 {name=MP4 W=1.26 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 390 0 1 {name=l45 lab=c}
C {lab_pin.sym} 1380 420 0 0 {name=l46 lab=ponb}
C {lab_pin.sym} 1420 450 0 1 {name=l47 lab=n}
C {lab_pin.sym} 1420 420 0 1 {name=l48 lab=vcore}
T {output: 23 force inputs (seven dss_fgate, sixteen dss_wsplit), as the controller's output driver (3 and 6 um)} 240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MYN W=3.0 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 650 0 1 {name=l49 lab=y}
C {lab_pin.sym} 180 680 0 0 {name=l50 lab=n}
C {lab_pin.sym} 220 710 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 680 0 1 {name=l52 lab=vss}
T {output: pull-up} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 680 0 0 {name=MYP W=6.0 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 650 0 1 {name=l53 lab=vcore}
C {lab_pin.sym} 580 680 0 0 {name=l54 lab=n}
C {lab_pin.sym} 620 710 0 1 {name=l55 lab=y}
C {lab_pin.sym} 620 680 0 1 {name=l56 lab=vcore}
