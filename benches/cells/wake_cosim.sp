* wake_cosim: dss_wake_x (d_cosim with the Verilator model) at a corner: clock, rst_n released at 25 ns,
* sleep set and cleared, then a write with rst_n asserted 3 ns into its high phase (R9).
* Prints ready_ns (READY's first rise), wake_frc_ns (the wake's FORCE pulse), wake_ready_ns
* (READY's rise after the wake), reset_cen_g_ns (rst_n fall to cen_g high: at once) and
* reset_run_ns (clk fall to run low: run waits for the fall), at half of vcore on the pins.
.include ../../macro/dss_wake.sp

vcore vcore 0 {vcore}
* 50 MHz, high for the first 10 ns of each period, first rise at 10 ns
vclk  clk 0 pulse(0 {vcore} 9.95n 100p 100p 9.9n 20n)
vrst  rst_n 0 pwl(0 0 25n 0 25.1n {vcore} 1733n {vcore} 1733.1n 0)
* sleep set before the rise at 1490 ns, cleared before the rise at 1690 ns (E0 of the wake)
vslp  sleep 0 pwl(0 0 1485n 0 1485.1n {vcore} 1685n {vcore} 1685.1n 0)
* a write requested from 1722 ns, accepted at the rise at 1730 ns
vcen  cen 0 pwl(0 {vcore} 1722n {vcore} 1722.1n 0)
vwen  wen 0 pwl(0 {vcore} 1722n {vcore} 1722.1n 0)
xw clk rst_n sleep cen wen ready cen_g wr_d run frc rst_dn vcore 0 dss_wake_x
* about 100 fF on each output: pin registers, gates and their wiring
cready  ready  0 100f
ccen_g  cen_g  0 100f
cwr_d   wr_d   0 100f
crun    run    0 100f
cfrc    frc    0 100f
crst_dn rst_dn 0 100f

.save v(clk) v(rst_n) v(ready) v(cen_g) v(run) v(frc) v(rst_dn) v(sleep)
.tran 0.05n 1760n
.meas tran t_ready  when v(ready)='vcore/2' rise=1
.meas tran t_ready2 when v(ready)='vcore/2' rise=2
.meas tran t_frc2   when v(frc)='vcore/2' rise=1 from=1600n
.meas tran t_rst_f  when v(rst_n)='vcore/2' fall=1
.meas tran t_ceng_r when v(cen_g)='vcore/2' rise=1 from=1725n
.meas tran t_clk_f  when v(clk)='vcore/2' fall=1 from=1733n
.meas tran t_run_f  when v(run)='vcore/2' fall=1 from=1725n
.meas tran ready_ns      param='t_ready*1e9'
.meas tran wake_ready_ns param='t_ready2*1e9'
.meas tran wake_frc_ns   param='t_frc2*1e9'
.meas tran reset_cen_g_ns param='(t_ceng_r-t_rst_f)*1e9'
.meas tran reset_run_ns   param='(t_run_f-t_clk_f)*1e9'
.end
