* kit_mim: the shifter's 7.7 x 7.7 um cap_mim_m3_1 alone, its capacitance from the current of a 1 V/ns ramp
vr a 0 pwl(0 0 1n 1)
xc a 0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 m=1
.tran 5p 1n
.meas tran i_ramp avg i(vr) from=0.2n to=0.8n
* c = i / (1 V/ns), in fF
.meas tran c_mim_ff param='-i_ramp*1e6'
.end
