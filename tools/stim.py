#!/usr/bin/env python3
"""Pin sequences of the macro benches, for the stimulus (python3 tools/stim.py) and the check."""
import os

PINS = ["CLK", "RST_N", "SLEEP", "CEN", "WEN", "A0", "A1", "A2", "A3"] + [f"D{i}" for i in range(16)]
T = 20.0            # ns, 50 MHz
T_PRE = 2.5         # ns, preamble clock (the controller only; the halves are gated off)
N_PRE = 12          # preamble cycles: 2 in reset, release, SETTLE 4 (inc/wake_pu4.sp), FORCE, READY, margin
T_START = 2.0       # ns, first rising edge (every pin low before it)
SLEEP_LAG = 0.5     # ns after a rising edge that SLEEP falls: the worst case for wake (R10)
RST_LAG = 3.0       # ns after a write's edge that RST_N falls in r9: the wordline is high


def checker(word):
    return sum(((word + b) % 2) << b for b in range(16))


class Seq:
    """A list of cycles; each cycle registers the pin values given for it at its rising edge."""

    def __init__(self):
        self.cycles = []      # (t_edge, period, pins dict)
        self.t = T_START
        self.marks = {}

    def cycle(self, period=T, **pins):
        self.cycles.append((self.t, period, pins))
        self.t += period

    def mark(self, name):
        self.marks[name] = len(self.cycles)


def idle(**kw):
    p = dict(RST_N=1, SLEEP=0, CEN=1, WEN=1, A=0, D=0)
    p.update(kw)
    return p


def preamble(s, sleep_after=True):
    """Reset, power-up to READY at T_PRE, then SLEEP registered: the controller in STANDBY."""
    for k in range(N_PRE):
        s.cycle(T_PRE, **idle(RST_N=0 if k < 2 else 1))
    s.cycle(T_PRE, **idle(SLEEP=1))          # SLEEP registered: READY -> STANDBY
    s.cycle(T_PRE, **idle(SLEEP=1))


def standby_activity(s, n=1):
    """STANDBY at 50 MHz with pin activity that must reach no half: writes of 0x5A5A."""
    for k in range(n):
        s.cycle(**idle(SLEEP=1, CEN=0, WEN=0, A=k, D=0x5A5A))


def wake(s, tag=""):
    """SLEEP falls SLEEP_LAG after edge E-1; E0 registers it (-> FORCE); E1 ends FORCE with a
    write of all ones to word 0 that READY low must refuse (-> SETTLE); E2 accepts the first read.
    A second wake in one sequence marks its cycles with a tag."""
    s.mark("sleep_fall_cycle" + tag)          # SLEEP falls in this cycle, SLEEP_LAG after its edge
    s.cycle(**idle(SLEEP=1))                  # E-1
    s.cycle(**idle())                         # E0: SLEEP=0 registered
    s.mark("ignored_write" + tag)
    s.cycle(**idle(CEN=0, WEN=0, A=0, D=0xFFFF))  # E1: READY is low: ignored
    s.mark("wake_first_read" + tag)


def read(s, word, expect):
    s.cycle(**idle(CEN=0, WEN=1, A=word))
    s.reads.append((len(s.cycles) - 1, word, expect))


def write(s, word, data):
    s.cycle(**idle(CEN=0, WEN=0, A=word, D=data))


N_ACCESS = 4        # reads after pattern's inverse write that give t_access_ns
N_FORCE = 3         # STANDBY cycles of pattern's second standby, in which the bench moves VMID


def pattern():
    """One transient, two wakes (the second review, case 2). The first from the standby point with
    the bottom half low (design review R8): read all (the checkerboard held through standby),
    write the inverse, read four words (the access reads: each changes all 16 bits). Then back to
    STANDBY, where the bench takes VMID to the window's other edge (top half low) between the
    marks force_start and force_end, and the second wake with its first read of every word (the
    inverse, held through the second standby). Left out for the CI budget (design review R12):
    the architecture's read of all words after the inverse is written (the second wake's read
    covers every word), and its closing write of the checkerboard and read. Every cell is read
    holding both values and written once."""
    s = Seq()
    s.reads = []
    preamble(s)
    standby_activity(s, 1)
    wake(s)
    mem = {w: checker(w) for w in range(16)}
    for w in range(16):
        read(s, w, mem[w])
    for w in range(16):
        mem[w] = checker(w) ^ 0xFFFF
        write(s, w, mem[w])
    s.mark("access_reads")                    # the reads that give t_access_ns
    for w in range(1, N_ACCESS + 1):          # word 0's inverse equals word 15's checkerboard,
        read(s, w, mem[w])                    # so from word 1 every read changes all 16 bits
    s.mark("second_sleep")
    s.cycle(**idle(SLEEP=1))                  # SLEEP registered: READY -> STANDBY
    s.cycle(**idle(SLEEP=1))                  # run falls at this cycle's fall at the latest
    s.mark("force_start")
    for _ in range(N_FORCE):
        s.cycle(**idle(SLEEP=1))
    s.mark("force_end")
    wake(s, "_2")
    for w in range(16):
        read(s, w, mem[w])
    s.cycle(**idle())
    return s


