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
- **VMID collapses in standby: the mid-rail pumped by the well-junction models.** Seen three ways
  at tt, schematic: (1) pattern run A woke with the top half low: VMID held 1.87 V through the
  preamble, then fell to 1.05 V within 30 ns of entering STANDBY (about 15 pC off the mid-rail's
  20 pF) and stayed there; the first four reads after wake returned 0x00 in bits 0-7 (16 bit
  errors); (2) the standby bench's operating point settled at VMID = 3.9 mV; (3) the clean-clone
  CI run had VMID at 1.10 V at tt, 2.71 V at ss and 2.46 V at ff at wake (20, 128 and 64 bit
  errors). Cause, found with a copy of the pattern deck whose VMID net was split by a 0 V meter
  at every block that touches it (230 ns, tt): of the 15 pC that left VMID between 188 and 230 ns,
  14.9 pC went into the top half's p-well-to-deep-n-well junction, `xjpw` (the kit's
  `parasitic__diode_pw2dn`, 5,100 um2), a reverse-biased junction that should carry pA; the decaps
  supplied it. The same deck with Gear integration had the junction push 11.5 pC the other way
  (VMID rising to 2.38 V). The model alone on a floating 20 pF node (tests/cases/kit_diode_drift.sp,
  `make diode-drift`) goes from 1.65 V to 1.08 V in 300 ns with the trapezoidal rule and to 2.63 V
  with Gear; a copy of the model with rs = 0 held 1.650 V. The kit's diode models carry a series
  resistance that, scaled by area, is under 1 ohm: the internal node it makes has a time constant
  under a picosecond, which ngspice integrates wrongly at the nanosecond steps of a macro run
  (with 100 ohm in series the run stopped with "timestep too small"). Every diode model of the
  combined kit has such an rs. Fix: the three well junctions of `dss_core` are linear capacitors
  of the kit model's own junction capacitance at the standby bias (an op of each model at tt:
  1.32 pF p-well to deep n-well, 0.31 pF deep n-well to substrate, 0.30 pF n-well to substrate);
  their leakage, a few pA, is left out. The MOSFETs' own junctions (BSIM4) are not affected.
- **The macro benches are slow; CI did not finish.** About 4 GB of memory a run (the kit's
  continuous models hold a copy of every size bin for each device instance). The clean-clone CI
  run of the last landing was stopped at CI's 7,200 s limit. ngspice lowers trtol to 1 for the
  whole circuit when an XSPICE device is present; `set xtrtol=7` (the analog default) ran the same
  300 ns of pattern about 2.9 times faster and is in every macro bench. The well-junction models
  (above) also cost time: the preamble's first 100 ns took 223 s at 8.6 Newton iterations a time
  point with them, and its whole 190 ns took 263 s at 5.5 without them (tt, one thread, with other
  runs sharing the machine). Typical-corner runs after that fix, four sharing the machine: powerup
  (1.39 us) 9 min; midrail (2.3 us) 30 min; pattern with its two wakes as two transients 30 min, of
  which each transient's operating point and preamble took about 6. A whole `signoff run` holds
  23 such runs (4 benches at 5 corners, 3 mismatch samples of pattern). With five runs sharing
  the 8-core machine a run took about 15 minutes per simulated microsecond at tt (four: about
  11.5): the machine gives about 0.34 simulated microseconds a minute in all, and sf ran about
  twice as slow as tt (pattern, 2.45 us: 37 minutes at tt, 64 at sf). Budget made from these
  (design review R12): the standby activity before a wake is one write, not three; midrail runs
  1.6 us after wake (the architecture plans 2 us or more); pattern's two wakes share one transient
  and one preamble (the bench's switch takes VMID to the other edge in a second standby of three
  cycles), read four words after the inverse write in place of every word (the second wake's
  read covers every word), and leave out the architecture's closing write of the checkerboard and
  its read, so that t_access_ns comes from reads 0.64 us after the first read (VMID there was
  0.25 % off VSTACK/2 at tt); the standby bench's operating point was replaced
  (below) and uses two held points; and
  `make test` runs one simulation per 4.5 GiB of memory (five on a 24 GB machine).
- **The standby bench's free operating point.** With VMID free and the cells held at VSS or
  VSTACK only, the operating point needed dynamic gmin stepping each time: after the well-junction
  fix its first step (gmin = 1e-12) gave VMID = 1.64999 V, the second (1e-13) moved it by 1 uV, and
  the two took about 28 minutes at tt (four runs sharing the machine); the run reached signoff's
  30-minute limit before its transient. With VMID held by a source instead, an operating point
  with only those holds still needed gmin stepping (7 minutes). Fix: VMID held by a bench source
  through a switch, every cell held at its half's rails for that VMID (as in pattern, whose
  operating point converges without stepping), the held current read at three VMIDs, the balance
  where it crosses zero and its slope (stability) from them, gmin lowered a decade at a time at
  the balance until it moves less than 1 mV (design review R8), then 200 ns free from there.
