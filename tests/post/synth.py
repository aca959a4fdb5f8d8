"""Synthetic macro bench runs: waveform files as the benches' wrdata writes them, with known figures."""
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import stim  # noqa: E402

VCORE = 1.8
VSTACK = 3.3
EDGE = 0.1          # ns, every synthetic edge; a level is crossed half way, at the edge's time
COLUMNS = ["time", "v(CLK)", "v(SLEEP)", "v(READY)", "v(VMID)", "v(VSTACK)", "v(VCORE)", "i(vstk)"] \
    + [f"v(Q{b})" for b in range(16)]

# a deck with one bench switch on a node that the circuit has
RUN_SP = """* synthetic run
vx a 0 1
rx a 0 1k
vh vh 0 1
shold_vmid a vh hctl 0 swhold
vhctl hctl 0 0
.model swhold sw vt=0.5 vh=0 ron=10 roff=1e14
.end
"""


class Pwl:
    """A piecewise-linear signal from its first value and later steps, in time order."""

    def __init__(self, v0):
        self.pts = [(0.0, v0)]

    def step(self, t, v, ramp=EDGE):
        self.pts += [(t - ramp / 2, self.pts[-1][1]), (t + ramp / 2, v)]

    def to(self, t, v):
        """A straight line from the last point to v at t."""
        self.pts.append((t, v))

    def at(self, t):
        x, y = zip(*self.pts)
        return np.interp(t, x, y)


def clock(seq):
    c = Pwl(0.0)
    for t0, per, _ in seq.cycles:
        c.step(t0, VCORE)
        c.step(t0 + per / 2, 0.0)
    return c


def q_pins(seq, delay=None, wrong=(), reset=(), glitch=None, level=None):
    """Q pins: each read's value from its edge plus delay(k, b) ns (3 ns unless given), bits in
    `wrong` (k, b) left at the other value, every pin to 0 at 5 ns after the edges of `reset`
    cycles (the FORCE of a wake), and glitch {(k, b): (t1, t2)} crossing at t1 and t2 before the
    delay's crossing, and level {(k, b): v} at v from the delay until just after the read's
    sampling point (0.5 ns before the next edge)."""
    delay = delay or {}
    glitch = glitch or {}
    level = level or {}
    events = [(seq.cycles[k][0], "r", k, word, expect) for k, word, expect in seq.reads]
    events += [(seq.cycles[k][0] + 5.0, "0", k, 0, 0) for k in reset]
    events.sort()
    pins = []
    for b in range(16):
        p, cur = Pwl(0.0), 0
        for te, kind, k, _, expect in events:
            if kind == "0":
                if cur:
                    p.step(te, 0.0)
                cur = 0
                continue
            want = ((expect >> b) & 1) ^ ((k, b) in wrong)
            if (k, b) in glitch:
                t1, t2 = glitch[(k, b)]
                p.step(te + t1, VCORE * (1 - cur))
                p.step(te + t2, VCORE * cur)
            if (k, b) in level:
                p.step(te + delay.get((k, b), 3.0), level[(k, b)])
                p.step(te + seq.cycles[k][1] - 0.3, VCORE * want)
            elif want != cur:
                p.step(te + delay.get((k, b), 3.0), VCORE * want)
            cur = want
        pins.append(p)
    return pins


def write(path, sig, t_end, columns=COLUMNS):
    """The signals at every knot of any of them, to t_end ns, as wrdata writes them with
    wr_singlescale and wr_vecnames: a row of names, then rows of values, time in seconds."""
    knots = sorted({t for s in sig.values() for t, _ in s.pts if 0 <= t <= t_end} | {0.0, t_end})
    t = np.array(knots)
    cols = [t * 1e-9] + [sig[n].at(t) for n in columns[1:]]
    rows = np.column_stack(cols)
    with open(path, "w") as f:
        f.write("".join(f" {n:<15}" for n in columns) + "\n")
        for r in rows:
            f.write("".join(f"{x: .8e} " for x in r) + "\n")


def run_dir(path, log=""):
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "run.sp"), "w") as f:
        f.write(RUN_SP)
    with open(os.path.join(path, "run.log"), "w") as f:
        f.write(log or "Total analysis time (seconds) = 12.5\n")


def t_end(seq):
    return seq.cycles[-1][0] + seq.cycles[-1][1] + 1.0
