* pin drivers and loads, bench equipment
.subckt pindrv in out vcore vss
* first stage: minimum inverter seen by the bridge
xn1 m in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
+ nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xp1 m in vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
+ nrd=0.22 nrs=0.22 sa=0 sb=0 sd=0 mult=1 m=1
* output stage: about 1.2 kohm, 100 ps-class edges into a pin's 20-150 fF
xn2 out m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp2 out m vcore vcore sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends pindrv

.subckt qload in vcore vss
xn y in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
+ nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xp y in vcore vcore sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
+ nrd=0.22 nrs=0.22 sa=0 sb=0 sd=0 mult=1 m=1
cw in vss 10f
.ends qload