def midrail(flip_low_us=1.2, flip_high_us=0.4):
    """Reads and writes alternating. Each write to a word inverts one byte of what it holds, so
    cells flip on every write (the second design review, case 1): first the low byte (bits 0-7,
    the bottom half), then the high byte (the top half). D[7:0] also toggles on every cycle,
    reads included, while the high byte is static; then the other way round."""
    s = Seq()
    s.reads = []
    preamble(s)
    standby_activity(s, 1)
    wake(s)
    mem = {w: checker(w) for w in range(16)}
    s.mark("flip_low")
    for mask, dur in ((0x00FF, flip_low_us), (0xFF00, flip_high_us)):
        n_pairs = int(round(dur * 1000 / (2 * T)))
        for k in range(n_pairs):
            w = k % 16
            mem[w] ^= mask
            write(s, w, mem[w])
            # the read's D pins carry the toggling byte inverted (no effect on the memory)
            s.cycle(**idle(CEN=0, WEN=1, A=w, D=mem[w] ^ mask))
            s.reads.append((len(s.cycles) - 1, w, mem[w]))
        s.mark("flip_high" if mask == 0x00FF else "end")
    s.cycle(**idle())
    return s


def vectors(s):
    """d_source lines: time (s) and one value a pin, CLK included; SLEEP falls SLEEP_LAG after
    the edge of the marked cycle."""
    lines = ["* GENERATED by tools/stim.py -- do not edit; change the script and rerun it.",
             "* time " + " ".join(PINS)]
    prev = None
    sleep_falls = {v for m, v in s.marks.items() if m.startswith("sleep_fall_cycle")}
    rst_fall = s.marks.get("rst_fall_cycle")

    def emit(t, vals):
        lines.append("%.4gn " % t + " ".join(f"{v}s" for v in vals))

    for k, (t0, per, p) in enumerate(s.cycles):
        nxt = s.cycles[k + 1][2] if k + 1 < len(s.cycles) else p
        # the pins this edge registers were set at the previous fall; CLK rises now
        a, d = p["A"], p["D"]
        base = [p["RST_N"], p["SLEEP"], p["CEN"], p["WEN"]] + [(a >> i) & 1 for i in range(4)] \
            + [(d >> i) & 1 for i in range(16)]
        if k == 0:
            emit(0.0, [0] + base)   # nothing moves before the first edge
        emit(t0, [1] + base)
        if k in sleep_falls:
            base2 = list(base)
            base2[1] = 0
            emit(t0 + SLEEP_LAG, [1] + base2)
        if k == rst_fall:
            base[0] = 0
            emit(t0 + RST_LAG, [1] + base)
        # at the fall, the next cycle's pins
        a, d = nxt["A"], nxt["D"]
        nb = [nxt["RST_N"], nxt["SLEEP"], nxt["CEN"], nxt["WEN"]] + [(a >> i) & 1 for i in range(4)] \
            + [(d >> i) & 1 for i in range(16)]
        if k in sleep_falls:
            nb[1] = 0
        emit(t0 + per / 2, [0] + nb)
    return "\n".join(lines) + "\n"


def standby(n=10):
    """Retention standby for the stack-rail current: the controller held in reset, which puts
    every half-facing signal at the same rest as STANDBY (half clock low, up-shifter inputs low);
    CLK runs and the pins write 0x5A5A and its inverse, which must reach no half."""
    s = Seq()
    s.reads = []
    for k in range(n):
        s.cycle(**idle(RST_N=0, SLEEP=1, CEN=0, WEN=0, A=k % 16, D=0x5A5A if k % 2 else 0xA5A5))
    return s


PU_W0, PU_W15 = 0xA5C3, 0x5A3C     # complementary words, at addresses differing in every bit


def powerup_start(n_ready):
    """RST_N low for the first cycle, idle to cycle n_ready, then words 0 and 15 written."""
    s = Seq()
    s.reads = []
    s.cycle(**idle(RST_N=0))
    for k in range(1, n_ready):
        s.cycle(**idle())
    s.mark("first_access")
    write(s, 0, PU_W0)
    write(s, 15, PU_W15)
    return s


def powerup(n_ready=64):
    """Cold power-up (design review R6): VSTACK ramps over 1 us from the bench's start, RST_N is
    released at the ramp's start, CLK runs at 50 MHz throughout. SETTLE counts 60 cycles, then
    FORCE; READY rises a cycle before the first accepted edge. From cycle n_ready on: write words
    0 and 15 with complementary data, read both."""
    s = powerup_start(n_ready)
    read(s, 0, PU_W0)
    read(s, 15, PU_W15)
    s.cycle(**idle())
    return s


UPSET_LAG = 12.0    # ns after the marked cycle's edge that the bench's upset pulse starts (CLK low)
UPSET_I = 300e-6    # A, the pulse's top: 1 ns, 0.1 ns edges, 300 fC


