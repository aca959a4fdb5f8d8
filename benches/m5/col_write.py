#!/usr/bin/env python3
"""col_write decks: col_rw's netlist with its writes measured, at two step controls.

python3 benches/m5/col_write.py writes benches/m5/col_write_sf.sp (trtol 1, reltol 1e-4, 5 ps
largest step) and benches/m5/col_write_loose.sp (the macro benches' control: trtol 7, 1 ns
largest step, chgtol 10 fC) from benches/cells/col_rw.inc.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
INC = os.path.join(ROOT, "benches", "cells", "col_rw.inc")

COLUMNS = range(8)
# write cycles of col_rw: cycle, row, value written to the even columns (odd ones take the complement)
WRITES = [(1, 0, 1), (3, 9, 0), (5, 0, 0), (7, 9, 1)]
T_STOP = "160n"

CONTROLS = {
    "col_write_sf": ("the column's writes at sf with tight step control",
                     [".options trtol=1 reltol=1e-4"], f"tran 5p {T_STOP} 0 5p"),
    "col_write_loose": ("the column's writes with the macro benches' step control",
                        [".options chgtol=1e-14"], f"tran 50p {T_STOP} 0 1n"),
}


def netlist():
    """col_rw.inc up to its control block, without its .save."""
    with open(INC) as f:
        text = f.read()
    if ".control" not in text:
        sys.exit("col_rw.inc has no control block")
    lines = text[:text.index(".control")].splitlines()
    out, skip = [], False
    for line in lines[1:]:
        if line.startswith(".save"):
            skip = True
            continue
        if skip and line.startswith("+"):
            continue
        skip = False
        out.append(line)
    while out and not out[-1].strip():
        out.pop()
    return out


def start_cells(lines):
    """(cell, level of q as a share of vhalf) from the .ic lines."""
    cells = []
    for line in lines:
        if line.startswith(".ic"):
            for name, share in re.findall(r"v\((x\w+)\.q\)=\{vhalf\*(\d)\}", line):
                cells.append((name, int(share)))
    if not cells:
        sys.exit("col_rw.inc: no .ic on the cells")
    return cells


def control(tran, cells):
    c = [".control", "set num_threads=1", tran]
    c += ["meas tran vh0 find v(vh) at=1n", "let vhv = vh0", "let th = vhv/2"]
    c.append("* the start state: every cell still as its .ic at 1.9 ns, before the first clock edge")
    c.append("let opbad = 0")
    for i, (cell, share) in enumerate(cells):
        c += [f"meas tran cs{i} find v({cell}.q) at=1.9n",
              f"if abs(cs{i} - vhv*{share}) > 0.1*vhv", "let opbad = opbad + 1", "end"]
    c += ["if opbad > 0", "echo ERROR: start state lost before the first access, $&opbad cells off",
          "quit 1", "end"]
    c.append("* each written cell: q - qb toward the written value when its wordline falls through")
    c.append("* half the half, and at the cycle's end; the pulled bitline's lowest level in the write;")
    c.append("* the wordline's rise to q = qb")
    c += ["let split_min = vhv", "let end_min = vhv", "let bl_low_max = -vhv", "let bl_low_min = vhv",
          "let not_written = 0", "let wl_max = 0", "let flip_max = 0"]
    for cyc, row, val in WRITES:
        t0 = 20 * cyc + 2
        c.append(f"meas tran tr{cyc} when v(wl{row})=$&th rise=1 td={t0}n")
        c.append(f"meas tran tf{cyc} when v(wl{row})=$&th fall=1 td={t0}n")
        c.append(f"let w = (tf{cyc} - tr{cyc})*1e9")
        c += ["if w > wl_max", "let wl_max = w", "end"]
        for col in COLUMNS:
            bit = val if col % 2 == 0 else 1 - val
            sign = 1 if bit else -1
            pulled = "blb" if bit else "bl"
            k = f"{cyc}_{col}"
            cell = f"xc{col}r{row}"
            c += [f"let d{k} = v({cell}.q) - v({cell}.qb)",
                  f"meas tran sf{k} find d{k} at=$&tf{cyc}",
                  f"meas tran tx{k} when d{k}=0 cross=1 td={t0}n",
                  f"let w = (tx{k} - tr{cyc})*1e9", "if w > flip_max", "let flip_max = w", "end",
                  f"meas tran se{k} find d{k} at={t0 + 17}n",
                  f"meas tran bw{k} min v({pulled}{col}) from={t0}n to={t0 + 10}n",
                  f"let s = {sign}*sf{k}", "if s < split_min", "let split_min = s", "end",
                  f"let s = {sign}*se{k}", "if s < end_min", "let end_min = s", "end",
                  "if s < th", "let not_written = not_written + 1", "end",
                  f"if bw{k} > bl_low_max", f"let bl_low_max = bw{k}", "end",
                  f"if bw{k} < bl_low_min", f"let bl_low_min = bw{k}", "end"]
    c += ["echo \"v_half = $&vhv\"",
          "echo \"not_written = $&not_written\"",
          "echo \"split_wl_fall_min_v = $&split_min\"",
          "echo \"split_end_min_v = $&end_min\"",
          "echo \"bl_low_max_v = $&bl_low_max\"",
          "echo \"bl_low_min_v = $&bl_low_min\"",
          "echo \"wl_write_max_ns = $&wl_max\"",
          "echo \"t_flip_max_ns = $&flip_max\"",
          ".endc"]
    return c


def saves(cells):
    nets = ["v(vh)", "v(wlen)", "v(wen)", "v(wl0)", "v(wl9)"]
    nets += [f"v(bl{c}) v(blb{c})" for c in COLUMNS]
    nets += [f"v({cell}.q)" for cell, _ in cells]
    nets += [f"v(xc{c}r{r}.qb)" for c in COLUMNS for r in (0, 9)]
    out, line = [], ".save"
    for n in nets:
        if len(line) + len(n) > 95:
            out.append(line)
            line = "+"
        line += " " + n
    out.append(line)
    return out


def main():
    net = netlist()
    cells = start_cells(net)
    for name, (title, options, tran) in CONTROLS.items():
        deck = [f"* {name}: {title}",
                "* GENERATED by benches/m5/col_write.py from benches/cells/col_rw.inc; do not edit.",
                "* the half's level, swept by signoff sim --at vhalf=...",
                ".param vhalf=1.3"]
        deck += options
        deck += net + [""] + saves(cells) + [""] + control(tran, cells) + [".end"]
        with open(os.path.join(HERE, name + ".sp"), "w") as f:
            f.write("\n".join(deck) + "\n")


if __name__ == "__main__":
    main()
