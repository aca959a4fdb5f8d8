# dilstacksram: design failures

Each failure met on the way: what was seen, its cause, and the fix (or that it is still open).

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
- **VMID collapses in standby (open).** Seen three ways at tt, schematic: (1) pattern run A woke
  with the top half low: VMID held 1.87 V through the preamble, then fell to 1.05 V within 30 ns of
  entering STANDBY (about 15 pC off the mid-rail's 20 pF) and stayed there; the first four reads
  after wake returned 0x00 in bits 0-7 (16 bit errors), the rest of the first read-all was right;
  (2) the standby bench's operating point, with the cells and up-shifter keepers held at rail-exact
  nodes and VMID free, settles at VMID = 3.9 mV, a second DC solution, with or without a nodeset of
  1.6 V on VMID; (3) the powerup bench sits at VMID of about 1.1 V with VSTACK at 3.3 V while the
  halves are at rest (it still passes: READY at 1.243 us, words 0 and 15 read back). Read so far:
  the half at rest alone (`dss_half`, every input low, cells holding) draws 0.21 uA at 1.65 V; with
  VMID held at 1.65 V in the standby state no MOS channel carries more than 0.3 uA; the well
  diodes leak pA. The collapse comes when the half-side inputs fall to their STANDBY rest
  (CEN and WEN low, i.e. enabled, write, with the half clock low). Cause not found yet; next: a
  per-block current meter on VMID with the mid-rail's start held by .ic (the first attempt with
  KLU lost the .ic on VMID), and the junction currents of the shifters' keeper nodes, which the
  MIM plates can push past a rail. The clean-clone CI run (with `xtrtol=7`) shows the mid-rail
  unstable in standby at every corner it reached, in both directions: at wake, run A had VMID at
  1.10 V at tt (20 bit errors), 2.71 V at ss (128) and 2.46 V at ff (64).
- **The macro benches are slow.** About 4 GB of memory and 34-57 minutes per simulated
  microsecond per run at tt (several runs sharing the machine); the fast-clocked preamble that takes
  the controller to STANDBY costs as much per nanosecond as the accesses. ngspice lowers trtol to 1
  for the whole circuit when an XSPICE device is present; `set xtrtol=7` (the analog default) ran
  the same 300 ns of pattern about 2.9 times faster and is now in every macro bench.
- **meas of a differential find voided the pattern run.** `meas tran ... find v(a,b) at=...` failed
  ("no such vector"), the start check then read an empty vector, and signoff voids a run with a
  failed measure. Fix: the differences are `let` vectors, measured by name.
- **powerup stopped 2 ns short of its sequence.** The deck ran to 1.380 us, the sequence (with its
  closing idle cycle) ends at 1.382 us, and the post script's end check failed the run. Its first
  mend eased the check to the start of the last cycle, which was the wrong depth; the check is back
  to the sequence's end and the deck now runs to 1.39 us. The typical-corner figures of the README
  come from the 1.380 us waveforms, which hold every read (the last is sampled at 1.3615 us).
  The deck's standalone `op`, which ignored the .ic start state and printed a VMID that was not
  the transient's, is gone: VMID is now read at the transient's first point.
