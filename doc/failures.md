# dilstacksram: design failures

Each failure met: what was seen, its cause, its fix or that it is open, and the runs that show it.

## Column periphery, decoder and timer (first cut)

- **pfet_01v8_lvt at L = 0.15 has no model.** col_rw stopped with "could not find a valid
  modelname". The kit bins that device from L 0.35 um. Fix: every lvt pfet at L 0.35, about 1.5
  times wider.
- **sadone high at rest.** An odd number of inversions from the replica sense inverter to the
  sadone driver. Fix: an even chain.
- **pre_n inverted; precharge fought the wordline.** col_rw drew 2.7 pC a cycle and read in 20 ns:
  two inverters after the pre_n NAND4 where three were needed. Fix: a third stage.
- **col_rw measures found nothing.** Thresholds taken from the `op` plot were not visible after
  `tran`. Fix: the half's voltage is measured again in the transient.
- **Read bitlines swing full rail at tt (open).** On a read the selected bitline falls to the
  half's low rail: a cell draws about 100 uA, and the stop path from the replica trip to the
  wordline's fall takes about 0.9 ns. Reads pass at 1.2 pC a cycle. Open: a shorter stop path or a
  smaller read current.

## Macro integration (first whole-macro runs, typical corner)

- **The controller ran once a process.** An Icarus model in d_cosim runs one simulation a process,
  so the standby bench's second operating point had a controller with no ports. Fix: the RTL built
  with Verilator through ngspice's vlnggen script (`make rtl`), which starts afresh on every
  analysis.
- **Operating points took minutes.** 3-5 minutes each with Sparse 1.3, about 30 s with KLU. Fix:
  `.options klu` in the harness.
- **Every cell started at its balance point.** The operating point needed gmin stepping, dropped
  the nodesets and left every cell at q = qb; the standalone `op` also ignored `.ic`. Fix: no
  standalone `op`; the transient's operating point holds VMID and the cells (tools/gen_array.py),
  and the benches check in standby that the cells hold on their own.
- **VMID collapses in standby: the mid-rail pumped by the well-junction models.** At tt VMID fell
  from 1.87 to 1.05 V within 30 ns of STANDBY and the first reads after wake had 16 bits wrong.
  Cause: the kit's diode models carry an area-scaled series resistance under 1 ohm whose internal
  node ngspice integrates wrongly at nanosecond steps; the top half's p-well junction moved 14.9 pC
  off VMID (trapezoidal rule; Gear pushed it the other way). The model alone on a floating 20 pF
  node goes from 1.65 to 1.08 V in 300 ns (`make diode-drift`). Fix: the three well junctions of
  `dss_core` are linear capacitors of the model's capacitance at the standby bias (1.32, 0.31 and
  0.30 pF); their few pA of leakage are left out.
- **The macro benches are slow; CI did not finish.** A run holds about 4 GB, and ngspice lowers
  trtol to 1 when an XSPICE device is present. Fix: `set xtrtol=7` (2.9 times faster), and the
  benches cut to the budget (design review R12): one standby write before a wake, midrail 1.6 us
  after wake, both of pattern's wakes in one transient with four access reads after the inverse
  write (0.64 us after the first read), and one simulation per 4.5 GiB of memory in `make test`.
- **The standby bench's free operating point.** With VMID free the operating point needed gmin
  stepping and reached the 30-minute limit. Fix: VMID held by a bench switch, the cells held at
  their rails, the balance and its slope from held points, then gmin lowered at the balance.
- **Standby current at ff.** 40.7 uA at ff against 2 uA: off pfet_01v8_lvt devices in the row
  decoder and timer (23.1 uA a half at rest, `make half-leak`) and in the shifters' resting
  pull-ups. Fix: the decoder and timer on a gated rail (`dss_pgate`), the shifters' resting pull-ups
  standard-Vt at L 0.2; 0.124 uA at ff.
- **Standard-Vt pfets at L 0.15 leak at ff.** 35 nA per um (`make pgate-devices`), against 0.11 at
  L 0.2. Fix: none shorter than L 0.2 where it rests off in standby.
