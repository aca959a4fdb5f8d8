#!/usr/bin/env python3
"""The datasheet's model curves (python3 tools/model_plots.py RUN_DIR, the model bench's folder at tt)."""
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import dss_model  # noqa: E402

OUT = "doc/img"


def keys_to_int(p):
    """json turns the data keys 0 and 1 into strings; the model indexes them by number."""
    if isinstance(p, dict):
        return {(int(k) if k in ("0", "1") else k): keys_to_int(v) for k, v in p.items()}
    return p


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/s_model/spec/model/tt"
    path = os.path.join(run, "model.json")
    if not os.path.exists(path):
        sys.exit(f"model_plots: {path} is missing: run make model first")
    p = keys_to_int(json.load(open(path)))

    spread = dss_model.access_spread(p)
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.hist([t * 1e9 for t in spread["times"]], bins=40, color="0.3")
    ax.set_xlabel("read access, CLK to Q (ns)")
    ax.set_ylabel("bits")
    ax.set_title("model, tt: access of the 256 bits with the kit's mismatch"
                 + (f" (run {os.environ['RUN']})" if os.environ.get("RUN") else ""), fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "access_spread.png"), dpi=90)

    n, every = 1_000_000, 1000
    walk = dss_model.midrail_walk(p, n, every=every)
    half = p["vdd"] / 2
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot([i * every / 1e3 for i in range(len(walk["trace"]))],
            [100 * (v - half) / half for v in walk["trace"]], color="0.2", lw=0.6)
    ax.set_xlabel("random reads and writes (thousands)")
    ax.set_ylabel("VMID off VSTACK/2 (%)")
    ax.set_title("model, tt: mid-rail over a million random accesses"
                 + (f" (run {os.environ['RUN']})" if os.environ.get("RUN") else ""), fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "midrail_1m.png"), dpi=90)


if __name__ == "__main__":
    main()
