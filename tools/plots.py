#!/usr/bin/env python3
"""The datasheet's bench curves (python3 tools/plots.py RUN_ROOT [wake] [access] [midrail] [powerup]).
RUN_ROOT holds the runs as s_BENCH/spec/BENCH/tt (make sim and the like) or as spec/BENCH/tt (one
signoff run, e.g. CI's build/signoff/dilstacksram); RUN names the run in the titles."""
import os
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import stim  # noqa: E402

ROOT = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
OUT = "doc/img"
RUN = os.environ.get("RUN", "")


def tag(bench):
    return f"{bench} bench, tt, schematic" + (f", run {RUN}" if RUN else "")


def find(bench, name):
    for path in (os.path.join(ROOT, "s_" + bench, "spec", bench, "tt", name),
                 os.path.join(ROOT, "spec", bench, "tt", name)):
        if os.path.exists(path):
            return path
    sys.exit(f"plots: no {name} under {ROOT}: run the {bench} bench at tt first")


def load(bench, name):
    path = find(bench, name)
    with open(path) as f:
        names = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    return {n.lower(): d[:, i] for i, n in enumerate(names)}


def wake():
    # the pattern bench's second wake: the top half low (the bench's switch set VMID before it)
    w = load("pattern", "pattern.dat")
    seq = stim.pattern()
    k = seq.marks["sleep_fall_cycle_2"]
    t0 = seq.cycles[k][0]
    t = w["time"] * 1e9
    sel = (t > t0 - 10) & (t < t0 + 110)
    fig, ax = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    t0 = t0 - 70          # from before STANDBY is entered
    sel = (t > t0) & (t < t0 + 190)
    ax[0].plot(t[sel] - t0, w["v(clk)"][sel], lw=0.8, label="CLK")
    ax[0].plot(t[sel] - t0, w["v(sleep)"][sel], lw=1.2, label="SLEEP")
    ax[0].plot(t[sel] - t0, w["v(ready)"][sel], lw=1.2, label="READY")
    ax[0].legend(loc="right", fontsize=7)
    ax[0].set_ylabel("V")
    for b in (0, 7, 8, 15):
        ax[1].plot(t[sel] - t0, w[f"v(q{b})"][sel], lw=1, label=f"Q{b}")
    ax[1].legend(loc="right", fontsize=7)
    ax[1].set_ylabel("V")
    ax[2].plot(t[sel] - t0, w["v(vmid)"][sel], label="VMID")
    ax[2].plot(t[sel] - t0, (w["v(vstack)"] / 2)[sel], "--", lw=0.8, label="VSTACK/2")
    ax[2].legend(loc="right", fontsize=7)
    ax[2].set_ylabel("V")
    ax[2].set_xlabel("ns (0: 70 ns before the edge before SLEEP falls)")
    fig.suptitle("Wake with the top half low and the first reads "
                 f"({tag('pattern')}, second wake)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "wake.png"), dpi=90)


def midrail():
    w = load("midrail", "midrail.dat")
    t = w["time"] * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    dev = (w["v(vmid)"] - w["v(vstack)"] / 2) / (w["v(vstack)"] / 2) * 100
    ax[0].plot(t, dev, lw=0.8)
    for y in (-10, 10):
        ax[0].axhline(y, color="r", lw=0.8, ls="--")
    ax[0].set_ylabel("VMID off VSTACK/2, %")
    i = -w["i(vstk)"] * 1e6
    n = max(1, int(len(t) / 400))
    ax[1].plot(t, i, lw=0.3, color="0.6")
    # mean over each 40 ns read-write pair
    edges = np.arange(t[0], t[-1], 0.04)
    mids, means = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        s = (t >= a) & (t < b)
        if np.count_nonzero(s) > 2:
            mids.append((a + b) / 2)
            means.append(np.trapezoid(i[s], t[s]) / (t[s][-1] - t[s][0]))
    ax[1].plot(mids, means, color="k", lw=1, label="mean per 40 ns")
    ax[1].axhline(120, color="r", lw=0.8, ls="--")
    ax[1].set_ylim(-50, 400)
    ax[1].set_ylabel("stack current, uA")
    ax[1].set_xlabel("us")
    ax[1].legend(fontsize=7)
    fig.suptitle("Mid-rail and stack current, reads and writes alternating "
                 f"({tag('midrail')})", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "midrail.png"), dpi=90)
    del n


def powerup():
    w = load("powerup", "powerup.dat")
    t = w["time"] * 1e6
    fig, ax = plt.subplots(figsize=(7, 3.4))
    ax.plot(t, w["v(vstack)"], label="VSTACK")
    ax.plot(t, w["v(vmid)"], label="bottom half (VMID)")
    ax.plot(t, w["v(vstack)"] - w["v(vmid)"], label="top half (VSTACK - VMID)")
    ax.axhline(1.95, color="r", lw=0.8, ls="--", label="1.95 V")
    ax.plot(t, w["v(ready)"], lw=0.8, label="READY")
    ax.plot(t, w["v(q0)"], lw=0.8, label="Q0")
    ax.set_xlabel("us")
    ax.set_ylabel("V")
    ax.legend(fontsize=7, ncol=2)
    ax.set_title(f"Cold power-up, 1 us stack ramp ({tag('powerup')})", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "powerup.png"), dpi=90)


def access():
    # every word's first read after the first wake, each bit that moves Q: word 0's zeros leave Q
    # at 0 after FORCE, so 248 of the 256 bits
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
    import macro  # noqa: E402
    seq = stim.pattern()
    r = macro.Run(find("pattern", "pattern.dat"), seq)
    k0 = seq.marks["wake_first_read"]
    prev = None
    pts = []
    for k, word, expect in seq.reads[:16]:
        te = r.edge(k)
        ts = te + seq.cycles[k][1] - 0.5
        for b in range(16):
            c = [x for x in macro.crossings(r.t, r.q[b], r.half) if te < x < ts]
            moved = (expect >> b) & 1 if k == k0 else ((prev ^ expect) >> b) & 1
            if moved and c:
                pts.append((word, b, c[-1] - te))
        prev = expect
    fig, ax = plt.subplots(figsize=(7, 3.2))
    for lo, hi, name in ((0, 8, "bottom half"), (8, 16, "top half")):
        sel = [(w * 16 + b, a) for w, b, a in pts if lo <= b < hi]
        ax.plot([x for x, _ in sel], [a for _, a in sel], ".", ms=4, label=name)
    ax.axhline(6, color="r", lw=0.8, ls="--", label="6 ns")
    ax.set_ylim(0, 6.5)
    ax.set_xlabel("word x 16 + bit")
    ax.set_ylabel("CLK to Q at VCORE/2, ns")
    ax.legend(fontsize=7)
    ax.set_title(f"Read access by bit, each word's first read after wake, {len(pts)} of 256 bits "
                 f"({tag('pattern')})", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "access.png"), dpi=90)
    print(f"access: {len(pts)} bits, {min(a for *_, a in pts):.3f}-{max(a for *_, a in pts):.3f} ns")


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    chosen = sys.argv[2:] or ["wake", "access", "midrail", "powerup"]
    for name in chosen:
        {"wake": wake, "access": access, "midrail": midrail, "powerup": powerup}[name]()
    print(f"plots written to {OUT}/")