- **Standby current at ff.** The standby bench at ff (3.465 V, 85 C) gave 40.7 uA against the
  2 uA of standby_current. One half at rest at ff (`make half-leak`) drew 23.1 uA, the row decoder
  13.0 uA and the timer 10.0 uA through off pfet_01v8_lvt devices; the other 17.7 uA came from the
  shifters in `dss_core`, which half-leak does not hold: in each half 23 up-shifters and 16
  down-shifters each have one lvt pull-up that rests off across the half, about 0.45 uA each.
  Fix: the decoder and timer on a gated rail (`dss_pgate`, design notes, "Standby gate") and the
  shifters' two pull-ups that rest off standard-Vt at L 0.2. One half at rest at ff then draws
  49 nA; the standby bench at ff gives 0.124 uA (schematic, three start states, below).
- **Standard-Vt pfets at L 0.15 leak at ff.** 35 nA per um at W 1 (`make pgate-devices`), against
  0.11 nA at L 0.2 and 0.004 nA at L 0.25. Fix: no standard-Vt pfet shorter than L 0.2 where it
  rests off in standby.
- **wlen rose to 0.64 V while the gated rail came back.** With the clamps released together with
  the header, the gated logic held nothing while its rail was below the nfets' threshold: wlen
  reached 0.64 V at ss and 0.79 V at ff (`make pgate-wake`). Fix: the clamps' gate is
  !(pon . vhg), so they hold until the rail is up; the highest gated output is then 41 mV at ss
  and 90 mV at ff.
- **The gate's opening drew 3.9 mA from a half at ff.** The header's gate was pulled down by a
  1/0.15 um nfet. Fix: 0.42/1 um, which opens the header over a few ns: 1.17 mA peak, 2.1 pC.
- **The operating point with the gated rail free needed gmin stepping.** A half alone did;
  a first guess of each gated rail at its low rail (tools/gen_array.py) cured it there. The
  standby bench with that guess still steps for the all-zeros and split start states (6-10
  minutes at ff), not for the checkerboard. Cause not found.
- **The down-shifter did not flip on the drawn slice.** On the first extraction bit 8 read back
  nothing through its down-shifters at tt, and after a better layout still not at ff and sf (at
  ff the keeper node x moved from 1.95 to 1.02 V and xb from 0 to 0.68 V: they never crossed).
  Cause: `dss_lsh` assumed a coupling capacitor about 5 times the keeper node, and the drawn
  keeper nodes carry 11-15 fF of wiring. Fix: the keeper's tracks nearest the devices and apart,
  each shifter one tile under its MIMs (19-27 fF down to 11-15 fF), and MIMs of 4.5 um (40 fF)
  in place of 3.5 um; at 4.0 um sf still failed.
- **Mismatch: rows 8 and 9 read wrong after wake.** Mismatch samples 1 and 2 of pattern at tt
  read word 9 with six bits wrong and word 8 with four, in the first read after the first wake.
  Cause: the pattern and midrail start state held the cells but not the up-shifter keepers, so
  the transient's operating point left every keeper at its balance point (x = xb, 0.60-0.73 V in
  the bottom half at 1.35 V), and 9-16 ns into the preamble the bottom half's clock, address and
  write-enable keepers resolved by their mismatch into a write with no input edge: wordline 9 open
  13.74-15.71 ns in sample 1, wordline 8 11.48-12.78 ns in sample 2, the rows' cells flipped
  there (run `mc_trace`, a copy of the pattern deck to 470 ns, schematic, tt, seeds 1 and 2). The
  decoder was not the cause: in the reads of words 1-9 the last shifted address bit settles
  0.87-1.02 ns after the edge and wlen rises at 1.40-1.61 ns (0.38 ns of margin at the least), and
  the up-shifter's delay under mismatch has a sigma of 8 ps rising and 13 ps falling (`lsh_up`,
  20 samples, half at 1.35 V). Fix: every up-shifter keeper starts at its rest (tools/gen_array.py,
  ic_state); held there by .ic, samples 1 and 2 read no bit wrong (run `mc_keep`, access 3.212 and
  3.218 ns). The keepers are now held at rest by bench switches through the operating point (next
  entry).
