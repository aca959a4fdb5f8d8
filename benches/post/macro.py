#!/usr/bin/env python3
"""Figures of the macro benches (python3 benches/post/macro.py BENCH, as signoff's post)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import stim  # noqa: E402
import holds  # noqa: E402

import numpy as np  # noqa: E402


def fail(msg):
    print(f"post: {msg}", file=sys.stderr)
    sys.exit(1)


def load(path, need=()):
    """A wrdata file (a row of names, time first, then rows of numbers) with the columns `need`."""
    if not os.path.exists(path):
        fail(f"{path} was not written: the simulation did not run to its end")
    with open(path) as f:
        names = [n.lower() for n in f.readline().split()]
    if not names or names[0] != "time":
        fail(f"{path}: its first row is not the names, time first")
    missing = [n for n in need if n not in names]
    if missing:
        fail(f"{path} has no column {' '.join(missing[:4])}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        fail(f"{path}: a row that is not {len(names)} numbers: {e}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        fail(f"{path}: {data.shape} does not match its {len(names)} columns")
    if not np.all(np.isfinite(data)):
        fail(f"{path}: a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) < 0):
        fail(f"{path}: time runs back")
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, v, level):
    """Times at which v crosses level (either way), by linear interpolation."""
    s = v - level
    idx = np.nonzero(np.signbit(s[:-1]) != np.signbit(s[1:]))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def value_at(t, v, when):
    return float(np.interp(when, t, v))


def powerup(seq, t, w, q, edge, vcore, half):
    rise = [x for x in crossings(t, w["v(ready)"], half)
            if np.interp(x + 0.05, t, w["v(ready)"]) > half]
    ok = 1
    if not rise:
        ok = 0
        print("post: READY never rose", file=sys.stderr)
    k_first = seq.marks["first_access"]
    for k in range(k_first, len(seq.cycles) - 1):
        if value_at(t, w["v(ready)"], edge(k) - 0.2) < 0.8 * vcore:
            ok = 0
            print(f"post: READY low at the access edge of cycle {k}", file=sys.stderr)
    errors = 0
    for k, word, expect in seq.reads:
        ts = edge(k) + seq.cycles[k][1] - 0.5
        for b in range(16):
            v = value_at(t, q[b], ts)
            bit = (expect >> b) & 1
            if (bit and v < 0.8 * vcore) or (not bit and v > 0.2 * vcore):
                errors += 1
    if errors:
        ok = 0
    print(f"bit_errors = {errors}")
    print(f"ready_ok = {ok}")
    if rise:
        print(f"t_ready_us = {rise[0] / 1000:.4f}")
    vmid, vstk = w["v(vmid)"], w["v(vstack)"]
    print(f"v_half_max_v = {max(np.max(vmid), np.max(vstk - vmid)):.4f}")


def reads_check(seq, t, q, edge, vcore, half, k_wakes, window=None, before=None):
    """Bit errors over the reads (those launched before cycle `before`, if given), the worst access
    over the reads that start inside `window` (t_from, t_to) in ns and each bit's, and for each wake
    (the cycle of its first read) the time that read is valid at Q."""
    errors = 0
    worst = (0.0, None)
    by_bit = {}
    prev = None
    first_valid = {}
    for k, word, expect in seq.reads:
        if before is not None and k >= before:
            break
        te = edge(k)
        ts = te + seq.cycles[k][1] - 0.5
        for b in range(16):
            v = value_at(t, q[b], ts)
            bit = (expect >> b) & 1
            if (bit and v < 0.8 * vcore) or (not bit and v > 0.2 * vcore):
                errors += 1
        # access: the last crossing, after the edge, of each bit that this read changes
        changed = [b for b in range(16) if prev is None or ((prev ^ expect) >> b) & 1]
        if k in k_wakes:
            changed = [b for b in range(16) if (expect >> b) & 1]   # Q starts at 0 after FORCE
        done = []
        for b in changed:
            c = [x for x in crossings(t, q[b], half) if te < x < ts]
            if c:
                done.append((c[-1] - te, b))
        if k in k_wakes and done:
            first_valid[k] = te + max(done)[0]
        if window is not None and window[0] <= te < window[1]:
            for d in done:
                if d[0] > worst[0]:
                    worst = d
                by_bit[d[1]] = max(by_bit.get(d[1], 0.0), d[0])
        prev = expect
    return errors, worst, first_valid, by_bit


RAILS = ["v(clk)", "v(sleep)", "v(ready)", "v(vmid)", "v(vstack)", "v(vcore)"]
Q = [f"v(q{b})" for b in range(16)]


class Run:
    """One transient's waveforms against the sequence."""

    def __init__(self, path, seq, t_stop=None, q=True):
        w = load(path, RAILS + (Q + ["i(vstk)"] if q else []))
        self.w, self.seq = w, seq
        self.t = t = w["time"] * 1e9                       # ns
        self.vcore = float(np.median(w["v(vcore)"]))
        self.half = self.vcore / 2
        t_end = t_stop if t_stop is not None else seq.cycles[-1][0] + seq.cycles[-1][1]
        if t[-1] < t_end - 1.0:
            fail(f"{path} ends at {t[-1]:.1f} ns, before the sequence's {t_end:.1f} ns")
        r = crossings(t, w["v(clk)"], self.half)
        self.clk_rise = r[np.interp(r + 0.05, t, w["v(clk)"]) > self.half]
        self.q = [w[n] for n in Q] if q else None

    def edge(self, k):
        """Measured CLK rise at the pin for cycle k (nearest to the planned one)."""
        t0 = self.seq.cycles[k][0]
        j = np.argmin(abs(self.clk_rise - t0))
        if abs(self.clk_rise[j] - t0) > 0.5:
            fail(f"no CLK rise near {t0:.2f} ns")
        return self.clk_rise[j]

    def sleep_fall(self, tag=""):
        k = self.seq.marks["sleep_fall_cycle" + tag]
        f = [x for x in crossings(self.t, self.w["v(sleep)"], self.half) if x > self.seq.cycles[k][0]]
        if not f:
            fail("SLEEP never fell")
        return f[0]

    def v_half_max(self, t_from, t_to=None):
        vmid, vstk = self.w["v(vmid)"], self.w["v(vstack)"]
        sel = (self.t >= t_from) & (self.t <= (t_to if t_to is not None else self.t[-1]))
        return max(np.max(vmid[sel]), np.max((vstk - vmid)[sel]))