def pon_upset(n_ready=64):
    """The top half's pon upset in READY (design review M3, V2): powerup's start, words 0 and 15
    written, then a current pulse into the node that holds the top half's pon, in CLK's low half
    of an idle cycle; an idle cycle, words 0 and 15 read, written with their inverses, read."""
    s = powerup_start(n_ready)
    s.mark("upset")
    s.cycle(**idle())
    s.cycle(**idle())
    s.mark("after_upset")
    read(s, 0, PU_W0)
    read(s, 15, PU_W15)
    write(s, 0, PU_W0 ^ 0xFFFF)
    write(s, 15, PU_W15 ^ 0xFFFF)
    read(s, 0, PU_W0 ^ 0xFFFF)
    read(s, 15, PU_W15 ^ 0xFFFF)
    s.cycle(**idle())
    return s


def upset_pulse(s):
    """The upset bench's pulse: subcircuit upset_pulse from its node a into its node b."""
    t0 = s.cycles[s.marks["upset"]][0] + UPSET_LAG
    pts = [(0, 0), (t0, 0), (t0 + 0.1, UPSET_I), (t0 + 1.1, UPSET_I), (t0 + 1.2, 0)]
    pwl = " ".join(f"{t:.6g}n {i:.4g}" if t else f"0 {i}" for t, i in pts)
    return ("* GENERATED by tools/stim.py -- do not edit; change the script and rerun it.\n"
            f"* pon_upset: {UPSET_I * 1e6:.0f} uA for 1 ns from a into b, {UPSET_LAG:g} ns after the edge"
            f" of cycle {s.marks['upset']}\n"
            ".subckt upset_pulse a b\n"
            f"iup a b pwl({pwl})\n"
            ".ends upset_pulse\n")


R9_WORD = 6


def node(inst, n):
    import gen_array
    return gen_array.node(inst, n)


def cell_words():
    """(cell path, word, bit) of every cell of the macro, from tools/gen_array.py."""
    import gen_array
    return [(c, rb[0], rb[1]) for _, c, rb in gen_array.cells(lambda r, b: (r, b))]


def r9():
    """RST_N asserted in the middle of a write (design review R9): after wake, word 5 is written
    whole, then word 6 with RST_N falling RST_LAG after that write's edge and held low after it.
    The access in flight must complete: no cell but word 6's changes and READY falls."""
    s = Seq()
    s.reads = []
    preamble(s)
    standby_activity(s, 1)
    wake(s)
    s.mem = {w: checker(w) for w in range(16)}
    s.mem[5] ^= 0xFFFF
    write(s, 5, s.mem[5])
    s.mark("rst_fall_cycle")
    write(s, R9_WORD, checker(R9_WORD) ^ 0xFFFF)
    for _ in range(3):
        s.cycle(**idle(RST_N=0))
    return s


SEQUENCES = {"pattern": pattern, "midrail": midrail, "standby": standby, "powerup": powerup,
             "r9": r9, "pon_upset": pon_upset}

def force_switch(s, name):
    """A bench's VMID switch (design review R8): closed from the start to the edge before SLEEP
    falls, so that the first wake starts with VMID at the window's edge ({vmid0}); in pattern,
    closed again from force_start to force_end onto the other edge ({vmid_top_low}). 1 ns edges."""
    e1 = s.cycles[s.marks["sleep_fall_cycle"]][0]
    ctl = [(0, 1), (e1 - 1, 1), (e1, 0)]
    src = "vforce vf 0 {vmid0}\n"
    if "force_start" in s.marks:
        t0 = s.cycles[s.marks["force_start"]][0]
        t1 = s.cycles[s.marks["force_end"]][0]
        ctl += [(t0, 0), (t0 + 1, 1), (t1 - 1, 1), (t1, 0)]
        src = (f"vforce vf 0 pwl(0 {{vmid0}} {t0 - 1:.4g}n {{vmid0}} {t0:.4g}n {{vmid_top_low}})\n")
    pts = " ".join(f"{t:.4g}n {v}" if t else f"0 {v}" for t, v in ctl)
    return ("* GENERATED by tools/stim.py -- do not edit; change the script and rerun it.\n"
            f"* {name}: the source and control of the bench's VMID switch (tools/stim.py, force_switch)\n"
            + src + f"vfctl fctl 0 pwl({pts})\n")


if __name__ == "__main__":
    os.makedirs("tests/cases", exist_ok=True)
    for name, fn in SEQUENCES.items():
        s = fn()
        open(f"tests/cases/{name}.vec", "w").write(vectors(s))
        print(f"tests/cases/{name}.vec: {len(s.cycles)} cycles, {s.t / 1000:.3f} us")
    open("benches/inc/pattern_force.sp", "w").write(force_switch(pattern(), "pattern"))
    open("benches/inc/midrail_force.sp", "w").write(force_switch(midrail(), "midrail"))
    open("benches/inc/r9_force.sp", "w").write(force_switch(r9(), "r9"))
    open("benches/inc/pon_upset_pulse.sp", "w").write(upset_pulse(pon_upset()))
    open("benches/inc/r9_save.sp", "w").write(
        "* GENERATED by tools/stim.py -- do not edit; change the script and rerun it.\n"
        "* r9: both nodes of every cell, saved\n"
        + "".join(f".save v({node(c, 'q')}) v({node(c, 'qb')})\n" for c, _, _ in cell_words()))