- **The operating point at sf fell into gmin stepping.** The sf runs of pattern, midrail and
  standby reached their time limits, and at tt the standby run ended without a figure. Causes:
  (1) the core rail's bistable blocks (pin registers' slave latches, down-shifter keepers, output
  latches) and, once the standby gate was in, the gated decoder and timer had no start state and
  sat at balance points or floated on leakage; (2) the start state itself was slow: ngspice
  applies each .ic (every iteration of the transient's operating point) and each .nodeset (until
  the first convergence) by clearing that node's matrix row against every node of the circuit,
  and with about 1,200 such nodes on 29,000 equations an iteration took about 5 s (48 iterations,
  252 s of matrix load at sf, against 18 ms an iteration in the transient); (3) with the default
  limit of 100 iterations, direct Newton gave up and ngspice's gmin stepping, which restarts every
  node from 0 V, took over 40 minutes at sf. Guesses by .nodeset at rest helped one corner and
  hurt another (the core rail's guesses let tt converge in 41 iterations and kept sf from
  converging in 600). Fix: the start state is held by bench switches (10 ohm, closed until 50 ps)
  from one node of every bistable to its rail, each half's gated rail to its low rail, and no
  .ic or .nodeset but VMID's (tools/gen_array.py; about 25 ms an iteration), and the macro benches
  allow 1,000 iterations: the operating point converged directly at sf, tt and fs in 105, 91 and
  71 s of run time (op tests opV4, Newton only, no stepping).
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
- **Power-up at fs: VMID stalled at 0.85 V.** powerup at fs read 16 bits wrong: VMID followed
  VSTACK/2 until about 0.5 us, then stayed between 0.84 and 0.89 V while VSTACK rose, so the top
  half reached 2.83 V and READY came with the bottom half below 1 V. Cause (run pu_diag, the
  powerup deck at fs with the shifted lines and the timers' nets saved): as VMID passed 0.8 V,
  every up-shifter keeper of the bottom half powered up with its output high (x rose ahead of
  xb), while the top half's powered up low. The bottom half's pon keeper among them turned that
  half's standby gate on with pon low, and its timer, powered with its clock and enable inputs
  high, held saen high with the precharge on; VSTACK supplied 53-61 uA from 0.6 to 1.0 us, which
  the top half, gate off, did not draw. FORCE set the keepers at 1.2 us, too late for VMID to
  recover. Fix: the bottom half's pon crosses through `dss_lsdc`, a static shifter whose output is
  pon's level whenever the half is powered (that half shares VSS with the core rail), so its
  gate stays off through SETTLE; the other keepers are set by FORCE as before. powerup at fs:
  0 bit errors, READY at 1.2425 us, highest half 2.153 V (run pu_fs2).
- **Power-up at sf: no access reached the halves.** powerup at sf read 0 in both words
  (16 bits wrong) with READY up at 1.2425 us. The controller's cen_g stayed high through the four
  accesses while its wr_d rose (run pu_diag4, the deck at sf with signoff's settings), which
  dss_wake.sv cannot give: wr_d = ready & !cen & !wen and cen_g = cen | !ready. Cause: d_cosim
  places an output that comes later than its delay (50 ps then) after the event by cutting
  ngspice's time step back to the event; when the cut step was itself rejected, ngspice stepped
  back behind the co-simulation ("XSPICE time is behind vtime" at FORCE's entry, 1.2423 us), and
  the output event of the rejected step was lost, because the Verilator model cannot step back.
  The same message came, without a visible effect, at 12 and 161 ns in pattern at tt. Fix: the
  controller's outputs leave 1.1 ns after their events, longer than the benches' largest time step
  (1 ns), so d_cosim never cuts a step; and the macro benches' post script fails a run whose log
  holds any of d_cosim's messages of a lost event. powerup at sf then met (READY at 1.2435 us,
  0 bit errors, no message; run pu_sf_d1, schematic with the extracted slice); pattern at tt
  read 0 bits wrong with no message (5.27 ns, wake 65.74 ns; run pat_tt_d1).
- **The standby bench's held points at ss.** standby at ss stops at its second held point
  (VMID held at vdd/2 + 0.2 V): dynamic gmin stepping fails, true gmin stepping ends in a point
  with the core rail at 1.22 V and the stack rail at 2.80 V, 0.38 A and 0.33 A drawn through their
  1-ohm grids, every controller output driver at 0.6 V with its input low, which is no solution of
  the circuit; the bench's check that VMID sits at the held value stops the run (run sb_ss). With
  the second point at vdd/2 - 0.2 V that point converged (line through the two: balance
  1.5665 V), and the next gmin step (1e-14, held at the balance) failed the same way (run
  sb_ss_lo). With gmin stepping off, source stepping failed at the first point and ngspice's transient
  operating point then ran for more than 25 minutes without ending (run sb_ss_gs, stopped).
  With device bypass off (run ci3, the clean-clone CI run of commit e9f2aac) standby at sf
  ends with its figures (lowest half 1.5615 V) and at ss both held points converge (balance
  1.5657 V), but the next gmin step's dynamic and true gmin stepping both fail. With the present
  shifter (run ci4) every operating point of the bench converges at ss and it ends with its
  figures (lowest half 1.5661 V) in under 5 minutes; the cause of the earlier failure was not
  traced further, so this entry records no fix of the bench.

## Drawn slice in the macro

- **Bit 8 lost its writes of 0 at fs with the extracted slice.** With the drawn slice simulated
  as its extraction in the macro, pattern read 6, 2 and 10 bits wrong at ss, ff and fs and 0 at
  tt, and bit 8's access at tt rose to 5.25 ns (3.26 ns with the schematic slice). At fs all ten
  errors are bit 8 reading 1 where a 0 was written: the cells of bit 8 never flipped to 0. Cause
  (run `ptrace`, a copy of the pattern deck to 0.96 us with bit 8's nets saved, fs): bit 8's
  up-shifters in the slice carry the drawing's wiring (14-17 fF on the keeper nodes x and xb,
  12-18 fF on the MIMs' lower plates, 17 fF on y), so they couple a smaller step into the keeper
  and regenerate slowly: 1.72 ns from input to output at fs against 0.37 ns for the same cell
  without that wiring (scratch cell bench `lshx`: each capacitance alone adds 0.1-0.7 ns; a wider
  y pull-down, larger MIMs or a wider ind driver gave 1.0-1.6 ns), while the write wordline was
  open 1.33 ns from 0.7 ns after the write pulse's launch: df8h rose 1.0 ns into the 1.43 ns
  wordline of word 1 and the cell did not flip. Fix: the timer's write extension (four inverters
  after the replica trip) at L 1 um in place of 0.3 um: the write wordline is open 2.7 ns at ff,
  3.1 ns at fs, 4.0 ns at sf and 4.2 ns at ss (col_rw's cells, 0 errors and 0 disturbs at each);
  the column's reads are unchanged (0.8-1.2 ns). pattern at fs then read 0 bits wrong (run
  ci48, the clean-clone CI run of commit 48a2a20, stopped after its pattern runs); what changed at ff and ss
  in the same run is recorded in the two entries below.
- **Bits 0-7 read wrong at ff: one time step flipped the bottom half.** pattern at ff read 26
  bits wrong (run ci48): words 2 and 0 with bits 0-7 inverted, and bit 8 of words 0 and 3. Traced
  in run pd_ff (the same deck with every node saved): both words were written right, and in the
  write of word 4 every bottom-half cell that held 0x55 in its byte, 49 cells in rows 0, 2, 5, 7,
  9, 11 and 13, flipped to 0xAA inside one accepted time step of 0.34 ns (670.07 to 670.41 ns),
  with every wordline but row 4's below 10 mV and the bitlines driving the other value: nothing
  in the circuit drove it, and the step's Newton solution had jumped to the array's other stable
  state. The only other nodes that moved in that step were the timer's write extension chain.
  Fix: SPICE's device bypass (on in the macro benches for about 7 % less time) is off again,
  ngspice's default. pattern at ff then read 2 bits wrong, bit 8 of words 0 and 3 (run
  pat_ff_nb); those two are in the entry below.
- **Bit 8 missed reads at ff and sf.** With bypass off, pattern at ff reads bit 8 wrong
  in words 0 and 3 after the second wake (0x5455 for 0x5555, 0xABAA for 0xAAAA; run pat_ff_nb),
  and at sf in ten reads (run pat_sf_nb): the reads of a 0 in words 1 and 3 in the first wake and
  every read of a 1 after the second wake (top half at 1.3 V), each a read where Q8 kept the value
  of the read before, as when the down-shifter's pulse is lost. Traced at ff in run
  pd_ff_nb (every node saved; the second wake's first read, word 0, bit 8 a 1): the slice's
  sense amplifier resolved and ot8h fell over the top half's 1.52 V, but its down-shifter (the
  drawn xdt8) took x from 1.95 V only to 0.9 V and xb from 0 only to 0.85 V; the keeper on the
  1.95 V core rail then pulled both back, s8n never fell and Q8 kept its 0. Word 3's reset pulse
  was lost the same way. The coupled step is short because of the drawing's wiring on the keeper
  nodes (as for bit 8's write at fs, above); a half's swing below the core rail (ff and sf, top
  half low) leaves no margin.
  The slice bench with its top half at 1.3 V (a copy of its deck, `vh` 1.3 V and VMID at
  VSTACK - 1.3 V) read bit 8 wrong at tt, ff and sf: the down-shifter's x and xb ended about
  0.1 V apart, and the keeper's long-L tails resolved them slowly or the wrong way. In scratch
  copies of that deck (edits of the extracted netlist, not kept): larger MIMs alone (4.5 x 11 um
  and up) mended ff but not sf, where the plates' edges took 2 ns (inb, sf, -40 C); 4.5 x 9 um and
  below failed at ff and sf; stronger keeper tails fought the edge and made it worse. Fix: MIMs of
  4.5 x 12.5 um (about 115 fF, four times the keeper node with its drawn wiring and devices), the
  first driver's pull-up 8.4 um and both drivers' pull-downs 1.3 um, buffer 1 at 0.84 um (n) and
  1.65 um (lvt p) and the output pull-down at 1 um, and in the layout dt's and df's drivers beside
  the column (of8h 36 to 29 fF). The slice bench then read 0 bits wrong at all five corners, with
  the top half at vdd/2 and at 1.3 V, and at the three crossings (runs s9_tt to s9_fs, their
  1.3 V copies, s9_ss85, s9_ffm40, s9_ff3135; extracted). Read 1 (bit 8 a 0), from sadone8 to
  r8_n at the core rail's middle, top half at 1.3 V: 4.00 ns at tt, 6.33 ns at ss, 3.93 ns at ff,
  7.17 ns at sf, 3.94 ns at fs. The stack rail's charge in the slice bench (tt, 40-100 ns, scratch
  runs with the first form of this fix, not kept) was 1.228 pC against 1.216 pC with the 4.5 um
  MIMs: a plate's charge is set by the keeper node's capacitance in series with it.
- **Bit 8's read is slow at ss (open).** Read access at ss is 7.869 ns (bit 8) against the
  specification's 6 ns (run ci48). Traced in run pd_ss (every node saved; the read of word 1 in
  the access window, bit 8 reading 0): the top half's saen and sadone fire at 2.7 and 3.5 ns after
  CLK at both the inner columns and the slice; bit 9's sense amplifier output falls at 3.8 ns in
  0.1 ns and its down-shifter's output at 4.3 ns, but the slice's of8h falls from 4.6 ns over
  1 ns, and its down-shifter (the drawn xdf8) takes x from 1.6 V only to 0.45 V and xb from 0 only
  to 1.0 V, where the keeper, with its long-L tails, resolves over a further 2.5 ns: r8n falls at
  7.4 ns and Q8 at 7.9 ns. The inner columns' down-shifter (schematic) takes x to 0.15 V and xb to
  1.4 V at once. The drawn slice's wiring on the shifter's keeper nodes and its sense amplifier's
  output is the cause, as for bit 8's write at fs (above). The shifter of the entry above takes
  sadone8 to r8_n at ss in the slice bench from 3.41 ns to 2.74 ns (runs s3_ss, s9_ss; top half
  at vdd/2): the sense amplifier's o2 to f (0.91 ns, the weak sense pfet into 15 fF of drawn t and
  f) and of8h (0.55 ns) are now the largest steps. In the macro (run ci4, ss) bit 8's access is
  6.620 ns against 7.828 ns before, bit 7's 5.12 ns and the inner columns' 4.19-4.39 ns: bit 7's
  shifters are schematic, so about 0.9 ns is the drawn column's sense amplifier and the rest of
  bit 8's 2.2 ns its drawn shifter. A scratch layout with the sense amplifier in two adjacent rows
  (o1 and o2 20 to 16 fF, t and f 15 to 12 fF; run sa_ss, not landed) took sadone8 to r8_n from
  2.74 to 2.54 ns only. Still open (pending list): the weak sense pfet that design review R1 needs
  and the shifter's keeper set the rest.