# d_cosim's messages when the controller and ngspice part: the controller cannot step back, so an
# input or output event of the controller may have been lost
DESYNC = ("XSPICE time is behind vtime", "simulated event is in the past",
          "output scheduled with impossible delay", "Event queue overflow")


GATES = ["v(vmid)", "v(vstack)"] + [f"v(xdut.xcore.xh{h}.xpg.{n})" for h in "bt" for n in ("pd", "cn")]


def gates(seq, r, run_dir):
    """Each half's standby gate entered from READY through the controller: the header's gate (pd)
    and the clamps' gate (cn) as a percentage of the half, 1 ns before the access reads (READY)
    and 2 ns before the end of the second standby; 100 is off for the header and on for the
    clamps."""
    g = load(os.path.join(run_dir, "gates.dat"), GATES)
    t = g["time"] * 1e9
    for name, when in (("ready", r.edge(seq.marks["access_reads"]) - 1.0),
                       ("standby", r.edge(seq.marks["force_end"]) - 2.0)):
        vm, vs = value_at(t, g["v(vmid)"], when), value_at(t, g["v(vstack)"], when)
        for h, lo, hi in (("b", 0.0, vm), ("t", vm, vs)):
            for n in ("pd", "cn"):
                v = value_at(t, g[f"v(xdut.xcore.xh{h}.xpg.{n})"], when)
                print(f"gate_{n}_{h}_{name}_pct = {round((v - lo) / (hi - lo) * 100, 1) + 0.0:.1f}")


def cosim_check(run_dir):
    log = os.path.join(run_dir, "run.log")
    if not os.path.exists(log):
        fail(f"{log} is missing: the co-simulation cannot be checked")
    lines = open(log, errors="replace").read().splitlines()
    for i, line in enumerate(lines):
        for msg in DESYNC:
            if msg in line:
                fail(f"d_cosim: {line.strip()} {' '.join(x.strip() for x in lines[i + 1:i + 3])}")