- **wlen rose to 0.64 V while the gated rail came back.** The clamps let go with the header (0.79 V
  at ff, `make pgate-wake`). Fix: the clamps hold until the rail is up; 41 mV at ss, 90 mV at ff.
- **The gate's opening drew 3.9 mA from a half at ff.** The header's gate pulled down by a 1/0.15 um
  nfet. Fix: 0.42/1 um; 1.17 mA peak.
- **The operating point with the gated rail free needed gmin stepping.** A first guess of each gated
  rail at its low rail cured a half alone, but not the standby bench's all-zeros and split start
  states. Open: cause not found.
- **The down-shifter did not flip on the drawn slice.** Bit 8 read nothing at ff and sf on the first
  extractions: `dss_lsh` assumed a coupling capacitor five times the keeper node, and the drawn
  keeper nodes carried 11-15 fF. Fix then: tighter keeper wiring and 4.5 um MIMs (later redone,
  below).
- **Mismatch: rows 8 and 9 read wrong after wake.** Mismatch samples 1 and 2 of pattern at tt read
  words 8 and 9 wrong after the first wake. Cause: the start state left the up-shifter keepers at
  their balance points, and in the preamble mismatch resolved them into a write with no input edge
  (run mc_trace); the decoder had 0.38 ns of margin. Fix: every up-shifter keeper held at rest
  through the operating point (tools/gen_array.py); 0 bits wrong (run mc_keep).
- **The operating point at sf fell into gmin stepping.** pattern, midrail and standby at sf reached
  their time limits. Causes: the core rail's bistables and the gated blocks had no start state;
  each .ic and .nodeset costs a full matrix row an iteration (about 5 s an iteration with 1,200 of
  them); and after 100 iterations ngspice's gmin stepping restarts from 0 V. Fix: the start state
  held by bench switches to the rails, no .ic or .nodeset but VMID's, 1,000 iterations in pattern,
  midrail and r9; direct convergence at sf, tt and fs in 71-105 s (op tests opV4).
- **meas of a differential find voided the pattern run.** `find v(a,b)` gave "no such vector".
  Fix: the differences as `let` vectors.
- **powerup stopped 2 ns short of its sequence.** The deck ran to 1.380 us, the sequence to
  1.382 us. Fix: the deck runs to 1.39 us and the end check stays at the sequence's end.
- **Power-up at fs: VMID stalled at 0.85 V.** powerup at fs read 16 bits wrong; the top half
  reached 2.83 V. Cause (run pu_diag): the bottom half's pon keeper powered up high, opened that
  half's standby gate and its timer drew 53-61 uA from VSTACK until FORCE. Fix: the bottom half's
  pon through `dss_lsdc`, a static shifter; 0 bit errors, READY at 1.2425 us, highest half
  2.153 V (run pu_fs2).
- **Power-up at sf: no access reached the halves.** powerup at sf read 16 bits wrong with READY
  up. Cause (run pu_diag4): d_cosim lost an output event when ngspice rejected a step behind it
  ("XSPICE time is behind vtime"). Fix: the controller's outputs leave 1.1 ns after their events,
  more than the largest step, and the macro post fails a run whose log holds such a message;
  0 bit errors (run pu_sf_d1).
- **The standby bench's held points at ss.** At ss the second held point fell into a false gmin
  solution (runs sb_ss, sb_ss_lo, sb_ss_gs). With the present shifter every point converges and
  the bench ends with its figures (run ci4). The cause was not traced; no fix of the bench.

## Drawn slice in the macro

- **Bit 8 lost its writes of 0 at fs with the extracted slice.** pattern at fs read 10 bits wrong,
  all bit 8 failing to write 0. Cause (run ptrace): the drawn up-shifter's wiring made it 1.72 ns
  slow against a write wordline open 1.33 ns. Fix: the timer's write extension at L 1 um; the
  wordline is open 2.7-4.2 ns across corners, and pattern at fs read 0 bits wrong (run ci48).
