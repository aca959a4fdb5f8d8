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
  WEN (d = the register's q); en = `run` from the controller, frc = the half-facing force `frcp`
  (below). Their outputs drive the up-shifters of both halves (address and controls are the same
  in both).
- `dss_pufrc` (in `dilstacksram`, between the controller and `dss_core`): frcp = RST_N·(frc +
  clk·rst_dn·!pon), the controller's FORCE pulse, and the CLK-high phase of every cycle of the
  power-up SETTLE (section "Split decoupling and power-up").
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

### Write margin at sf

The write of the bottom half at sf (-40 C, stack 3.135 V, core rail 1.95 V) is run at the column
level with the half at 1.3 to 1.6 V, where VMID lies at sf after a wake from the 1.3 V standby
point (design review M5). The design-time configuration `benches/m5.toml` (outside CI) holds three
benches:

- `col_write_sf`: col_rw's netlist (one half's eight columns, decoder, timer and standby gate)
  with trtol 1, reltol 1e-4 and a 5 ps largest step; `col_write_loose`: the same with the macro
  benches' step control before the 0.25 ns cap (trtol 7, 1 ns largest step, chgtol 10 fC). Both are written by
  `benches/m5/col_write.py`. Each measures the 32 writes to words 0 and 9 (16 cells, each written
  twice, every write flipping its cell): q - qb toward the written value when the wordline falls
  through half the half and at the cycle's end, the time from the wordline's rise to q = qb, and
  the pulled bitline's lowest level.
- `wtrip`: two cells with the wordline at the half, one holding 1 with bl swept, one holding 0
  with blb swept, from the half to 0 V by dc and on a 2 us ramp. The write trip is the bitline
  level at which q and qb cross, the lower of the two cells, in 20 mismatch samples (rows
  write_trip and write_trip_ramp).

Schematic with the wire loads by class, at sf; runs m5_tight (col_write_sf), m5_loose
(col_write_loose) and m5_wtrip (wtrip, 20 samples at each level):

| half (V) | least q - qb at the wordline's fall, tight / loose (V) | writes not completed | longest wordline rise to q = qb, tight (ns) | wordline width (ns) | pulled bitline's lowest level, highest of the 32 (V) | write trip by dc, least / mean / sigma (V) | write trip on the ramp, least / mean / sigma (V) |
|---|---|---|---|---|---|---|---|
| 1.3 | 1.269 / 1.250 | 0 | 0.165 | 9.19 | 0.000 | 0.459 / 0.535 / 0.048 | 0.451 / 0.524 / 0.041 |
| 1.4 | 1.392 / 1.393 | 0 | 0.135 | 6.74 | -0.044 | 0.504 / 0.582 / 0.047 | 0.499 / 0.574 / 0.041 |
| 1.5 | 1.493 / 1.486 | 0 | 0.115 | 4.86 | -0.049 | 0.556 / 0.636 / 0.047 | 0.552 / 0.629 / 0.040 |
| 1.6 | 1.594 / 1.597 | 0 | 0.101 | 3.83 | -0.053 | 0.614 / 0.695 / 0.047 | 0.611 / 0.688 / 0.039 |