- **The down-shifter's rest took 26 ns at ss.** With the 4.5 x 12.5 um MIMs (above), lsh_down
  read 2 levels wrong at tt, sf and fs and 4 at ss (runs c_lsh_down_tt to c_lsh_down_fs,
  schematic): rst no longer forced the output high within 6 ns, and at ss not within its 8 ns.
  In a copy of the ss deck with rst held 40 ns (run rs), rst pulled xb low in 0.35 ns, but x
  crossed 0.8 V only at 15 ns and the output at 26 ns, longer than FORCE's 20 ns cycle. Cause: x
  rises through the keeper's p side, whose long-L tail limits it to a few uA, into the MIM's
  115 fF. Fix: rst also pulls x high directly, through a 1 um pfet gated by rst inverted in the
  cell (a minimum inverter on the destination rails); the output then rises 1.45 ns after rst at
  ss (run rs2, the ss deck with rst held 40 ns). lsh_down and lsh_up then read 0 levels
  wrong at all five corners and at the three crossings (runs x4_lsh_down_tt to x4_lsh_up_ss85,
  schematic). In the drawn slice each keeper tile grew by the three devices and a second substrate
  tap (area 14,212 to 16,147 um2 with the rest of this change).
- **A stronger strobe read bit levels wrong in col_rw13 at sf.** To speed bit 8's sense amplifier
  in the slice, the strobe NAND's pull-downs went to 1.68 um and then the o1 and o2 sense
  inverters to 1.26 and 2.52 um (their ratio kept). col_rw13 at sf then read 16 levels wrong and
  its sense amplifier output came 43 ns after the clock (run k4_sf, NAND alone), and with the
  larger sense inverters as well the output at ss came 10.06 ns after the clock against 5.86 ns
  (runs k3_ss and k0_ss, the second with the earlier sizes; schematic). Cause: a stronger
  pull-down under t turns the loser's partial rise of t into a pulse on ot_n, the hazard of design
  review R1; larger sense inverters load o1 and o2, which carry only their devices in a
  schematic column. Fix: both back at 0.84 um and 0.42/0.84 um (col_rw13 then 0 errors at all
  five corners, runs f_col_rw13_tt to f_col_rw13_fs); the slice's speed comes from its shifter
  and layout instead (entry above).
