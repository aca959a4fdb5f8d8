#!/usr/bin/env python3
"""Currents of one half at rest at ff, by block, from make half-leak's device listing; --ic V and
--flips V write the deck's cell start and its count of flipped cells."""
import collections
import os
import re
import sys

if len(sys.argv) > 1 and sys.argv[1] in ("--ic", "--flips"):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import gen_array
    v = sys.argv[2]
    for half, cell, bit in gen_array.cells(gen_array.checker):
        if half != "b" or ".xhb." not in cell:
            continue                          # one half; its edge row-15 cell is in dss_slice
        cell = cell.replace("xdut.xcore.xhb.", "xh.")
        q, qb = (v, "0") if bit else ("0", v)
        if sys.argv[1] == "--ic":
            print(f".ic v({cell}.q)={q} v({cell}.qb)={qb}")
        else:
            print(f"let nflip = nflip + ((v({cell}.q)[$&iend] gt {float(v) / 2}) ne {int(bit)})")
    if sys.argv[1] == "--flips":
        print('echo "cells_flipped = $&nflip"')
    sys.exit(0)

txt = open("build/half_leak_devices.txt").read()
devs = []
for b in txt.split("BSIM4")[1:]:
    names = re.search(r"device\s+(.*)\n", b).group(1).split()
    cols = {k: re.search(rf"\n\s+{k}\s+(.*)\n", b).group(1).split() for k in ("id", "vgs", "vds")}
    for k, n in enumerate(names):
        devs.append((n, float(cols["id"][k]), float(cols["vgs"][k]), float(cols["vds"][k])))
if not devs:
    sys.exit("half_leak: no devices read")
blocks = collections.defaultdict(float)
count = collections.Counter()
for n, i, g, d in devs:
    blk = re.sub(r"\d+$", "", n.split(".")[2])
    blocks[blk] += 0.0
    if abs(d) > 0.5:
        blocks[blk] += abs(i)
        count[blk] += 1
for blk, i in sorted(blocks.items(), key=lambda x: -x[1]):
    print(f"leak_{blk.lstrip('x')}_ua = {i * 1e6:.3f}   ({count[blk]} devices off across the rail)")
print("largest:")
for n, i, g, d in sorted(devs, key=lambda x: -abs(x[1]))[:10]:
    print(f"  {n}: id {i * 1e6:.3f} uA, vgs {g:.3f} V, vds {d:.3f} V")
