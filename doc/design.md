# dilstacksram: design notes

How the blocks meet: the signals between blocks, their polarity, rest values and timing. The plan
is the architecture (sections 1 to 4); this page is what the circuits here implement, and where it
adds to the plan it says so.

## Rails and bodies

| domain | high rail (`vh`, `dh`, `sh`) | low rail (`vl`, `dl`, `sl`) | NMOS body | PMOS body |
|---|---|---|---|---|
| top half, bits 8..15 | VSTACK | VMID | VMID (p-well in deep n-well) | VSTACK |
| bottom half, bits 0..7 | VMID | VSS | VSS | VMID |
| core rail | VCORE | VSS | VSS | VCORE |

Every MOS body is its cell's own rail port; no cell names a global net.

A half runs from 1.3 V (just after wake, ss and sf) to 1.95 V; the core rail from 1.6 to 1.95 V.
Every path is sized for 1.3 V at ss, -40 C.

## Cycle (50 MHz, 20 ns; CLK high for the first 10 ns)

Core rail, at CLK rise E:
- `dss_dff` pin registers take A[3:0], CEN (gated by READY), WEN, D[15:0] and WR (a write is
  accepted: from the controller) at E; q settles by E + 0.35 ns.
- `dss_fgate`: y = d·en + frc, one for the half clock (d = CLK) and one for each of A[3:0], CEN,
  WEN (d = the register's q); en = `run` from the controller, frc = `frc` (the FORCE pulse). Their
  outputs drive the up-shifters of both halves (address and controls are the same in both).
- `dss_wsplit`: dt = d·wr·clk_d + frc, df = !d·wr·clk_d + frc, with clk_d the clock delayed inside
  the cell past a register's clock-to-q, so no glitch reaches a shifter. Exactly one of dt/df pulses
  per bit per write, for the clock's high phase; none on a read.
  (Adds to the plan: ports `d wr clk frc dt df vcore vss` in place of `d wp dt df`.)

Crossing (`dss_lsh`, up-shifters): every level and pulse arrives in its half about 0.3..0.6 ns
later, non-inverted. At rest (STANDBY, after FORCE) every up-shifter input and output is low.

Half side (`dss_timer`, on its half's rails), when the shifted clock `clk` rises with `cenb` low:
1. `pre_n` rises (precharge off) within about 0.3 ns.
2. `wlen` rises after a fixed wait past the shifted address (about 0.4 ns after clk).
3. Read (`web` high): the replica bitline falls as the real ones split; at its trip `saen` rises
   and `wlen` falls. The replica SA resolves and `sadone` rises; the column SAs' strobed outputs
   (`ot_n` or `of_n`, active low) fall and stay low until `clk` falls.
4. Write (`web` low): `wen` rises with `wlen`; the write driver pulls the bitline that `dt`/`df`
   selects; `wlen` and `wen` fall a fixed time after the replica bitline's trip.
5. When `wlen` has fallen, `pre_n` falls and the bitlines are restored (within 4 ns at 1.3 V).
6. When `clk` falls: `saen`, `sadone` fall and the SA outputs return high; everything rests.
During FORCE, `clk`, `cenb`, `web` and all data inputs rise together and fall together: with
`cenb` high while `clk` is high no access starts (the timer ANDs clk, its delayed copy and !cenb,
so the simultaneous fall makes no glitch).

Down-shifters (`dss_lsh` from a half to the core rail): `ot_n`/`of_n` at rest high; out rests high;
`rst` (core rail, active high) puts the keeper to rest. `dss_outlat`: s_n low sets Q, r_n low
clears Q, `rst` high clears Q.

## Convention in the data path

A stored 1 is `q` high, `bl` high after a read. `dt` writes a 1 (the write driver pulls `blb`), `df`
writes a 0 (pulls `bl`). A read of a 1 pulses `ot_n`, of a 0 `of_n`; `ot_n` sets the output latch.