- **Bits 0-7 read wrong at ff: one time step flipped the bottom half.** pattern at ff read 26 bits
  wrong: 49 bottom-half cells flipped inside one accepted 0.34 ns step with their wordlines low
  (run pd_ff). Fix: device bypass off, ngspice's default (run pat_ff_nb).
- **Bit 8 missed reads at ff and sf.** With bypass off, pattern read bit 8 wrong at ff and sf
  (runs pat_ff_nb, pat_sf_nb): the drawn down-shifter's coupled step was too small for its keeper
  to flip with the top half below the core rail (run pd_ff_nb). Fix: MIMs of 4.5 x 12.5 um (about
  115 fF, four times the keeper node with its drawn wiring and devices) and stronger plate
  drivers; the slice bench read 0 bits wrong at every corner and crossing, top half at vdd/2 and
  at 1.3 V (runs s9_*).
- **Bit 8's read is slow at ss.** Bit 8 read in 7.869 ns at ss against 6 ns (runs ci48, pd_ss):
  the drawn sense amplifier's output and down-shifter keeper nodes carried the first drawing's
  wiring. Fixed by the memory layout (section below): 4.667 ns for the slowest bit at ss (run ci13).
- **The down-shifter's rest took 26 ns at ss.** With the 115 fF MIMs, rst left x rising through the
  keeper's tail-limited p side (run rs). Fix: rst also pulls x high through a 1 um pfet; the output
  rises 1.45 ns after rst at ss (run rs2), and lsh_down and lsh_up read 0 levels wrong at every
  corner and crossing (runs x4_*).
- **A stronger strobe read bit levels wrong in col_rw13 at sf.** Strobe NAND pull-downs at 1.68 um,
  each with its own foot, read 16 levels wrong at sf (run k4_sf): the loser's partial rise of t
  became a pulse on ot_n (design review R1); larger sense inverters slowed ss (run k3_ss). Fix: the
  old sizes (runs f_col_rw13_*), and the speed from the shifter and layout.
- **Standby current at ff rose to 0.908 uA with the rest pfet.** The shifter's rest pfet at L 0.15
  leaked with a full half across it (run ci4, against 0.1445 uA in run ci3). Fix: the rest pfet at
  L 0.2 (`dss_lsh`); standby at ff 0.147 uA (run ci14).

## Simulation cost

- **CI did not finish within 7,200 s.** The clean-clone run of commit b08a3f3 stopped at 6,602 s.
  The preamble (74 cycles through 60 power-up settling cycles) held 15-20 % of the time points.
  Fix: the benches that start from standby run the controller built with 4 settling cycles (a
  14-cycle preamble), and fault_circuit is caught by standby at ff; run ci6 took 5,816 s and 460
  CPU-minutes, still over the budget.
- **Looser time-step control read bits wrong.** trtol 20 and 40 took 42-53 % less CPU but read 14
  bits wrong at ss (trtol 20) and 151 at tt and 51 at ss (trtol 40), against 0 at trtol 7 (runs
  P20_ss, P40_tt, P40_ss). Not taken; nor reltol 2e-3 or Gear.
- **Time-step control: how far trtol 7 is from converged.** Every Q edge after wake came 37-134 ps
  earlier at trtol 3 than at 7, and 10-51 ps earlier again at 1, with the same data (runs T7, T3,
  T1). The access figures
  are late by about 0.1-0.17 ns at tt, on the safe side, and are not corrected.
- **The operating point spent most of its time on the VMID .ic.** With `.ic v(VMID)` Newton did not
  converge within 1,000 iterations and gmin stepping followed: 2,546 iterations, 82 s (run opA).
  Without it, 669 iterations and 13 s (run opC). Fix: standby, powerup and the model's decks
  without the .ic and with ngspice's 100 iterations; pattern, midrail and r9 too since the step
  control below.
