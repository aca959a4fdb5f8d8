
## Column periphery, decoder and timer (first cut)

- **pfet_01v8_lvt at L = 0.15 has no model.** col_rw stopped with "could not find a valid modelname"
  for the lvt pfets of dss_pre, dss_sa, dss_rowdec and dss_timer. Cause: the kit bins
  pfet_01v8_lvt from L = 0.35 um (W from 0.42 um). Fix: every lvt pfet at L = 0.35, widths about
  1.5x the L = 0.15 estimate.
- **sadone high at rest.** The operating point of col_rw showed sadone at vh with saen low. Cause:
  an odd number of inversions from the replica SA's sense inverter to the sadone driver. Fix: an
  even chain (two delay inverters, buffer, driver).
- **pre_n inverted; precharge fought the wordline.** col_rw at tt drew 2.7 pC a cycle and restore
  read 20 ns: pre_n fell at the access start and rose after it. Cause: two inverters after the
  pre_n NAND4 instead of three. Fix: a third stage (buffer 1.5/0.35, driver 6/0.35 lvt).
- **col_rw measures found nothing.** Thresholds computed from vectors of the `op` plot were not
  visible after `tran` (another plot), so every `meas ... when` failed. Fix: the half's voltage is
  measured again from the transient (`meas tran vhm find v(vh) at=1n`) before the thresholds.
- **Read bitlines swing full rail at tt (open).** With the half at vdd/2, tt, the selected
  bitline on a read falls to vl: a cell draws about 100 uA (about 4 V/ns on 25 fF), while the
  stop path from the replica trip to the wordline low (trip, stop gates, wlen driver, decoder) takes
  about 0.9 ns. Reads still pass and the charge is 1.2 pC a cycle; the fix (a shorter stop path, e.g.
  the stop acting at the final decoder gate, or a smaller read current) is not made yet.

## Macro integration (first whole-macro runs, typical corner)

- **The controller ran once a process.** In the standby bench's gmin loop the second operating
  point printed "This VVP simulation has already run and can not be reused" and the controller's
  d_cosim instance came up with no ports. Cause: an Icarus model in d_cosim runs one simulation a
  process, and the macro benches run several analyses in one deck. Fix: the same RTL compiled with
  Verilator through ngspice's vlnggen script (`make rtl`, build/dss_wake_cosim.so), which starts
  afresh on every analysis; wake_cosim gives the same times as with Icarus (t_ready = 1250.3 ns).
- **Operating points took minutes.** Each operating point of the whole macro took 3-5 minutes with
  Sparse 1.3 and about 30 s with KLU (standby deck, tt). Fix: `.options klu` in the benches'
  harness.
- **Every cell started at its balance point.** midrail and pattern stopped at their start check
  with q - qb = 3e-15 V in both halves: the operating point, which needed dynamic gmin stepping,
  dropped the cells' nodesets and settled each symmetric cell at q = qb; the standalone `op` also
  ignores `.ic`, so VMID came out at the free point (1.560 V) and not at the window's edge. Fix:
  no standalone `op`; the transient's own operating point holds VMID and every cell by `.ic` at
  the half's rails (tools/gen_array.py writes benches/inc/ic_checker.sp), and the bench checks in
  the transient, in standby before wake, that the cells hold on their own.