- **Standby current at ff rose to 0.908 uA with the rest pfet (open).** standby at ff drew
  0.908 uA in run ci4 against 0.1445 uA in run ci3. Cause: the shifter's rest pfet (1 um, L 0.15,
  standard Vt) is off at rest in every up-shifter with its full half across it, and at L 0.15 an
  off pfet leaks about 35 nA/um at ff, 85 C (the standby gate's device table). With the pfet at
  L 0.2 (0.11 nA/um) standby at ff drew 0.148 uA (run mrp_sb_ff, a scratch copy of the tree). The
  row is met either way (2 uA); lsh_down with it read 0 levels wrong at all five corners and at
  ss, 85 C (runs mrp_ld_tt to mrp_ld_ss85). It is not in the product yet: the macro benches and
  the slice's layout have not been run again with it.

## Simulation cost

- **CI did not finish within 7,200 s.** The clean-clone run of commit b08a3f3 on CI's machine ran
  its spec checks for 6,602 s and was stopped in the planted fault's run. Time per run, run ci4
  (one thread each, five sharing 8 cores): pattern 1,524-2,291 s, midrail 1,954-2,872 s, powerup
  510-674 s, standby 227-396 s, fault_circuit (a pattern run at tt) 1,672 s; 535 CPU-minutes in
  all. In a 500 ns copy of
  pattern at tt (run E0, one thread) 77 % of the time is matrix load, 1,152 of 5,074 time points
  are rejected, and the operating point takes 2,344 Newton iterations (77 s). The preamble, 74
  clock cycles at 2.5 ns that bring the controller through its 60 power-up settling cycles, held
  20 % of pattern's time points and 15 % of midrail's. Fix: the benches that start from standby
  (pattern, midrail, r9) run the controller built with 4 power-up settling cycles
  (benches/inc/wake_pu4.sp; the power-up path itself is in powerup, with the product's 60), so
  their preamble is 14 cycles; fault_circuit is the standby header drawn at L 0.15, caught
  by standby at ff (design review R12: circuit faults aimed at standby). The clean-clone CI run
  of commit c2d97c8 (run ci6) then took 5,816 s and 460 CPU-minutes on 8 cores; pattern at tt
  1,487 s, 0 bits wrong, access 4.788 ns as before. It is still over the 45 minutes and
  200 CPU-minutes of the budget (design review L4).
- **Looser time-step control read bits wrong.** With trtol 20 or 40 in place of 7 (copies of
  the ci4 decks, runs P20_ss, P40_tt, P40_ss) pattern took 42-53 % less CPU but read 14 bits
  wrong at ss (trtol 20), 151 at tt and 51 at ss (trtol 40), against 0 with 7; access at ss rose
  to 6.896 ns (trtol 20). The cause was not traced; READY rose and fell at the same times as
  with trtol 7 (run P40_tt), so the controller's model kept its events. The benches keep trtol 7.
  ngspice's reltol at 2e-3 (18 % less time on the 500 ns copy, run E2) and Gear integration
  (slower, runs E1 and E3, stopped) were not taken either; a longer Newton limit per step
  (itl4 25, run F1) and ideal supply grids (run F2) changed nothing.
- **Time-step control: how far trtol 7 is from converged.** The first 500 ns of pattern at tt
  (the run ci6 deck cut short; runs T7, T3, T1 with trtol 7, 3 and 1; 572, 799 and 1,132 s)
  read the same words, 0 bits wrong. Every Q edge after wake came 37-134 ps earlier with trtol 3
  than with 7, and 10-51 ps earlier again with 1; the CLK edges at the pin moved less than 20 ps.
  The benches' access figures at trtol 7 are therefore late by about 0.1-0.17 ns at tt (on the
  side of the limit), not corrected. With trtol 7, Q10, Q12 and Q14 also rose at 23 ns in the
  preamble's FORCE and fell at the wake's (READY low throughout); with 3 and 1 they stayed low.
- **The operating point spent most of its time on the VMID .ic.** With `.ic v(VMID)` ngspice
  clears that node's matrix row against every node of the circuit at each Newton iteration of a
  transient's operating point, and Newton alone does not converge within the 1,000 iterations
  that the harness allowed, so dynamic gmin stepping followed: 2,546 iterations and 82 s at tt
  (run opA, a 2 ns copy of pattern). Without the .ic (the bench switch already holds VMID through
  the operating point) and with ngspice's default of 100 iterations before gmin stepping, the
  same point took 669 iterations and 13 s (run opC), and every macro deck converged at every
  corner in 467-1,996 iterations (runs gen, 2 ns copies of pattern, midrail and powerup). Fix:
  the harness and the model's decks keep ngspice's default; standby at ff took 2.4 CPU-minutes
  against 4.8 (run v1_standby_ff, 0.908 uA). Pattern, midrail and r9 keep the .ic and 1,000
  iterations, see the next item.
- **A time step flipped a written word back (open).** From the start reached without the .ic,
  which matches the one with it to 0.1 mV on all 19,294 vectors (runs op_sfold, op_sfnothp),
  pattern at sf read word 4's bits 0-6 wrong after both wakes, 14 bits (runs v1_pattern_sf,
  sfnothp, sfdiag). The inverse write of word 4 had taken: its cells held the new value for
  2 ns with the wordline high. One accepted step of 0.55 ns over the wordline's fall (521.27 to
  521.83 ns, run dnew) then ended with the cells flipped back, while the write driver still held
  the bitlines at the written value, a state that no path of the circuit can reach; with the .ic
  (run dold) the steps there were shorter and the cells kept the value. The time-step control
  of the macro benches (trtol 7, largest step 1 ns) can thus land a latch on the wrong side in a
  single step, the same weakness as in the two items above on trtol. Pattern, midrail and r9
  keep the start with which their figures were taken. A charge tolerance of 1 fC (below) is the
  tighter control; the start without the .ic has not been run with it (pending: timestep_flip).