def hold_check(run_dir):
    """Every bench switch of the start state on a node that the circuit has: one on a name that the
    netlist lacks makes a new, floating node and holds nothing."""
    try:
        n, missing = holds.check(run_dir)
    except holds.Unread as e:
        fail(f"the hold switches could not be checked: {e}")
    if missing:
        fail(f"{len(missing)} hold switches on no node of the circuit: {' '.join(missing[:6])}")
    print(f"holds = {n}")


def main():
    bench = sys.argv[1]
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    cosim_check(run_dir)
    hold_check(run_dir)
    if bench == "standby":
        return
    seq = stim.SEQUENCES[bench]()
    if bench == "powerup":
        r = Run(os.path.join(run_dir, "powerup.dat"), seq)
        powerup(seq, r.t, r.w, r.q, r.edge, r.vcore, r.half)
        cost(run_dir, r.t)
        return

    if bench == "r9":
        r9(seq, run_dir)
        return

    k_wake = seq.marks["wake_first_read"]
    r = Run(os.path.join(run_dir, f"{bench}.dat"), seq)
    if bench == "pattern":
        k_wake2 = seq.marks["wake_first_read_2"]
        # the bench's switch must have taken VMID to the top-low edge by the second wake
        t_f = r.edge(seq.marks["force_end"]) - 2.0
        v_f = value_at(r.t, r.w["v(vmid)"], t_f)
        v_top_low = min(float(np.median(r.w["v(vstack)"])) - 1.3, 1.95)
        print(f"vmid_second_standby_v = {v_f:.4f}")
        if abs(v_f - v_top_low) > 0.02:
            fail(f"VMID is {v_f:.3f} V at the end of the second standby, not {v_top_low:.3f} V")
        # access: the read of every word after the inverse is written, 0.64 us after the first
        # read (the architecture's 1 us, shortened with the sequence for the CI budget); how far
        # VMID still is from its settled value there is printed beside it
        t_acc = r.edge(seq.marks["access_reads"])
        window = (t_acc, r.edge(seq.marks["second_sleep"]))
        vm, vs = r.w["v(vmid)"], r.w["v(vstack)"]
        sel = (r.t >= t_acc) & (r.t < window[1])
        print(f"vmid_at_access_reads_pct = "
              f"{(value_at(r.t, vm, t_acc) - value_at(r.t, vs, t_acc) / 2) / value_at(r.t, vs, t_acc) * 200:.3f}")
        print(f"vmid_over_access_reads_pct = "
              f"{np.max(np.abs(vm[sel] - vs[sel] / 2) / (vs[sel] / 2)) * 100:.3f}")
        errors, worst, first, by_bit = reads_check(seq, r.t, r.q, r.edge, r.vcore, r.half,
                                                   {k_wake, k_wake2}, window)
        e_b, _, _, _ = reads_check(seq, r.t, r.q, r.edge, r.vcore, r.half, {k_wake},
                                before=k_wake2)
        print(f"bit_errors_bottom_low = {e_b}")
        print(f"bit_errors_top_low = {errors - e_b}")
        print(f"bit_errors = {errors}")
        for k, tag in ((k_wake, ""), (k_wake2, "_2")):
            if k not in first:
                fail(f"the first read after wake{tag or ' 1'} changed no bit at Q")
        w1 = first[k_wake] - r.sleep_fall()
        w2 = first[k_wake2] - r.sleep_fall("_2")
        if worst[1] is None:
            fail("no read in the access window changed a bit: no access time measured")
        print(f"t_access_ns = {worst[0]:.3f}")
        print(f"t_access_worst_bit = {worst[1]}")
        for b in range(16):
            if b not in by_bit:
                fail(f"bit {b} changed in no read of the access window: no access time measured")
            print(f"t_access_b{b}_ns = {by_bit[b]:.3f}")
        print(f"wake_bottom_low_ns = {w1:.2f}")
        print(f"wake_top_low_ns = {w2:.2f}")
        print(f"wake_ns = {max(w1, w2):.2f}")
        # the macro's own: from the first wake to the second standby (the bench sets the rest)
        print(f"v_half_max_v = {r.v_half_max(r.edge(k_wake), window[1]):.4f}")
        gates(seq, r, run_dir)
        cost(run_dir, r.t)
        return

    errors, _, _, _ = reads_check(seq, r.t, r.q, r.edge, r.vcore, r.half, {k_wake})
    print(f"bit_errors = {errors}")
    print(f"v_half_max_v = {r.v_half_max(r.edge(k_wake)):.4f}")

    if bench == "midrail":
        t, w = r.t, r.w
        vmid, vstk = w["v(vmid)"], w["v(vstack)"]
        t_from = r.edge(k_wake) + 1000.0
        sel = t >= t_from
        dev = np.max(np.abs(vmid[sel] - vstk[sel] / 2) / (vstk[sel] / 2)) * 100
        print(f"vmid_dev_pct = {dev:.3f}")
        # mean stack current over whole R/W pairs from wake + 1 us to the sequence's end
        k0 = next(k for k, c in enumerate(seq.cycles) if c[0] >= t_from - 1e-6)
        if (k0 - seq.marks["flip_low"]) % 2:
            k0 += 1
        k1 = seq.marks["end"]
        ta, tb = seq.cycles[k0][0], seq.cycles[k1][0]
        sel = (t >= ta) & (t <= tb)
        i = -w["i(vstk)"]
        i_mean = np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])
        print(f"i_stack_ua = {i_mean * 1e6:.3f}")
        for name, a, b in (("low", seq.marks["flip_low"], seq.marks["flip_high"]),
                           ("high", seq.marks["flip_high"], seq.marks["end"])):
            s2 = (t >= max(seq.cycles[a][0], t_from)) & (t <= seq.cycles[b][0])
            if np.any(s2):
                d2 = np.max(np.abs(vmid[s2] - vstk[s2] / 2) / (vstk[s2] / 2)) * 100
                print(f"vmid_dev_{name}_flip_pct = {d2:.3f}")
    cost(run_dir, r.t)


