* dss_decap: one half's share of the split decoupling, MIM over MOS
* about 20 pF in all: with VMID's 100 uS, tau about 0.2 us and 15 mV for 0.3 pC of imbalance
.subckt dss_decap hi lo nmim=4 nmos=10
* MIM, plates of 25 x 25 um, about 1.27 pF each
xmim hi lo sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult={nmim} m={nmim}
* MOS under the MIM, 8 x 8 um gates, about 0.5 pF each at 1.65 V; long gates keep its corner at a few GHz
xmos lo hi lo lo sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult={nmos} m={nmos}
.ends dss_decap