- **CI over its budget (open).** Nearly all of CI's time is the macro benches, and the kit's
  device model sets their cost: each kit MOSFET costs about 3.4 us of CPU per Newton iteration
  (run chain: a 1,000-stage inverter chain of the kit's devices, 84 s of matrix load for 12,325
  iterations), each instance carries its own copy of the model's 48 size bins (770 KB; a macro
  bench holds 4.3 GB), and a 20 ns access cycle takes 110-145 accepted time points and about 40
  rejected ones at 5.3 Newton iterations each (run T0, a 300 ns copy of pattern at tt: 2,741
  points, 14,488 iterations, 322 s of transient). That is about 18 CPU-minutes per simulated
  microsecond at tt and 24 at sf. The locked rows run pattern eight times (five corners, three
  mismatch samples) over 1.34 us and midrail five times over 1.74 us: about 19 simulated
  microseconds, over 300 CPU-minutes, before powerup, standby and the model. Looser tolerances
  (abstol 1e-10 and vntol 1e-5, runs T3 and T4), trapezoidal damping (xmu 0.4, run X) and a
  longer Newton limit per step (itl4 30, run I) changed the work by under 2 %; device bypass
  saves 11 % (run B) and stays off; malloc on transparent huge pages saves 8 % at the same
  iterations and time points (run H against run C0) and is on (Makefile).
