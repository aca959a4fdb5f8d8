* dss_decap: one half's share of the split decoupling, across that half's rails (hi, lo): MIM
* stacked over MOS (architecture, section 5, and design review R11). The same block sits across
* the top half (hi = VSTACK, lo = VMID: the NMOS in the top half's deep n-well, body on VMID) and
* across the bottom half (hi = VMID, lo = VSS), so a fast step of VSTACK divides at the middle.
*
* Target about 10 pF a half: VMID's settling conductance is about 100 uS, so 10 + 10 pF gives
* tau about 0.2 us and about 15 mV of ripple for 0.3 pC of cycle-to-cycle imbalance.
.subckt dss_decap hi lo
* MIM on metal 3: 4 plates of 25 x 25 um, 2 fF/um2: about 5 pF in 2,500 um2.
xmim hi lo sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=4 m=4
* MOS decap beneath the MIM: gate on hi, channel, source, drain and body on lo. Ten 8 x 8 um gates
* (640 um2 of the 2,500 um2 under the MIM, the rest is wiring and taps): about 5.5 pF in inversion
* at 1.65 V. Long gates keep the channel resistance's corner far above the clock (a few GHz).
xmos lo hi lo lo sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=10 m=10
.ends dss_decap