- **A time step flipped a written word back.** From the start without the .ic, pattern at sf
  read word 4's bits 0-6 wrong after both wakes, 14 bits (runs v1_pattern_sf, sfnothp, sfdiag): one
  accepted 0.55 ns step flipped the just-written cells back while the write driver held the
  bitlines (run dnew). Not a write margin: at the column level every write at sf completes at
  tight and at loose control, and the lowest write trip of 80 mismatch samples lies 0.451 V above
  the driven bitline (runs m5_tight, m5_loose, m5_wtrip). On the present design the same start
  writes word 4 with the 1 ns and the
  0.1 ns largest step (runs st_sf_1n, st_sf_q10). Fix: every macro bench starts without the .ic and
  caps its step at 0.25 ns (design notes, "Time-step control").
- **CI over its budget (open).** The kit's device model sets the cost: about 3.4 us of CPU per MOSFET
  per Newton iteration (run chain), 4.3 GB a macro bench, about 18 CPU-minutes per simulated
  microsecond at tt and 24 at sf (run T0). The locked rows need over 300 CPU-minutes. Looser
  tolerances changed the work by under 2 %; bypass saves 11 % and stays off; malloc on transparent
  huge pages saves 8 % and is on. A pattern cycle's points are the circuit's own (run st_tt_1n:
  124 a cycle, 105 of them in the 8 ns after the two edges; design notes, "Time-step control"), so
  no breakpoint or edge was cut; Gear took 40 % more iterations (run st_tt_gear). signoff runs the
  benches in the specification's row order, so the longest cannot be put first. Run ci16: 6,264 s (104 minutes) and
  484 CPU-minutes (28,920 s user and 108 s system). Open (pending: ci_budget).
- **The model's block decks ran at a 50 ps step.** At the benches' 1 ns step the charges per access
  moved by up to 26 % (run model_tt2). Fix: 0.2 ns, within 1.1 % on reads and 10 % on writes of the
  50 ps run; access error 1.81 % against 1.66 % (run model_tt3).

## Model

- **The stage decks ran four times too long.** `tran 5p` also capped the internal step at 5 ps.
  Fix: `tran 50p`.
- **Bit 7 read 15 % later than the model gave it.** 3.143 against 3.714 ns (run m3): bit 7's column
  is the drawn slice's. Fix: a stage of its own from the extracted slice (slice7 deck); 3.681
  against 3.804 ns (run m5).

## Memory layout of the slice and wire loads by class

- **The first drawing's wiring made bit 8 the slowest bit.** 6.583 ns at ss (run ci6): every net on
  its own metal-3 track, the MIMs after the rows, 15-37 fF on the storage, sense and keeper nodes
  (run x0). Fix: the column and shifter tiles (design notes, "Drawn slice"); 0.9 fF on the storage
  nodes and 3.3 fF on the keepers (run x1).
- **The first drawing's wire loads on every undrawn net stopped the timer.** With run x0's 15.1 fF
  on every timer net, the write extension ran past CLK's fall and pattern at tt read 160 bits wrong
  (run pat_tt). Fix: run x1's classes (0.84 fF); the timer is not resized.
- **A down-shifter at the 1.3 V floor failed with run x0's wiring.** lsh_down at sf read 8 levels
  wrong. Fix: run x1's keeper wiring (3.3 fF); 0 errors.
- **Sense amplifier strobe sized up at the inverters lost time at a 1.3 V half.** Pull-ups of t and
  f at 0.84 um slowed a read by 0.5 ns. Fix: t and f as they were, the NANDs' t-side pull-downs at
  2.0 um over one shared 2.0 um foot; the output's fall is 0.085 ns against 0.138 ns at ss.
- **The bench's VMID switch did not reach the window's edge with the loads added.** VMID 1.923 V
  against 1.950 V at the end of the second standby (run pat_tt_c): 500 ohm against the loads. Fix:
  100 ohm in pattern, midrail and r9.