- **The model's block decks ran at a 50 ps step.** The stage and core decks took 161 and 489 s
  of CPU at tt (run model_tt). At the macro benches' 1 ns step the core's charge per access moved
  by up to 26 % and the mid-rail slopes by a factor of two (run model_tt2); at 0.2 ns the read
  charges are within 1.1 % of the 50 ps run, the write charges within 10 %, and the decks take
  79 and 236 s (run model_tt3; access error 1.81 % against 1.66 %, mid-rail over a million
  accesses 2.997 % against 2.718 %). Fix: 0.2 ns. The slopes of charge against VMID (from one
  cycle each) stay noisy at any step.

## Model

- **The stage decks ran four times too long.** The first stage deck (the half alone with the
  up- and down-shifters and the decoupling, 157 ns) took 9.5 CPU-minutes where about 2 were
  expected. Cause: `tran 5p` also caps ngspice's internal step at 5 ps, since the largest step
  defaults to the smaller of the print step and a fiftieth of the run. Fix: `tran 50p` in every
  model deck; the time-step control (trtol 7, as in the macro benches) sets the steps.
- **Bit 7 read 15 % later than the model gave it.** With bit 7 taken as an inner column, the model
  gave it 3.143 ns at tt against 3.714 ns on transistors (run m3). Cause: bit 7's sense amplifier
  and column are the drawn slice's, whose strobe-to-pulse is slower than an inner column's. Fix: a
  stage of its own, bit 7's side of the extracted slice driven at the times of the half's own
  timer (the slice7 deck); 3.681 against 3.804 ns (run m5).

## Memory layout of the slice and wire loads by class

- **The first drawing's wiring made bit 8 the slowest bit.** Bit 8 read in 6.583 ns at ss against
  4.16-4.39 ns for the inner columns (run ci6). Cause: the first script gave every net its own
  metal-3 track across rows of single-finger devices and placed the MIMs after the rows; its
  extraction (run x0) put 15-17 fF on the cells' storage nodes, 15-21 fF on the sense amplifier's
  internals, 22-25 fF on the shifter keepers and 20-37 fF on the MIM plates, so the MIM was 3.4
  times its keeper node. At sf with the top half at 1.3 V the plate's edge left x 0.25 V on the
  wrong side of xb and x reached only 0.87 V against a 0.975 V middle (slice bench, run sl_sf).
  Fix: the column and shifter tiles (design notes, "Drawn slice"); run x1 puts 0.9 fF on the
  storage nodes and 3.3 fF on the keepers, and the same bench shows a split of +0.20 V and x at
  half the core rail 0.46 ns after the input (run n_sf13).
- **The first drawing's wire loads on every undrawn net stopped the timer.** With each inner net
  of the timer loaded as run x0's t and f (15.1 fF), its write extension (trip and four L 1
  inverters) ended a write after CLK fell, and the next read strobed with no wordline: col_rw at
  tt read 18 outputs wrong and pattern at tt 160 bits (run pat_tt). Loading part of the chain
  left col_rw right. Fix: the classes of the memory layout (run x1: 0.84 fF); the timer is not
  resized.
- **A down-shifter at the 1.3 V floor failed with run x0's wiring.** lsh_down at sf read 8
  levels wrong on its 1.3 V copy with the annotated cell of run x0, with the old MIMs and with
  the new. Fix: the keeper's wiring of run x1 (3.3 fF); 0 errors.
- **Sense amplifier strobe sized up at the inverters lost time at a 1.3 V half.** Raising t's
  and f's pull-ups to 0.84 um to drive a larger strobe NAND slowed a read at a 1.3 V half by
  0.5 ns: there t arrives after sadone, so o1's load sets the read; with a 2.0 um foot on each
  NAND col_rw13 at ss read 16 levels wrong. Fix: t and f as they were, the NANDs' t-side
  pull-downs at 2.0 um over one shared 2.0 um foot on sadone, sadone's pull-ups at 1.0 um; the
  output's falling edge into a down-shifter is 35-40 % sharper (0.085 ns against 0.138 ns at ss).
- **The bench's VMID switch did not reach the window's edge with the loads added.** pattern's own
  check read VMID 1.923 V at the end of the second standby against 1.950 V (run pat_tt_c): VMID
  settled through the 500 ohm switch with a time constant of about 24 ns over the 58 ns that the
  switch is closed, with no DC leak after it opened. Fix: the bench switch at 100 ohm in pattern,
  midrail and r9.
