# dilstacksram datasheet

256-bit (16 x 16) voltage-stacked SRAM macro, SKY130, 1.8 V devices. One read-write port, 50 MHz,
retention standby with the halves stacked, no regulator on the mid-rail.

Every figure here names its run and comes from the **schematic** (xschem leaf netlists, the SPICE
levels of `macro/`, estimated wire loads, junction areas) with the drawn slice as its extraction,
at the corner named, except those marked as the model's. Limits are the specification's.

## Pins

| pin | dir | rail | meaning |
|---|---|---|---|
| CLK | in | VCORE | clock, 50 MHz; rising edge registers the pins and starts an access |
| CEN, WEN | in | VCORE | access enable, write enable, active low, registered at CLK rise |
| A[3:0] | in | VCORE | word address |
| D[15:0] | in | VCORE | write data |
| Q[15:0] | out | VCORE | read data, held until the next read |
| SLEEP | in | VCORE | 1: retention standby; 0: wake; registered at CLK rise |
| RST_N | in | VCORE | power-on reset, asynchronous assert; acts on the halves at once while CLK is low, else at the next CLK fall |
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
  time during the VSTACK ramp. Through SETTLE every half-facing input pulses high in each cycle's
  first phase, which sets the up-shifter keepers to rest as the halves power; no access starts.