Every write completes within 0.17 ns of the wordline's rise, in a wordline of 3.8 ns or more
(the four writes of a level lie within 0.03 ns of the table's width), and leaves the cell within
0.04 V of full swing when the wordline falls (tight control). The write
driver holds the pulled bitline at 0 V or below, and the lowest trip of the 80 samples lies
0.451 V above it; at 1.3 V the mean less three sigma is 0.40 V (ramp). A cell that flips back
while its bitline is held at 0 V and its wordline is high therefore has no cause in the circuit:
the flip of word 4 in pattern at sf is numerical (design failures, "A time step flipped a written
word back"). The column at the macro benches' step control writes as well as at the tight one,
so the column alone does not reproduce the flip.

The ramp's trip is the lower in every sample and cell. In samples 11 and 17 the dc crossing lies
13 to 77 mV above it: past the hold state's fold those cells rest near q = qb before they cross,
and a sweep point restarted by gmin stepping lands on the written state early. In the other
samples the ramp lags the dc trip by 2.5 to 11 mV, the cell's flip time on the ramp.

## Convention in the data path

A stored 1 is `q` high, `bl` high after a read. `dt` writes a 1 (the write driver pulls `blb`), `df`
writes a 0 (pulls `bl`). A read of a 1 pulses `ot_n`, of a 0 `of_n`; `ot_n` sets the output latch.

## Standby gate

In STANDBY nothing in a half switches, and at ff, 85 C its off low-Vt pull-ups leak: the row
decoder and the timer drew 23 uA of a half's 23.1 uA at rest (`make half-leak`), and every
shifter's low-Vt pull-up on the half's side (an up-shifter's output stage, a down-shifter's input
driver) about 0.45 uA more. Each half's decoder and timer therefore sit on a gated rail `vhg`,
and the shifters' two pull-ups that rest off are standard-Vt devices.

`dss_pgate` (one a half, inside `dss_half`):

| device | size | job |
|---|---|---|
| header | pfet_01v8, 120/0.2 um, 24 fingers | vh to vhg, on while `pon` is high |
| pd inverter | pfet_01v8 1/0.25, nfet_01v8 0.42/1 | pd = !pon on the half's rails, the header's gate; the long pull-down opens the header over a few ns |
| cn NAND | pfet_01v8 1/0.25 (two), nfet_01v8 0.42/0.5 (two) | cn = !(pon . vhg): the clamps' gate, low only once vhg is up |
| clamps | nfet_01v8 0.42/0.15, 21 | wl0-wl15, wlen, pre_n, saen, sadone, wen to vl while cn is high |

The header's width is set by the column bench at the 1.3 V floor, ss (col_rw13, schematic): the
SA output 4.197 ns after the half's clock with the gate, 4.097 ns with the blocks on vh.

Device figures (`make pgate-devices`, one device alone, per um of width):

| device | off, ff, 85 C, 1.73 V | on, ss, -40 C, 1.3 V |
|---|---|---|
| pfet_01v8_lvt, L 0.35 (W 1 / W 5) | 365 / 190 nA | 58 uA |
| pfet_01v8, L 0.15 (W 1 / W 5) | 35 / 19 nA | 40 uA |
| pfet_01v8, L 0.2 (W 1 / W 5) | 0.11 / 0.012 nA | 20 / 19 uA |
| pfet_01v8, L 0.25 (W 1 / W 5) | 0.004 / 0.001 nA | 16 / 11 uA |
| nfet_01v8, L 0.15 (W 1) | 0.04 nA | |

Every output of the gated blocks rests low, so the clamps hold the same levels that the blocks
drive at rest: wordlines, wlen, saen, sadone and wen low, pre_n low (bitlines precharged by the
column periphery, which is not gated). With the gate off, vhg falls to its leakage level (19 uV at
ff, 85 C) and the decoder and timer draw nothing; their inputs come from up-shifters at rest, low.
When the gate opens, the gated logic holds nothing while vhg is below the nfets' threshold
(clamps released with the header let wlen rise to 0.64 V at ss), so cn keeps the clamps on until
vhg is up; from there every node takes its rest from the inputs, which are at rest. At rest at
ff, 85 C, one half with its gate off draws 49 nA (`make half-leak`, schematic): the sense
amplifiers 42 nA, the cells 9 nA, the gate 1 nA, the decoder and the timer none.

| `make pgate-wake` (one half, schematic) | ss, -40 C, 1.3 V | ff, 85 C, 1.95 V |
|---|---|---|
| vhg gated | 12 mV | 23 uV |
| pon to vhg within 5 % / 1 % of vh | 6.88 / 7.34 ns | 2.33 / 2.61 ns |
| pon to the clamps' release (cn at vh/2) | 6.81 ns | 2.28 ns |
| highest gated output through opening and closing | 41 mV | 90 mV |
| peak current from vh while vhg returns; charge | 0.24 mA; 0.57 pC | 1.17 mA; 2.1 pC |

The gate closing from READY and opening from a part-charged rail, as after a short SLEEP
(`make pgate-sleep`, one half, schematic; design review V5 and V6): the clamps let go only once
cn's NAND sees the rail up, so from 25 % and 50 % of the half they release with the rail near
its top, and from 75 % at once, where the decoder and timer already hold their outputs at rest.

| `make pgate-sleep` (one half, schematic) | ss, -40 C, 1.3 V | ff, 85 C, 1.95 V |
|---|---|---|
| pon falling: clamps on; header's gate at 90 % | 0.53 ns; 10.9 ns | 0.12 ns; 3.0 ns |
| pon rising from a rail at 25 / 50 / 75 %: clamps off | 6.54 / 6.22 / 1.36 ns | 2.18 / 1.97 / 0.57 ns |
| the rail when the clamps let go | 1.216 / 1.222 / 0.968 V | 1.806 / 1.705 / 1.195 V |
| highest gated output, all four runs | 36 mV | 60 mV |
| cells changed, all four runs | 0 | 0 |

Each half's gated rail is charged from that half's own supply: the top half's charge passes from
VSTACK to VMID, the bottom half's from VMID to VSS. The two are equal (the mirror), so VMID keeps
its level.

Shifters (`dss_lsh`): the output pull-up (rests off in an up-shifter) and the first driver's
pull-up (rests off in a down-shifter, whose input rests high) are pfet_01v8 at L 0.2, 4 and
8.4 um; the drivers' pull-downs are 1.3 um. The coupling capacitors are 4.5 x 12.5 um MIMs
(about 115 fF), four times the keeper node with its drawn wiring (25 fF) and devices, so that a
1.3 V half's edge at sf and -40 C moves the keeper past the middle of a 1.95 V core rail before
the keeper answers (design failures, "Bit 8 missed reads at ff and sf"). rst, on the destination
rails, pulls xb low and, through a cell-internal inverter and a 1 um pfet, x high, so that the
keeper reaches its rest within FORCE's cycle although its tail-limited p side cannot charge the
MIM quickly; in an up-shifter rst is tied to the half's low rail and both are off.

### pon

`pon` is a half-facing output of `dss_wake`: high except in STANDBY and from reset until the
power-up sequence ends. It goes straight from the controller: FORCE does not touch it, since
FORCE leaves every keeper low and pon must be high after it. Into the bottom half, which shares
VSS with the core rail, it crosses through `dss_lsdc`, a static shifter (pull-downs driven from the
core rail, cross-coupled long pull-ups on the half's rails, an output inverter): its output is
pon's level whenever the half is powered. A keeper there powered up with its output high at fs,
before any edge of pon (design failures, "Power-up at fs: VMID stalled at 0.85 V").

Into the top half pon crosses as a set pulse and a clear level into `dss_ponlat`, a latch on the
half's ungated rails, so that a lost state is set again within a cycle (design review M3, V2):

| net | made | crosses through | in the top half |
|---|---|---|---|
| pons | clk . pon (`dss_fgate`, frc tied low): a pulse in every high half of CLK while pon is high; pon moves only at a fall, so the pulse has no glitch | `xut_pons`, a `dss_lsh` with rst tied off | pst sets the latch |
| ponr | pon registered at the rise (`dss_dff`): it falls half a cycle after the last set pulse ends and rises with the first | `xut_ponr`, a `dss_lsh` whose rst is pst | prt low clears the latch and wins over pst |

`dss_ponlat` is an OAI21, qb = !((s + q) . r), cross-coupled with an inverter q = !qb, and an
output inverter pon = !qb into the standby gate (sizes beside its devices). Every set pulse also
puts the clear shifter's keeper back at its READY level through its rst, so in READY an upset of
the latch, of either shifter's keeper or of both is undone by the next set pulse. In STANDBY
nothing moves: pons and ponr rest low, the latch is cleared and held by its own feedback, and
ponr's keeper holds the clear. An upset there that sets the latch turns the top half's gate on
until the wake, which costs standby current and holds no data wrong; the clear is not refreshed
in STANDBY, since a pulse a cycle would draw from the stack through the shifter in every standby
cycle.

The transport alone (`pon_cross`, schematic with the class loads, the standby gate's inputs as
load; runs pcx_tt to pcx_fs), in ns: set and clear from the CLK rise to the latch output at 90 %
and 10 % of the half; an upset of 300 fC (300 uA for 1 ns) into the latch's q, or into the clear
shifter's keeper, 7.9 ns before a rise, to the output back at 90 %; the half at vdd/2 and at its
1.3 V floor.

| corner | set | clear | latch upset back | keeper upset back | set, 1.3 V | clear, 1.3 V | latch upset back, 1.3 V | keeper upset back, 1.3 V |
|---|---|---|---|---|---|---|---|---|
| tt | 0.92 | 0.83 | 8.75 | 10.13 | 1.22 | 1.04 | 9.04 | 13.47 |
| ss | 1.17 | 1.19 | 9.05 | 9.74 | 1.83 | 1.58 | 9.59 | 14.85 |
| ff | 0.76 | 0.65 | 8.60 | 9.48 | 0.95 | 0.80 | 8.79 | 11.18 |
| sf | 0.96 | 0.88 | 8.79 | 11.05 | 1.52 | 1.38 | 9.38 | 18.32 |
| fs | 1.05 | 0.92 | 8.85 | 9.62 | 1.36 | 1.11 | 9.14 | 12.08 |

The keeper's way back is the clear shifter's rst during the set pulse (10 ns at 50 MHz), and the
latch sets once the rst has put the keeper back. At sf and a 1.3 V half the output is back
10.4 ns after the rise, as the set pulse ends: there a keeper upset can take a second cycle.

| event | pon (controller) | top half's latch |
|---|---|---|
| rst_n low | low at once while CLK is low, else from the next CLK fall (the access in flight completes, R9) | cleared at the next rise |
| power-up | rises at the fall inside the last SETTLE cycle, half a cycle before FORCE (R6) | as it powered up until FORCE's rise, which sets it: one cycle before the first accepted edge |
| READY | high | set again at every rise |
| READY to STANDBY | falls at the first fall in STANDBY, with run | cleared at the next rise |
| wake | rises at the fall inside FORCE | set at E1, one cycle before E2, the first accepted edge |

The gated rail needs the up-shifter (about 0.5 ns) and 7.4 ns at ss (above) of those 20 ns.
Pin activity in STANDBY reaches no half: pon is a register of the controller's state, low
throughout STANDBY. The standby bench holds the controller in RESET, where pon is low as in
STANDBY, and starts the two top pon shifters at rest (low) like the others and the latch cleared.

## Split decoupling and power-up

A VSTACK ramp divides between the halves as the charge that each half's capacitance takes from VMID.
Each of the 79 shifters (24 up and 16 down in the top half, 23 up and 16 down in the bottom) has one
of its two MIMs with its half-side plate on VMID (an up-shifter's keeper node at the top half's low
rail or the bottom half's high rail, a down-shifter's driver output likewise) and its other plate on
a core-rail node, which a ramp of VSTACK does not move: about 9.8 pF from VMID to the core rail,
which a ramp sees as bottom decoupling. The split decap (`dss_decap`, plates of 25 x 25 um MIM,
about 1.27 pF each, over 8 x 8 um MOS gates, about 0.50 pF each at 1.65 V and tt) is therefore three
to one:

| capacitance at 1.65 V | top half (VSTACK-VMID) | bottom half (VMID-VSS) |
|---|---|---|
| `dss_decap` | 6 plates, 15 gates: 15.1 pF | 2 plates, 5 gates: 5.0 pF |
| well junctions | p-well in deep n-well, 1.32 pF | n-wells on the substrate, 0.30 pF |
| shifter MIMs from VMID to core-rail nodes | | 79 x 124 fF, 9.8 pF |
| total | 16.4 pF | 15.1 pF |

The top's margin at 1.65 V offsets its MOS gates' smaller charge below their threshold, so a ramp
ends with VMID at the middle (1.654 V of 3.3 V at tt, run pu_tt). The decap's area and its total,
20.2 pF, are those of an equal split (10.1 pF a half, with which a ramp leaves the top half at 2.107 V
at tt, run ci13). With VSTACK steady, every half's current moves VMID through the total on
VMID, which the split does not change; a step of VSTACK couples about half-way into VMID.

At power-up the bottom half's up-shifter keepers power up with their outputs high, off their rest,
and the top half's at rest (run pu_diag_fs; design failures, "Power-up at fs: VMID stalled at 0.85
V"). A keeper with its output high holds its low-Vt buffer pull-up (1.65/0.35 um) off across the
half, which at 85 C leaks about 0.7 uA: 23 such keepers drew about 16 uA from VMID at fs that the
top half did not (run pu_show_fs), and VMID fell about 0.45 V/us through SETTLE. `dss_pufrc`
therefore forces the half-facing inputs high in the CLK-high phase of each cycle in which RST_N is
high, rst_dn high and pon low, which is the power-up SETTLE (and the cycle between the release of
RST_N and SETTLE): each falling edge sets every keeper to its rest within a cycle of its powering
up, in both halves alike. It pulses in no other state: STANDBY (rst_dn low) and a wake (pon high
from the fall inside FORCE) pass the controller's frc alone, and RST_N low holds frcp low, so a
FORCE pulse under way when RST_N asserts ends at once, not at the next fall. pon and rst_dn change
only at a CLK fall, while clk is low. The forced pulse is FORCE's: with cenb high while the half
clock is high no access starts, and the halves' gated rails are off (pon low).

powerup (1 us ramp, schematic with wire loads and the extracted slice):

| corner | highest half | at | READY | ready_ok | run |
|---|---|---|---|---|---|
| tt | 1.660 V, bottom | 1.254 us | 1.2435 us | 1 | pu_tt |
| ss | 1.578 V, top | 1.244 us | 1.2437 us | 1 | pu_ss |
| ff | 1.742 V, top | 1.244 us | 1.2435 us | 1 | pu_ff |
| sf | 1.574 V, bottom | 1.073 us | 1.2435 us | 1 | pu_sf |
| fs | 1.743 V, bottom | 1.254 us | 1.2435 us | 1 | pu_fs |

## Drawn slice

`dss_slice` is the unit drawn in Magic (`layout/dss_slice.tcl`, `make layout` writes
`build/layout/dss_slice.gds`): bit 7's periphery (precharge, write driver, sense amplifier) and its
row-15 cell on the substrate, bit 8's periphery and row-15 cell in a p-well inside deep n-well on
VMID, ringed by n-well on VSTACK, and bit 8's four shifters. Bit 7's shifters sit with the other
bottom-half shifters in `dss_core`. The script is two tiles of explicit geometry and the slice
that places them.

The column tile (`dss_col`) is one column at a pitch of 4.42 um, 20.2 um tall: the 6T cell at the
top (4.0 um; storage nodes on local interconnect and poly only), precharge (2.2 um), write driver
(3.05 um) and sense amplifier (10.95 um) below it, each a band of diffusion rows with vertical
gates and shared diffusion. The bitlines run the whole column on metal 2; the wordline, the
timer's pulses and the write pulses cross it on metal 3; the rails are metal-1 straps tied to
metal-3 straps at the tile's edges. The sense amplifier's input pair and both latch pairs are
mirrored about the column's centre with dummy gates at the row ends. Bit 8's column is bit 7's,
translated by 9.85 um: the gap holds the deep n-well's edge, its ring, and 4.5 um from bit 7's
n-well.

The shifter tile (`lsh_tile`) is 20.0 x 14.34 um: a driver band on the source rails, a gap band
through which the deep n-well's edge runs, and a keeper band on the destination rails, with both
MIMs (7.7 x 7.7 um) over the keeper and gap bands. The keeper nodes x and xb stay on local
interconnect and metal 1 and rise by via stacks between the MIMs onto the top plates; the plate
drivers reach the bottom plates on metal 2. Down-shifters are the tile mirrored in y, so that one
straight deep n-well edge crosses all four tiles: the up-shifters' keepers and the
down-shifters' drivers lie inside it.

The slice places the four shifters in a row (dt, df, ut, uf), bit 8's column above dt inside the
deep n-well, whose outline is the row's upper band and the column, and bit 7's column to its
left. Only true long lines leave the tiles: bit 8's sense amplifier outputs down to the
down-shifters, the up-shifters' outputs up to bit 8's write driver, the down-shifters' reset,
and the rails (VSS, VMID and VSTACK on metal-4 straps, VCORE on the row's metal-1 rail). Area
3,310 um2; DRC clean in KLayout and Magic, LVS matched.

The macro benches simulate the slice's extraction (capacitance only), so its nets are named
`xslice.inst_net` there; `tools/gen_array.py` writes the slice cells' and shifters' start states
under those names. The slice alone is judged by `signoff/dss_slice.toml`: DRC, LVS and the
`slice` bench (bits 7 and 8 written both ways and read back through bit 8's shifters, each
bitline loaded as by its other 15 cells, the timer's pulses from kit-device drivers, VMID from a
bench source at VSTACK/2), at every corner.

## Wire loads

Every net that is not drawn carries a wire load of its net class, lumped to the local low rail of
the block that holds it. The classes are one table, `macro/dss_wires.sp` (`.param w_CLASS`),
written by `tools/wires.py table` from the drawn slice's extraction (`make wire-classes RUN=NAME`
runs `signoff extract signoff/dss_slice.toml dss_slice` and rewrites the table, which names the
run). A net's wiring is the sum of the extraction's capacitors on it, and a class is the mean over
the slice's nets of its kind. A bitline's wiring is shared among the device terminals on it: a
cell takes its own pass gate's share (bl_cell), the precharge, write driver and sense amplifier
the rest (bl_col); the wordline's all goes to its cell (wl_cell); each timer line's crossing of a
column is one column's share (pre_col, saen_col, sadone_col, wen_col). A shifter's inner nets go
to the low rail of the side whose rails they couple to most in the extraction (the keeper's for
x, xb, y, kn, kp, rb; the driver's for the MIM bottom plates ind, inb).

| where | nets | class |
|---|---|---|
| each leaf (`build/ann/dss_*.spice`, `make ann`) | bit cell q, qb | cell_q |
| | sense amplifier o1 o2, t f, ns, nx1 nx2, output NANDs' series node | sa_o, sa_tf, sa_ns, sa_nx, sa_s |
| | write driver nw | wd_nw |
| | shifter x xb, ind inb, y, kn kp, rb | lsh_x, lsh_plate, lsh_y, lsh_k, lsh_rb |
| | timer's replica bitline, replica wordline, replica cells | bl_column, wl_row (less the schematic's MIM), cell_q |
| | inner nets of the undrawn blocks (timer, decoder, standby gate, registers, gates, power-up force, write split, latches, pon latch, static shifter) | gate (as sa_tf), stack (as sa_s, a node on channels only) |
| dss_array | bitlines, wordlines | 16 (edge column 15) bl_cell; 8 (row 15: 7) wl_cell |
| dss_half | inner columns' bitlines, write pulses, sense amplifier outputs; timer lines; wlen | bl_col; up_out; sa_out; 7 x pre_col, saen_col, sadone_col, wen_col; gate |
| dss_core | shifted lines (clock, address, enables, standby gate) | up_out |
| | write pulses into the up-shifters, gates' outputs (two up-shifters each), registers' outputs | wp_core, 2 x wp_core, gate |
| | the top pon's set pulse and registered level into their up-shifters; those shifters' outputs into their latch beside them | wp_core; dn_out |
| | down-shifters' outputs | dn_out |
| | bit 7's write pulses and sense amplifier outputs outside the slice | wp_rest, sa_out_rest |
| dilstacksram | the power-up force's output frcp | gate |

The annotated copies are written at build time from the leaves' xschem netlists, which stay the
slice's LVS reference (`build/dss_slice.spice`). In the models configuration the slice's reference
is `build/ann/dss_slice.spice`: the LVS reference flattened (nets named instance_net, as the
extraction names them) with the class loads on every net. Its extraction there is the same file,
byte for byte, as the LVS configuration's; under `--schematic` it is simulated as this flat
schematic, so the start state's holds (`xdut.xcore.xslice.xcb_q`, ...) name one node in both, and
each leaf subcircuit reaches a deck once. Each macro bench's figures script first checks that every
hold switch of the deck lands on a node of the flattened circuit (`benches/post/holds.py`), and
fails the run if one does not or the deck cannot be read.

Not loaded: the nets of the macro's pins and the controller's outputs (clk, cen_g, wen, wr_d, a, d,
run, frc, rst_dn, pon, q), which have no drawn kind.

The classes from run x1 (the extraction of the slice as now drawn; `make wire-classes RUN=x1`), in
fF, and the aims of the redraw beside the first drawing's (run x0):

| class | nets | x1 | x0 |
|---|---|---|---|
| cell_q | a cell's storage nodes | 0.88 | 15.83 |
| bl_cell, bl_col | a bitline per cell; its periphery | 0.69; 2.76 | 3.12; 12.48 |
| wl_cell | a wordline per cell | 1.54 | 3.50 |
| sa_o, sa_tf, sa_ns, sa_nx, sa_s | sense amplifier o1 o2; t f; ns; nx1 nx2; the strobe's series node | 1.77, 0.84, 0.37, 1.00, 0.66 | 20.27, 15.14, 8.14, 11.18, 4.82 |
| sa_out | a sense amplifier's output to its down-shifter | 3.68 | 27.11 |
| wd_nw | the write driver's footer | 0.72 | 8.42 |
| lsh_x, lsh_plate, lsh_y, lsh_k, lsh_rb | shifter x xb; ind inb; y; kn kp; rb | 3.34, 5.44, 2.04, 1.13, 1.54 | 23.67, 27.97, 21.75, 8.72, 15.46 |
| up_out, wp_core, dn_out | an up-shifter's output; a write pulse into an up-shifter; a down-shifter's output | 7.39, 1.88, 1.23 | 26.64, 11.99, 15.98 |
| pre_col, saen_col, sadone_col, wen_col | the timer's pulses, per column | 1.77, 3.13, 1.40, 1.73 | 4.37, 13.70, 13.46, 2.26 |
| gate, stack | an undrawn logic block's inner gate node; series node | 0.84, 0.66 (as sa_tf and sa_s) | 15.14, 4.82 |

The capacitance that the extraction puts between a MIM's own plates (metal 4 over metal 3 across
the capacitor, about 5.4 fF) lies in parallel with the MIM and is left out of the plate and keeper
classes.

## Pattern bench

`benches/pattern.sp` runs one transient with two wakes; its sequence is written by
`tools/stim.py` (`tests/cases/pattern.vec`, and the bench switch's source and control in
`benches/inc/pattern_force.sp`). The checkerboard is held in standby with the bottom half low,
VMID = max(1.3 V, VSTACK - 1.95 V) (design review R8): every cell is held by a bench switch at its
half's rails through the transient's operating point only (`benches/inc/ic_checker.sp`), and VMID
by a bench switch on the mid-rail (100 ohm on its 22 pF, 1e14 ohm open), closed through the
operating point, the preamble and the first standby. The controller, built with 4 power-up settling cycles for this
bench (`benches/inc/wake_pu4.sp`), is brought to STANDBY by a fast-clocked preamble that the halves
do not see. Then, at 50 MHz: STANDBY with pin activity (a write that must reach no half); wake,
with SLEEP falling 0.5 ns after an edge; a write that READY low must refuse; read all words; write
the inverse; read words 1-4, each changing all 16 bits at Q (the access reads). A second STANDBY
follows, in which the switch takes VMID to the window's other edge, the top half low (VMID =
min(VSTACK - 1.3 V, 1.95 V)), and opens before SLEEP falls; the second wake reads every word back
(the second review, case 2). The switch stands for a long standby that ended at that edge; it is
bench equipment, not part of the IP. At 55 ns, in STANDBY and before SLEEP falls, two cells of each
half must still hold their start values (q - qb beyond 0.5 V), else the run fails.

The figures (`benches/post/macro.py`): bit_errors, both wakes' reads summed; t_access_ns, the
last bit at Q over the access reads, 0.64 us after the first read (the worst bit named, and
VMID's distance from VSTACK/2 printed with it); wake_ns, from SLEEP's fall to the first read valid
at Q, the longer of the two wakes; v_half_max_v. Left out for the CI budget (design review R12):
the architecture's read of all words after the inverse is written (the second wake's read covers
every word) and its closing write and read of the checkerboard.

## Time-step control

Every macro bench (pattern, midrail, powerup, r9, standby's free run, and the design-time pon_upset,
powerup_ponhi and powerup_ponlo) runs ngspice's transient
with trtol 7 (restored after XSPICE lowers it to 1), reltol 1e-3, chgtol 10 fC, device bypass off,
and a largest step of 0.25 ns, the fourth argument of its `tran`. The cap is there because the
truncation-error check weighs charge against chgtol, and a cell or keeper node holds a few fC:
with the 1 ns largest step that the print step gave, one accepted step of 0.5-0.8 ns could land a
latch whose rail or wordline moved within it on its other state. None of the benches sets an
`.ic` on VMID: the bench switch holds VMID from the operating point on, and the operating point
converges within ngspice's own iteration limits.

Runs of the first part of a macro bench at one corner (schematic with wire loads by class, the
extracted slice; runs named in the first column; iterations are Newton iterations of the
transient, accepted and rejected points together):

| run | bench, span, corner | control | cells on their other state | accepted / rejected points | iterations |
|---|---|---|---|---|---|
| st_tt_1n | pattern, 0-300 ns, tt | 1 ns largest step | 0 | 2,058 / 586 | 13,757 |
| st_tt_q25 | pattern, 0-300 ns, tt | 0.25 ns | 0 | 2,480 / 583 | 14,866 |
| st_tt_c1 | pattern, 0-300 ns, tt | 1 ns, chgtol 1 fC | 0 | 4,308 / 1,536 | 24,389 |
| st_tt_gear | pattern, 0-300 ns, tt | 1 ns, Gear integration | 0 | 3,080 / 1,123 | 19,300 |
| st_fs_1n | pattern, 0-120 ns (the first wake), fs | 1 ns | 7: row 12 of the top half, within one step from 90.77 to 91.52 ns | 808 / 190 | 4,870 |
| st_fs_c3 | pattern, 0-120 ns, fs | 1 ns, chgtol 3 fC | 0 | 1,123 / 303 | 6,225 |
| st_fs_q25 | pattern, 0-120 ns, fs | 0.25 ns | 0 | 969 / 170 | 5,209 |
| st_sf_1n | pattern, 0-560 ns, sf, no `.ic` | 1 ns | 0 (word 4 written) | 3,866 / 1,199 | 31,532 |
| st_sf_q10 | pattern, 0-560 ns, sf, no `.ic` | 0.1 ns | 0 (word 4 written) | 6,917 / 970 | 36,981 |

The 0.25 ns cap removes the flips at 7-8 % more iterations, chgtol 3 fC at 28 % and chgtol 1 fC at
77 %. With the cap and the logic blocks' wire loads, r9 at tt changed no cell (run r9_q25_tt,
against 17 with the 1 ns step in run wl0_r9_tt). The start without the `.ic` that once flipped word
4 back at sf (design failures, "A time step flipped a written word back") writes word 4 on the
present design with either step (runs st_sf_1n, st_sf_q10).