- **Wire loads on the logic blocks flipped cells in one time step (open).** With the classes
  gate and stack at 0.84 and 0.66 fF on the undrawn logic blocks' inner nets, r9 changed 17
  bottom-half cells of rows 3, 7, 11 and 15 at tt and 14 top-half cells at ff; each set flipped
  within one accepted 0.6-0.8 ns step with its wordline under 5 mV of its low rail, a state that
  no path of the circuit reaches (runs wl0_r9_tt, wl0_r9_ff). Cause: a cell node holds a few fC,
  under ngspice's charge tolerance (chgtol, 10 fC), so the truncation-error check does not see
  the jump; the loads only move the steps. With chgtol 1 fC r9 changed no cell at tt, ff and ss
  and pattern at tt read 0 bits wrong (runs wl_r9_tt, wl_r9_ff, wl_r9_ss, wl_p_tt), at 1.3-1.6
  times the CPU. Fix: open; the two classes stay at zero until the benches' step control is
  chosen with the CI budget (pending: wires_logic, timestep_flip).
- **Pattern at ff and fs after the redraw (open).** Run ci13 read 29 bits wrong at ff and 16 at
  fs. At fs the top half's rows 11 and 12 held the other value when the first wake read them:
  all their cells had flipped within one accepted 0.76 ns step (90.83 to 91.59 ns) in which the
  half's gated rail rose from 0.36 to 1.28 V, every wordline within 0.06 V of its low rail (run
  pfs_diag, cells and wordlines saved). Cause: the same step-control weakness as the item above;
  the redraw's sizes only moved the steps. With chgtol 1 fC and the logic blocks' loads, pattern
  read 0 bits wrong at ss, ff, sf and fs (runs vp_ss, vp_ff, vp_sf, vp_fs; access 4.887 ns at ss),
  at about 1.6 times the wall time. Fix:
  open, as above.
- **The standby bench's operating point at -40 C.** In run ci13 standby at ss and sf ran out of
  time: each gmin step of the bench's loop moved the balance 2.5-3.4 mV, never under its 1 mV,
  and from gmin 1e-16 (1e-15 at ss) the operating point failed every method and fell back to a
  transient operating point with a meaningless state (runs sb_ss, ci13). Cause: at -40 C the
  macro leaks about 0.1 nA in standby (about 85 pA a half), gmin 1e-12 alone adds about 1.5 nA,
  and the held current is resolved only to about 6 pA, 4 mV at the balance's slope: the 1 mV
  criterion lay under the resolution (runs e6, e10b). A failed point did not stop the bench
  either. Fix: the loop settles when the balance moves under 5 mV and the stack current changes
  by under a tenth from the gmin before (gmin's own current then under a tenth of the leakage);
  a failed point, or a stack current that rises as gmin falls, fails the run (runs sbn_tt to
  sbn_fs and ci14: settled at gmin 1e-14 to 1e-16, 2.3-5.2 minutes a run). At ss the settled
  point converged only by ngspice's transient fallback; its balance lies within 1 mV of the dc
  sweep's (run e10b).

## Power-up

- **A half above 1.95 V during the power-up ramp.** powerup's highest half voltage was 2.107 V at
  tt, 1.998 V at ss, 2.361 V at ff, 1.985 V at sf and 2.471 V at fs (run ci13), the top half's,
  until FORCE. Cause, in two parts (runs pu_diag_tt and pu_diag_fs, the powerup deck with the
  shifters' keeper and plate nodes, the gated rails and pon saved; run pu_show_fs, every device's
  current at 1.2 us at fs): (1) each of the 79 shifters holds one MIM plate on VMID and the other
  on a core-rail node, about 9.8 pF that a VSTACK ramp sees as bottom decap, against equal decap
  halves; a deck of the decap, the junctions and the 79 MIMs alone leaves the top half at 2.106 V
  at the ramp's end at tt (run rs_tt), as the macro did; (2) at 85 C the bottom half's up-shifter
  keepers, which power up with their outputs high, leak through their low-Vt buffer pull-ups,
  about 16 uA from VMID that the top half did not draw, so VMID fell 0.45 V/us through SETTLE at
  fs. Fix: the split decap three to one (six plates and fifteen gates on top, two and five below,
  the same area and total), and `dss_pufrc`, which forces the half-facing inputs in the high phase
  of each power-up SETTLE cycle, so those keepers are at rest within a cycle. Highest half
  1.660 V at tt, 1.578 V at ss, 1.742 V at ff, 1.574 V at sf and 1.743 V at fs (runs pu_tt,
  pu_ss, pu_ff, pu_sf, pu_fs); READY and both words as before.
- **The standby bench at fs timed out with the first power-up force.** With frcp = frc +
  clk·RST_N·rst_dn·!pon, standby at fs settled its balance at gmin 1e-14 (1.699 V), but the free
  run's operating point from it failed every method and its transient fallback did not end within
  the bench's 10 minutes (run sb1_fs); the same bench with the split decap alone converged
  directly (run sb_fs_wt_decap). Cause: not established. Mend: RST_N low holds frcp low (frcp =
  RST_N·(frc + clk·rst_dn·!pon)); standby at fs then ran to its figures (run sb_fs), the free
  run's operating point still by the transient fallback, which the bench without dss_pufrc does
  not need there.
