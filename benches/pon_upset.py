#!/usr/bin/env python3
"""Figures of the pon upset bench (python3 benches/pon_upset.py, as signoff's post)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "post"))
import macro  # noqa: E402
from macro import crossings, fail, load, stim, value_at  # noqa: E402

import numpy as np  # noqa: E402

PONT = "v(xdut.xcore.pont)"
VHG = "v(xdut.xcore.xht.vhg)"


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    macro.cosim_check(run_dir)
    macro.hold_check(run_dir)
    seq = stim.pon_upset()
    path = os.path.join(run_dir, "pon_upset.dat")
    w = load(path, macro.RAILS + macro.Q + [PONT, VHG])
    r = macro.Run(path, seq)
    t, vmid, vstk = r.t, w["v(vmid)"], w["v(vstack)"]
    pont = w[PONT] - vmid
    vhg = w[VHG] - vmid
    top = vstk - vmid
    # the pulse's start, and the top half's pon and gated rail after it
    t_up = seq.cycles[seq.marks["upset"]][0] + stim.UPSET_LAG
    k_after = seq.marks["after_upset"]
    t_read = r.edge(k_after)
    if not t[0] < t_up < t_read < t[-1]:
        fail("the pulse or the first read after it is outside the run")
    sel = (t >= t_up) & (t <= t_read)
    flipped = int(np.any(pont[sel] < 0.5 * top[sel]))
    def back(v, frac):
        """ns from the pulse to v's last rise through frac of the half; None if it ends below."""
        tt = t[t >= t_up]
        vv = (v - frac * top)[t >= t_up]
        below = np.nonzero(vv < 0)[0]
        if len(below) == 0:
            return 0.0
        j = below[-1]
        if j == len(vv) - 1:
            return None
        return float(tt[j + 1] - t_up)
    t_pon = back(pont, 0.9)
    t_vhg = back(vhg, 0.95)
    # every read of the sequence, and READY through the accesses
    errors = 0
    for k, word, expect in seq.reads:
        ts = r.edge(k) + seq.cycles[k][1] - 0.5
        for b in range(16):
            v = value_at(t, r.q[b], ts)
            bit = (expect >> b) & 1
            if (bit and v < 0.8 * r.vcore) or (not bit and v > 0.2 * r.vcore):
                errors += 1
    ready_ok = 1
    for k in range(seq.marks["first_access"], len(seq.cycles) - 1):
        if value_at(t, w["v(ready)"], r.edge(k) - 0.2) < 0.8 * r.vcore:
            ready_ok = 0
    print(f"bit_errors = {errors}")
    print(f"ready_ok = {ready_ok}")
    print(f"pon_flipped = {flipped}")
    print(f"pon_min_v = {float(np.min(pont[sel])):.4f}")
    print(f"pon_back = {0 if t_pon is None else 1}")
    print(f"vhg_back = {0 if t_vhg is None else 1}")
    if t_pon is not None:
        print(f"t_pon_back_ns = {t_pon:.3f}")
    if t_vhg is not None:
        print(f"t_vhg_back_ns = {t_vhg:.3f}")
    print(f"vhg_at_read_v = {value_at(t, vhg, t_read):.4f}")


if __name__ == "__main__":
    main()