- **Wire loads on the logic blocks flipped cells in one time step.** With the classes gate
  and stack at 0.84 and 0.66 fF on the logic blocks' inner nets, r9 changed 17 cells at tt and 14 at
  ff, each set within one accepted step with its wordline low (runs wl0_r9_tt, wl0_r9_ff). Cause:
  a cell node holds a few fC, under the charge tolerance (chgtol 10 fC), and the 1 ns largest step
  let one step cover the event. chgtol 1 fC cured it at 1.3-1.6 times the CPU (runs wl_r9_tt,
  wl_r9_ff, wl_r9_ss, wl_p_tt). Fix: the 0.25 ns largest step, about 8 % more iterations; r9 at tt
  changed no cell (run r9_q25_tt), and the two classes are loaded.
- **Pattern at ff and fs after the redraw.** 29 bits wrong at ff and 16 at fs (run ci13). At fs
  the top half's rows 11 and 12 flipped within one accepted 0.76 ns step at the wake, every
  wordline low (run pfs_diag; row 12 again in run st_fs_1n): the step-control weakness above. With
  chgtol 1 fC, 0 bits wrong at ss, ff, sf and fs (runs vp_ss, vp_ff, vp_sf, vp_fs). Fix: the
  0.25 ns largest step; 0 bits wrong at ff and fs with the logic blocks' loads (runs pat_q25_ff,
  pat_q25_fs).
- **The standby bench's operating point at -40 C.** At ss and sf each gmin step moved the balance
  2.5-3.4 mV, never under the 1 mV criterion, and the run timed out (runs sb_ss, ci13): the held
  current resolves only about 6 pA, 4 mV at the balance. Fix: settled when the balance moves under
  5 mV and the stack current under a tenth; a failed point or a rising stack current fails the run
  (runs sbn_tt to sbn_fs, ci14). At ss the point converges only by ngspice's transient fallback;
  its balance lies within 1 mV of a dc sweep's (run e10b).

## Power-up

- **A half above 1.95 V during the power-up ramp.** The top half reached 2.107 V at tt and 2.471 V
  at fs until FORCE (run ci13). Cause (runs pu_diag_tt, pu_diag_fs, pu_show_fs, rs_tt): each of the
  79 shifters holds one MIM plate on VMID and the other on a core-rail node, about 9.8 pF that a
  VSTACK ramp sees as bottom decap; and at 85 C the bottom half's up-shifter keepers, powered up off
  their rest, leak about 16 uA from VMID through their low-Vt pull-ups. Fix: the decap split three
  to one (same area and total) and `dss_pufrc`, which forces the half-facing inputs in each
  power-up SETTLE cycle; highest half 1.660 V at tt and 1.743 V at fs (runs pu_tt to pu_fs).
- **The standby bench at fs timed out with the first power-up force.** With the force passed
  through while RST_N was low, the free run's operating point at fs did not end within the bench's
  10 minutes (run sb1_fs). Cause: not established. Mend: RST_N low holds the force low; standby at
  fs runs to its figures (run sb_fs), its free run's operating point by the transient fallback.
- **The standby bench at -40 C after the pon latch (open).** In run ci16 standby timed out at 15
  minutes at ss and sf. At ss the stack current moved 24 % from gmin 1e-14 to 1e-15 (0.113 to
  0.091 nA), over the loop's 10 %, so the loop went on to gmin 1e-16, whose operating point no
  method reached. The change from gmin 1e-14 to 1e-15 is about nine tenths of gmin's own current
  at 1e-14, so the loop judges the step before the one it stands on. At sf the first operating
  point after the balance (gmin 1e-13) fell to the transient fallback again and again. Cause at sf:
  not established; in run ci14, before the pon latch, the split decap and the power-up force, both
  corners settled. Fix at ss: the drift test as the bench's rule says (gmin's own current, the
  change over nine, under a tenth of the leakage); standby at ss settles at gmin 1e-15, lowest half
  1.563 V (run sb9_ss), and tt, ff and fs give run ci16's figures (runs sb9_tt, sb9_ff, sb9_fs).
  Open at sf: alone on the machine its operating point at gmin 1e-13 still timed out (run sb9_sf)
  (pending: dilstacksram:spec:standby_half).
