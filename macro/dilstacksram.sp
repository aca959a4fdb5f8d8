* dilstacksram: 256-bit voltage-stacked SRAM macro
.include dss_wires.sp
.include dss_array.sp
.include dss_half.sp
.include dss_slice.sp
.include dss_decap.sp
.include dss_core.sp
.include dss_wake.sp

.subckt dilstacksram CLK CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ SLEEP RST_N READY VSTACK VMID VCORE VSS
xwake CLK RST_N SLEEP CEN WEN READY cen_g wr_d run frc rst_dn pon VCORE VSS dss_wake_x
* power-up force: FORCE, and the high phase of every power-up SETTLE cycle, because the bottom
* half's up-shifter keepers power up off their rest and leak through their low-Vt pull-ups; low
* with RST_N low
xpf CLK RST_N rst_dn pon frc frcp VCORE VSS dss_pufrc
* gate, run x1
cw_frcp frcp VSS {w_gate}
xcore CLK cen_g WEN wr_d A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ run frcp rst_dn pon VSTACK VMID VCORE VSS dss_core
.ends dilstacksram
