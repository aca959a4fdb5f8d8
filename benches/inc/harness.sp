* macro bench harness
.options klu
* no device bypass, because with it one time step at ff flipped bottom-half cells
.options bypass=0
* every bench's tran caps the time step at 0.25 ns, because one longer step can land a latch whose
* rail or wordline moves within it on its other state (design failures)
.include pins.sp
* VCORE: the chip's core rail through 1 ohm of grid.
vcor vcore_s 0 {vcore}
rcor vcore_s VCORE 1
* VSTACK's source vstk drives VSTACK_S; the stack rail reaches the macro through 1 ohm of grid.
rstk VSTACK_S VSTACK 1
.model dac dac_bridge(out_low=0 out_high={vcore} out_undef={vcore/2} input_load=1e-15
+ t_rise=100p t_fall=100p)
a_stim [d_CLK d_RST_N d_SLEEP d_CEN d_WEN d_A0 d_A1 d_A2 d_A3 d_D0 d_D1 d_D2 d_D3 d_D4 d_D5 d_D6 d_D7 d_D8 d_D9 d_D10 d_D11 d_D12 d_D13 d_D14 d_D15] stim
a_dac [d_CLK d_RST_N d_SLEEP d_CEN d_WEN d_A0 d_A1 d_A2 d_A3 d_D0 d_D1 d_D2 d_D3 d_D4 d_D5 d_D6 d_D7 d_D8 d_D9 d_D10 d_D11 d_D12 d_D13 d_D14 d_D15] [b_CLK b_RST_N b_SLEEP b_CEN b_WEN b_A0 b_A1 b_A2 b_A3 b_D0 b_D1 b_D2 b_D3 b_D4 b_D5 b_D6 b_D7 b_D8 b_D9 b_D10 b_D11 b_D12 b_D13 b_D14 b_D15] dac
xdrv_CLK b_CLK CLK VCORE 0 pindrv
xdrv_RST_N b_RST_N RST_N VCORE 0 pindrv
xdrv_SLEEP b_SLEEP SLEEP VCORE 0 pindrv
xdrv_CEN b_CEN CEN VCORE 0 pindrv
xdrv_WEN b_WEN WEN VCORE 0 pindrv
xdrv_A0 b_A0 A0 VCORE 0 pindrv
xdrv_A1 b_A1 A1 VCORE 0 pindrv
xdrv_A2 b_A2 A2 VCORE 0 pindrv
xdrv_A3 b_A3 A3 VCORE 0 pindrv
xdrv_D0 b_D0 D0 VCORE 0 pindrv
xdrv_D1 b_D1 D1 VCORE 0 pindrv
xdrv_D2 b_D2 D2 VCORE 0 pindrv
xdrv_D3 b_D3 D3 VCORE 0 pindrv
xdrv_D4 b_D4 D4 VCORE 0 pindrv
xdrv_D5 b_D5 D5 VCORE 0 pindrv
xdrv_D6 b_D6 D6 VCORE 0 pindrv
xdrv_D7 b_D7 D7 VCORE 0 pindrv
xdrv_D8 b_D8 D8 VCORE 0 pindrv
xdrv_D9 b_D9 D9 VCORE 0 pindrv
xdrv_D10 b_D10 D10 VCORE 0 pindrv
xdrv_D11 b_D11 D11 VCORE 0 pindrv
xdrv_D12 b_D12 D12 VCORE 0 pindrv
xdrv_D13 b_D13 D13 VCORE 0 pindrv
xdrv_D14 b_D14 D14 VCORE 0 pindrv
xdrv_D15 b_D15 D15 VCORE 0 pindrv
xdut CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP RST_N READY VSTACK VMID VCORE 0 dilstacksram
xql0 Q0 VCORE 0 qload
xql1 Q1 VCORE 0 qload
xql2 Q2 VCORE 0 qload
xql3 Q3 VCORE 0 qload
xql4 Q4 VCORE 0 qload
xql5 Q5 VCORE 0 qload
xql6 Q6 VCORE 0 qload
xql7 Q7 VCORE 0 qload
xql8 Q8 VCORE 0 qload
xql9 Q9 VCORE 0 qload
xql10 Q10 VCORE 0 qload
xql11 Q11 VCORE 0 qload
xql12 Q12 VCORE 0 qload
xql13 Q13 VCORE 0 qload
xql14 Q14 VCORE 0 qload
xql15 Q15 VCORE 0 qload
xqlr READY VCORE 0 qload
