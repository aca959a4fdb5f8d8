# dilstacksram datasheet (first cut)

256-bit (16 x 16) voltage-stacked SRAM macro, SKY130, 1.8 V devices. One read-write port, 50 MHz,
retention standby with the halves stacked, no regulator on the mid-rail.

Every figure here names its run and comes from the **schematic** (xschem leaf netlists, the SPICE
levels of `macro/`, estimated wire loads, junction areas), at the corner named; no figure comes
from a layout or from the model yet. Limits are the specification's.

## Pins

| pin | dir | rail | meaning |
|---|---|---|---|
| CLK | in | VCORE | clock, 50 MHz; rising edge registers the pins and starts an access |
| CEN, WEN | in | VCORE | access enable, write enable, active low, registered at CLK rise |
| A[3:0] | in | VCORE | word address |
| D[15:0] | in | VCORE | write data |
| Q[15:0] | out | VCORE | read data, held until the next read |
| SLEEP | in | VCORE | 1: retention standby; 0: wake; registered at CLK rise |
| RST_N | in | VCORE | power-on reset, asynchronous assert; acts on the halves at a CLK fall |
| READY | out | VCORE | 1: accesses are accepted; an access while READY is low is ignored |
| VSTACK | supply | - | stack rail, 3.135-3.465 V |
| VCORE | supply | - | core rail, 1.6-1.95 V |
| VSS | supply | - | ground |
| VMID | monitor | - | the mid-rail; nothing drives it, for probing only |

## Operation

- Access: pins registered at CLK rise; a read's Q is valid within the access time and holds until
  the next read. A write stores D in word A.
- Wake: SLEEP low registered at edge E0 starts FORCE (one cycle), then SETTLE (one cycle); READY
  rises from the next state, so the first access is accepted at E2.
- Power-up: RESET (RST_N low), SETTLE for 60 cycles, FORCE, READY. RST_N may be released at any
  time during the VSTACK ramp.
- Standby: half clocks low, every up-shifter input at rest; pin activity reaches no half; the cells
  retain at the half voltage.

## Characteristics

First-cut figures, typical corner only (tt, VSTACK 3.3 V, VCORE 1.8 V, 27 C), schematic, from
this landing's `signoff sim ... --corner tt` runs. The macro does **not** yet meet its pattern row:
VMID collapses in standby (docs/failures.md); until that is fixed the macro figures below are
those of a failing design.

| parameter | condition | limit | value (tt, schematic) | run |
|---|---|---|---|---|
| bit errors, pattern | from wake, 50 MHz | 0 | 16 in run A (top half low at the start) | pattern, run A |
| wake, SLEEP to first read at Q | | <= 100 ns | 62.1 ns, first reads wrong | pattern, run A |
| read access, CLK to bit 15 | mid-rail settled | <= 6 ns | not measured yet | - |
| mid-rail deviation | from wake + 1 us | <= 10 % | not measured yet | - |
| stack current, R/W alternating | 3.3 V | <= 120 uA | not measured yet | - |
| standby stack current | ff, 3.465 V, 85 C | <= 2 uA | not measured yet | - |
| half supply in standby | worst pattern | >= 1.3 V | 3.9 mV (collapsed standby point) | standby |
| power-up to READY | 1 us ramp | <= 5 us (stretch) | 1.243 us, words 0 and 15 right | powerup |
| column periphery at the window's floor | 1.35 V half | - | SA 2.94 ns after clk, restore 0.57 ns, 0.95 pC a cycle | col_rw13 |
| column periphery at the floor, slow corner | ss, 1.3 V half, -40 C | - | SA 4.10 ns, restore 0.71 ns, errors 0 | col_rw13 at ss |

## Changes from the published design ("SRAM Voltage Stacking")

| change | why |
|---|---|
| one read-write port instead of two read ports and one write port | a line buffer reads or writes one word a cycle; one port halves the bitlines and the periphery |
| 1.8 V devices, top-half NMOS in deep n-well | SKY130's core devices; each half runs at 1.41-1.91 V, and the top half's p-well must sit on VMID |
| the 6T cell drawn under ordinary logic rules | SKY130's open kit has no foundry bit cell for this flow; logic rules keep it drawable and checkable |
| current-latch sense amplifiers, outputs strobed by a replica SA | with pfet |Vt| near 1 V at the 1.3 V floor the losing output dips through a shifter's trip point; the strobe passes the winner only |
| capacitor-coupled level shifters on cap_mim_m3_1 with a cross-coupled keeper | the DC offset between domains (up to 1.95 V) sits across the MIM, and one cell serves all four crossings |
| MIM-over-MOS decoupling on the mid-rail, split across the two halves | no regulator holds VMID: its settling and ripple are set by the decap and the halves' conductance |
| dual-rail return-to-zero write data and read pulses | the charge of a cycle does not depend on the data, so the mid-rail holds with one half's data toggling |

## Curves

Made by `tools/plots.py` (`make plots PLOTS="wake powerup"`; generated files, committed with their generator) from this landing's
typical-corner runs, schematic:

- `img/wake.png`: run A of the pattern bench: standby entry, wake and the first reads; VMID falls
  to about 1.05 V after STANDBY is entered, and the first reads of bits 0-7 fail.
- `img/powerup.png`: the powerup bench: VSTACK's 1 us ramp, VMID, READY at 1.243 us, Q0.

The mid-rail and stack-current curve (`tools/plots.py ... midrail`) waits for a completed
midrail run.

![wake](img/wake.png)
![powerup](img/powerup.png)