- Standby: half clocks low, every up-shifter input at rest; pin activity reaches no half; the cells
  retain at the half voltage. Each half's row decoder and timer are cut from its rail by a
  standard-Vt header, their outputs clamped to rest, from the first CLK fall in STANDBY until the
  fall inside FORCE at wake (the controller's pon); the gated rail is back within 7.4 ns at ss.

Timing of a read and of a wake (50 MHz; t_acc is the read access, 3.2-4.6 ns at tt by bit, the
model's stages in the README):

```
          E0        E1        E2        E3
CLK      _|‾‾‾‾|____|‾‾‾‾|____|‾‾‾‾|____|‾‾‾‾|____
A, WEN   =X=======X=========X=========X===   set up before each edge
Q (read at E1)      ---------<  t_acc  >Q valid until the next read

SLEEP    ‾‾|_________________________________   registered at E0
state    STANDBY | FORCE   | SETTLE  | READY
READY    _____________________|‾‾‾‾‾‾‾‾‾‾‾‾‾   first access accepted at E2
```

## Characteristics

The characteristics, each with its run and its source (schematic with wire loads by net class, and
the extracted slice), are the README's results; the figures here are from the clean-clone CI run
ci16 (commit e5e8615). Limits are the specification's.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| bit errors, pattern bench (both wakes) | 0 | 0 | 0 | 0 | 0 | 0 |
| read access, worst bit | 3.852 ns | 5.126 ns | 3.147 ns | 4.076 ns | 4.104 ns | 6 ns |
| wake, SLEEP falling to the first read | 64.06 ns | 65.84 ns | 63.01 ns | 64.69 ns | 64.07 ns | 100 ns |
| mid-rail off VSTACK/2 from 1 us after wake | 0.928 % | 0.968 % | 0.899 % | 0.748 % | 1.340 % | 10 % |
| stack current, reads and writes at 50 MHz | 98.00 uA | 98.74 uA | 133.45 uA | 55.69 uA | 208.86 uA | 120 uA at tt |
| highest half voltage, power-up | 1.773 V | 1.678 V | 1.876 V | 1.591 V | 1.862 V | 1.95 V (design review R7) |
| highest half voltage, midrail from wake | 1.850 V | 1.749 V | 1.862 V | 1.748 V | 1.839 V | 1.95 V |
| power-up, ramp start to READY | 1.2436 us | 1.2437 us | 1.2435 us | 1.2435 us | 1.2436 us | 5 us |
| standby: lowest half | 1.608 V | no figure (1.563 V, run sb9_ss) | 1.681 V | no figure | 1.728 V | 1.3 V |
| standby: highest half | 1.692 V | (1.572 V, run sb9_ss) | 1.784 V | | 1.737 V | 1.95 V |
| standby: stack current | | | 0.151 uA | | 0.235 uA | 2 uA at ff |

Open, on `signoff/pending`: standby at ss and sf timed out in run ci16 (the ss figure in brackets
is from the bench with its drift test mended, run sb9_ss, `signoff sim`).

## Model figures

From the model (`model/`), its parameters from block runs at the corner (run ci13 at tt; the
README's model section gives the stages and the other corners):

| figure (model, tt) | value |
|---|---|
| read access, worst bit | 3.487 ns (3.552 ns on the core's transistors, VMID held: 1.84 %) |
| access over the 256 bits with the kit's mismatch | mean 3.483 ns, sigma 9.5 ps, worst 3.487 ns, 0 bits wrong |
| sense-amplifier offset, untrimmed | sigma 16.65 mV, against a bitline split of 1,650 mV at the strobe |
| mid-rail over a million random reads and writes | within 1.087 % of VSTACK/2 |
| later work: 64 words, split at the strobe | 544 mV with the present timer |
| later work: mid-rail, 2 levels of 64 words | within 1.073 % |
| later work: mid-rail, 4 levels of 16 or 64 words | within 1.111 % |

Stacking, measured on the core at tt (run sr1, schematic): 70.07 uA from VSTACK at 3.3 V against
139.66 uA for the same halves on one 1.65 V rail, a ratio of 1.993 at equal power.

![access over the 256 bits](img/access_spread.png)
![mid-rail over a million accesses](img/midrail_1m.png)

`img/access_spread.png` and `img/midrail_1m.png` are made by `tools/model_plots.py` (`make model`,
then `make model-plots`; generated files, committed with their generator) from run ci11's fitted
parameters, before the redraw; they are not remade from run ci13 here (matplotlib is not
installed on this machine; the next issue's curves).

## Changes from the published design ("SRAM Voltage Stacking")

| change | why |
|---|---|
| one read-write port instead of two read ports and one write port | a line buffer reads or writes one word a cycle; one port halves the bitlines and the periphery |
| 1.8 V devices, top-half NMOS in deep n-well | SKY130's core devices; each half runs at 1.41-1.91 V, and the top half's p-well must sit on VMID |
| the 6T cell drawn under ordinary logic rules | SKY130's open kit has no foundry bit cell for this flow; logic rules keep it drawable and checkable |
| current-latch sense amplifiers, outputs strobed by a replica SA | with pfet |Vt| near 1 V at the 1.3 V floor the losing output dips through a shifter's trip point; the strobe passes the winner only |
| capacitor-coupled level shifters on cap_mim_m3_1 with a cross-coupled keeper | the DC offset between domains (up to 1.95 V) sits across the MIM, and one cell serves all four crossings; the standby gate's pon enters the bottom half, which shares VSS with the core rail, through a static shifter instead, since a keeper there can power up on |
| MIM-over-MOS decoupling on the mid-rail, split three to one across the two halves | no regulator holds VMID: its settling and ripple are set by the decap and the halves' conductance; the shifters' MIMs sit on VMID's bottom side, so the top takes more of the decap and a supply ramp divides at the middle |
| dual-rail return-to-zero write data and read pulses | the charge of a cycle does not depend on the data, so the mid-rail holds with one half's data toggling |

## Curves

Made by `tools/plots.py` (`make plots PLOT_ROOT=build/signoff/dilstacksram RUN=ci16`; generated
files, committed with their generator) from the typical-corner runs of the clean-clone CI run
ci16, schematic with the extracted slice; each names its run in its title:

- `img/wake.png`: the pattern bench's second wake, with the top half low: standby, SLEEP falling,
  READY, the first reads at Q, and VMID from the top-low edge toward VSTACK/2.
- `img/access.png`: the pattern bench's read access of every bit that moves Q on each word's first
  read after wake (248 of the 256: word 0's zeros leave Q at 0 after FORCE), by half.
- `img/midrail.png`: the midrail bench: VMID's deviation from VSTACK/2 and the stack current,
  reads and writes alternating with the cells flipping, from the standby point to the end.
- `img/powerup.png`: the powerup bench: VSTACK's 1 us ramp, both halves' voltages against 1.95 V,
  READY and Q0.

![wake](img/wake.png)
![access](img/access.png)
![midrail](img/midrail.png)
![powerup](img/powerup.png)

- `img/slice.png`: the drawn stack-boundary slice (`make slice-png`, from `layout/dss_slice.tcl`):
  bit 7's column on the substrate, bit 8's column and shifters' half side in the deep n-well.

![slice](img/slice.png)