def r9(seq, run_dir):
    """RST_N mid-write (design review R9): READY falls within the cycle, every cell but the
    addressed word's holds what the sequence left in it, and the addressed word's cells end at
    full levels (the write in flight completed, or never started)."""
    r = Run(os.path.join(run_dir, "r9.dat"), seq, q=False)
    cells = load(os.path.join(run_dir, "r9_cells.dat"),
                 [stim.node(c, n) for c, _, _ in stim.cell_words() for n in ("q", "qb")])
    tc = cells["time"] * 1e9
    k = seq.marks["rst_fall_cycle"]
    t_end = seq.cycles[-1][0] + seq.cycles[-1][1] - 1.0
    ready_fell = int(value_at(r.t, r.w["v(ready)"], r.edge(k + 1) + 1.0) < r.half)
    vmid = value_at(r.t, r.w["v(vmid)"], t_end)
    vstk = value_at(r.t, r.w["v(vstack)"], t_end)
    changed = undecided = written = 0
    for cell, word, bit in stim.cell_words():
        d = value_at(tc, cells[stim.node(cell, "q")] - cells[stim.node(cell, "qb")], t_end)
        vhalf = vmid if ".xhb." in cell or cell.endswith("xcb") else vstk - vmid
        if word == stim.R9_WORD:
            if abs(d) < 0.5 * vhalf:
                undecided += 1
            elif (d > 0) != bool((seq.mem[word] >> bit) & 1):
                written += 1
        elif abs(d) < 0.5 * vhalf or (d > 0) != bool((seq.mem[word] >> bit) & 1):
            changed += 1
    print(f"ready_fell = {ready_fell}")
    print(f"other_cells_changed = {changed}")
    print(f"word_cells_undecided = {undecided}")
    print(f"word_bits_written = {written}")
    cost(run_dir, r.t)


def cost(run_dir, t):
    """ngspice's total analysis time of the run in seconds (sim_seconds), where its log gives it."""
    log = os.path.join(run_dir, "run.log")
    if not os.path.exists(log):
        return
    total = 0.0
    for line in open(log):
        if "Total analysis time" in line:
            try:
                total += float(line.split("=")[1].split()[0])
            except (IndexError, ValueError):
                continue
    if total:
        print(f"sim_seconds = {total:.0f}")


if __name__ == "__main__":
    main()