Where the time goes (run st_tt_1n, the eleven 50 MHz cycles from 67 to 287 ns): 124 accepted
points a cycle, 63 of them in the 4.5 ns after the rising edge (decode, wordline, sense, the
down-shift to Q) and 42 in the 3.5 ns after the falling edge (precharge, the next cycle's pins, the
shifters' rest), 18 over the remaining 12 ns at the largest step; 0.28 rejected points for each
accepted one and 5.2 Newton iterations a point, 79 % of the time in the devices' load. About three
steps a cycle start after a breakpoint: the pins' edges, which start the circuit's own activity,
and in a third of the cycles the controller's outputs about 1.2 ns after the falling edge.

## Wake controller

`rtl/dss_wake.sv`, on the core rail (architecture, section 4; design review R6, R9, R10):

| sequence | states |
|---|---|
| power-up | RESET (rst_n low), SETTLE (N_PU cycles, 60), FORCE (1 cycle), READY |
| standby | READY to STANDBY on sleep = 1 registered at a CLK rise |
| wake | STANDBY, FORCE, SETTLE (N_WAKE cycles, 1), READY on sleep = 0 registered |

SETTLE comes first at power-up, so FORCE lands in powered keepers however early rst_n is released
during the stack-supply ramp (R6). rst_n is released through one register ahead of the state
register, so the power-up sequence starts at the second rise after the release and ready rises
N_PU + 1 cycles after it.

| output | side | meaning |
|---|---|---|
| ready | core, combinational | 1 when the next state is READY, so the first access launches on the edge that ends SETTLE (wake) or FORCE (power-up) (R10) |
| cen_g | core, combinational | cen or not ready: the CEN pin register's input; rst_n low gates it at once |
| wr_d | core, combinational | ready and not cen and not wen: a write is accepted at this edge |
| run | half-facing, at a CLK fall | enable of the clock, address and control gates; set at the fall inside the cycle before the first accepted edge, cleared at the first fall after leaving READY |
| frc | half-facing | FORCE: high for the CLK-high half of the FORCE cycle, from a rise-launched and a fall-launched register, one always low where the other moves |
| rst_dn | half-facing, at a CLK fall | rest of the down-shifter keepers and output latches: through RESET and power-up SETTLE until the fall inside FORCE; after standby from the fall inside FORCE to the fall inside SETTLE; rst_n low asserts it at once |
| pon | half-facing, at a CLK fall | the halves' standby gate (the table under "pon" above) |

The half-facing outputs change only at a CLK fall, so an access in flight completes (R9). Their
fall-launched registers (run, rst_dn, pon, and the one that ends FORCE's pulse) are reset by
rst_n low and CLK low: at once while CLK is low, so that they take RESET's values with no CLK
edge, and at the fall while CLK is high, so that an access in flight completes. The register that
ends FORCE resets high, so frc is low under reset; FORCE's rise-launched register has no reset and
takes its value at the first rise.

## Standby bench

`benches/standby.sp` holds retention standby with the worst of three data patterns. The
controller is held in reset, which drives every half-facing signal to the same rest as STANDBY
(half clocks low, every up-shifter input low, pon low); CLK runs and the pins write, which must
reach no half (`tests/cases/standby.vec`). VMID's balance is set by the two halves' leakage, about
0.2 uA each, through a fraction of a microsiemens: on the mid-rail's 20 pF its time constant is
tens of microseconds, so the balance is found by operating points (design review R8). An
operating point with VMID free needed gmin stepping and more than 25 minutes a step at tt (design
failures), so VMID is held by a bench source through a switch (10 ohm closed, 1e14 ohm open),
and each held point gives the current the macro draws from VMID there:

1. held at VSTACK/2 and 0.2 V above (gmin 1e-12): the balance, where the line through the two
   currents crosses zero, and its slope, which must be positive (a stable balance);
2. gmin lowered a decade at a time, held at the last balance, which moves by current over slope,
   until it moves less than 5 mV and gmin's own current is under a tenth of the leakage: gmin
   falls tenfold a step, so its own current is the stack current's change from the gmin before
   over nine; at -40 C the macro leaks about 0.1 nA and the held current is resolved to about
   6 pA, 4 mV at the balance (design failures). The move is current over the slope at gmin 1e-12, which at -40 C is about 2.5 times
   the local slope (run e10b), so a true move may be up to 2.5 times the one printed. A failed
   operating point, a stack current that is not positive or that rises as gmin falls, or no
   settling by gmin 1e-18 fails the bench;
3. 200 ns of transient from the balance with the switch open.

Each cell and up-shifter keeper, the core rail's bistables and each half's gated rail are held by
bench switches through each operating point only, at the node whose rail does not depend on VMID
(`benches/inc/ic_standby.sp`; holding both nodes forced 90 uA into VMID). Figures: i_stack_ua
(mean over the last 100 ns), v_half_min_v and v_half_max_v (the balance and the transient),
vmid_bal_v, g_bal_us.

The patterns, at ff (`tools/gen_array.py` writes `benches/inc/ic_standby_NAME.sp`):

| pattern | i_stack_ua | v_half_min_v | v_half_max_v |
|---|---|---|---|
| all zeros (held) | 0.1241 | 1.7182 | 1.7468 |
| checkerboard | 0.1195 | 1.7309 | 1.7339 |
| split halves (bits 0-7 0, bits 8-15 1) | 0.1255 | 1.7307 | 1.7341 |

All three settle at the same balance (1.73245 V, 0.24 uS); all zeros gives the lowest half, 12 mV
below the others in the free transient, with a current within 1.2 % of the highest (runs
sb_ff_zeros, sb_ff, sb_ff_split, schematic, with the 4.5 um MIMs and before the static pon shifter).

## Midrail bench

`benches/midrail.sp` holds the checkerboard in standby with VMID at the standby window's other
edge, the top half low: VMID = min(VSTACK - 1.3 V, 1.95 V) (design review R8), cells held by bench
switches through the operating point only, and VMID by a bench switch (100 ohm closed)
open from the edge before SLEEP falls (`benches/inc/midrail_force.sp`): with VMID free there, the
released cells drew it from 1.95 V to 1.83 V before the wake. After the preamble and wake, reads
and writes alternate at 50 MHz for 1.6 us (`tools/stim.py`, midrail). Every write inverts one byte
of the word it writes, so cells flip on every write: the low byte (bottom half) for the first
1.2 us, with D[7:0] toggling on every cycle, reads included, and D[15:8] static (design review
R2); then the high byte (top half) for 0.4 us (the second review, case 1). The window from wake +
1 us holds 0.2 us of the first and 0.4 us of the second, about four time constants of the
mid-rail at tt (design review R12 sets the lengths; the architecture plans 2 us or more). The
start state is checked as in pattern. Figures (`benches/post/macro.py`): vmid_dev_pct, the largest
deviation of VMID from VSTACK/2 from wake + 1 us to the end (and for each flipping half);
i_stack_ua, the mean stack-rail current over whole read/write pairs in that window; bit_errors;
v_half_max_v.

## Powerup bench

`benches/powerup.sp` is the cold power-up of the self-biased mid-rail (design review R6): VSTACK
ramps from 0 to its corner's value in 1 us, VMID starts at 0 and finds its own level, VCORE is
up, CLK runs at 50 MHz from the start and RST_N is released at the ramp's start. The core-rail
keepers of the down-shifters and the output latches start opposite their rest
(`benches/inc/ic_powerup.sp`, held by bench switches until 50 ps). After READY it writes words 0
and 15 with complementary data and reads both (`tools/stim.py`, powerup; 1.382 us). Figures:
ready_ok (1 when READY rose and both reads returned what was written), t_ready_us (READY's rise
after the ramp's start), v_half_max_v.

## Block benches

| bench | what it holds and does | prints |
|---|---|---|
| `core_cells` | two pin registers (`dss_dff`) on d and wr, `dss_fgate` gating the registered d with en and frc, `dss_wsplit` splitting it by the registered wr, `dss_outlat`; each output drives its real next stage (up-shifter inputs, or a 20 fF inverter for the latch). 20 ns clock rising at 10 + 20k ns; cycles 0-8: d 1 1 0 1 1 0 1 0 0, wr 1 1 1 0 0 1 1 0 0, en 1 1 1 1 1 1 0 0 0; at cycle 3 wr falls as d rises (no pulse may appear); cycle 8 is FORCE. The latch: rst to 6 ns, set at 190, clear at 210, set at 230, set inside rst at 250 ns | clock-to-q, clk to dt, s_n and r_n to q, errors |
| `lsh_up` | `dss_lsh` from the core rail into a half, four copies on one input: top half, a half at the 1.3 V floor, bottom half, and a half at the 1.95 V ceiling (a 1.6 V core edge into a 1.95 V keeper at fs). 10 ns pulses at 50 MHz, then the input held low and high for 200 ns each while the moving rail steps by 100 mV either way; keepers start opposite their input | rise and fall delays (vcore/2 to the half's mid-swing), charge per edge, the top copy's load, errors |
| `lsh_down` | `dss_lsh` from a half to the core rail, from the top half and from a bottom half at the 1.3 V floor. The input rests high with 10 ns low pulses at 15, 35, 55 and 75 ns, then is held high and low for 200 ns each while VMID and the core rail step by 100 mV; rst is high for the first 8 ns and must force out high; the load is an output latch's input | fall and rise delays, charge per edge, errors |
| `col_rw`, `col_rw13` | one half's eight columns, decoder, timer and standby gate (`col_rw.inc`), the half at vdd/2 or at the standby floor max(1.3 V, vdd - 1.95 V); 20 ns cycles write 1, read, write 0, read to words 0 and 9; drivers and SA loads on a separate rail of the same level | errors, disturb (other cells flipped), t_sa_ns (clk rise to the SA output's fall), restore_ns, q_vh_pc (charge from the half's rail a cycle) |

The macro benches share `benches/inc/harness.sp` (the macro, its supplies, pins played from the
deck's vector file through bridges and the pin drivers of `benches/inc/pins.sp`, Q loads) and KLU,
with which a whole-macro operating point takes about 30 s against several minutes with Sparse 1.3.
The pin drivers stand for the chip's: two kit-device inverters on VCORE after a dac bridge with
100 ps edges; each Q drives a kit-device inverter and 10 fF of wire. The controller's model
(`benches/inc/wake.sp`, or `wake_pu4.sp` with 4 power-up settling cycles for the benches that
start from standby, whose preamble is then 14 cycles) puts its outputs 1.1 ns after their events.
