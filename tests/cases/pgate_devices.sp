* pgate_devices: the standby gate's candidate devices alone, per um of width: off current at the
* leakage corner (ff, 85 C, |vds| of a half at 1.7325 and 1.95 V, vgs = 0) and on current at the
* headroom corner (ss, -40 C, a half at 1.3 V: saturation at |vgs| = |vds| = 1.3 V, and the
* resistance of a header at 50 mV across it). Run: make pgate-devices, which puts each corner's
* models and temperature in front of this deck and prints the lines of each corner.
* pfet_01v8 (standard Vt) at its minimum L, pfet_01v8_lvt at its minimum L (0.35), nfet_01v8
* (the clamps) at its minimum L; W = 1 um, junction areas as the xschem symbols give them.
vd d 0 0
vg g 0 0
xps d g 0 0 sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl dl g 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdl dl 0 0
xns dn gn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdn dn 0 0
vgn gn 0 0
.control
* off: gate at the source, drain at -|vds| (the pfets' source and body at 0: the same as a
* source at vh and a drain at the low rail), nfet drain at +|vds|
foreach v 1.7325 1.95
  alter vd dc = -$v
  alter vdl dc = -$v
  alter vg dc = 0
  alter vdn dc = $v
  alter vgn dc = 0
  op
  let ioff_svt = abs(i(vd)) * 1e9
  let ioff_lvt = abs(i(vdl)) * 1e9
  let ioff_nsvt = abs(i(vdn)) * 1e9
  echo "off vds=$v: pfet_01v8 $&ioff_svt nA/um, pfet_01v8_lvt $&ioff_lvt nA/um, nfet_01v8 $&ioff_nsvt nA/um"
  destroy all
end
* on at a 1.3 V half: saturation, then linear at 50 mV
alter vd dc = -1.3
alter vdl dc = -1.3
alter vg dc = -1.3
op
let ion_svt = abs(i(vd)) * 1e6
let ion_lvt = abs(i(vdl)) * 1e6
echo "on vgs=vds=-1.3: pfet_01v8 $&ion_svt uA/um, pfet_01v8_lvt $&ion_lvt uA/um"
destroy all
alter vd dc = -0.05
alter vdl dc = -0.05
op
let r_svt = 0.05 / abs(i(vd))
let r_lvt = 0.05 / abs(i(vdl))
echo "on vgs=-1.3, vds=-50 mV: pfet_01v8 $&r_svt ohm um, pfet_01v8_lvt $&r_lvt ohm um"
.endc
.end
