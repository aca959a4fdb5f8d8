#!/usr/bin/env python3
"""Bench switches of a run on nodes of its circuit (python3 benches/post/holds.py RUN_DIR)."""
import os
import re
import sys

# nodes of an element by its letter; x and a are read apart
NODES = {"m": 4, "q": 3, "j": 3, "d": 2, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4,
         "g": 4, "f": 2, "h": 2, "s": 4, "w": 2, "t": 4, "k": 0}
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+$")
HOLD = re.compile(r"shold_\w+$")


class Unread(Exception):
    pass


def deck_lines(path, seen=()):
    """The deck's lines with its project files read in, continuations joined, control blocks left out."""
    if not os.path.exists(path):
        raise Unread(f"{path} is missing")
    out, control = [], False
    for raw in open(path, errors="replace"):
        line = re.sub(r"\s[$;].*$", "", raw.rstrip("\n")).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise Unread(f"{path}: a continuation with no line before it")
            out[-1] += " " + line[1:].strip()
            continue
        low = line.lower()
        if low.startswith(".control"):
            control = True
        elif low.startswith(".endc"):
            control = False
        elif control:
            continue
        m = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if m:
            name = m[1] if os.path.isabs(m[1]) else os.path.join(os.path.dirname(path), m[1])
            if "/libs.tech/" in name or "/libs.ref/" in name or name in seen:
                continue
            out += deck_lines(name, seen + (path,))
        else:
            out.append(line)
    return out


def words(line):
    return re.findall(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\[[^\]]*\]|\S)+""", line)


def element_nodes(w):
    """(nodes, subcircuit or None) of one element line."""
    letter = w[0][0].lower()
    plain = [x for x in w[1:] if "=" not in x]
    if letter == "x":
        if len(plain) < 2:
            raise Unread(f"the instance {w[0]} names no subcircuit")
        return [n.lower() for n in plain[:-1]], plain[-1].lower()
    if letter == "a":
        return re.sub(r"%\w+\(|[\[\]()]", " ", " ".join(plain[:-1])).lower().split(), None
    if letter not in NODES:
        raise Unread(f"the element {w[0]} is of no kind read here")
    nodes = []
    for x in w[1:1 + NODES[letter]]:
        if "(" in x or "=" in x:
            break
        nodes.append(x.lower())
    return nodes, None


def circuit(lines):
    """Subcircuits {name: (ports, [lines])}, top-level lines and global nodes."""
    subs, top, glob, cur = {}, [], {"0", "gnd"}, None
    for line in lines:
        w = words(line)
        head = w[0].lower()
        if head == ".subckt":
            cur = w[1].lower()
            subs[cur] = ([p.lower() for p in w[2:] if "=" not in p], [])
        elif head.startswith(".ends"):
            cur = None
        elif head == ".global":
            glob |= {n.lower() for n in w[1:]}
        elif head.startswith("."):
            continue
        elif cur:
            subs[cur][1].append(w)
        else:
            top.append(w)
    return subs, top, glob


def nodes_of(subs, top, glob):
    """Every node of the flattened circuit, as ngspice names it (instance path, dot, net), but for
    the nodes that only a bench switch touches."""
    found = set()

    def walk(elements, prefix, ports, depth):
        if depth > 20:
            raise Unread("subcircuits nested past 20 levels")
        for w in elements:
            if not prefix and HOLD.match(w[0].lower()):
                continue
            nodes, sub = element_nodes(w)
            full = [ports.get(n) or (n if n in glob or not prefix else f"{prefix}.{n}") for n in nodes]
            found.update(full)
            if sub is None or KIT_DEVICE.match(sub):
                continue
            if sub not in subs:
                raise Unread(f"{w[0]} names the subcircuit {sub}, which the deck does not define")
            sports, body = subs[sub]
            if len(sports) != len(full):
                raise Unread(f"{w[0]} has {len(full)} nodes and {sub} {len(sports)} ports")
            name = w[0].lower()
            walk(body, f"{prefix}.{name}" if prefix else name, dict(zip(sports, full)), depth + 1)

    walk(top, "", {}, 0)
    return found


def check(run_dir):
    """(held nodes, those missing) of the run's deck."""
    subs, top, glob = circuit(deck_lines(os.path.join(run_dir, "run.sp")))
    holds = [w for w in top if HOLD.match(w[0].lower())]
    if not holds:
        raise Unread("the deck has no bench switch shold_*")
    found = nodes_of(subs, top, glob)
    missing = []
    for w in holds:
        nodes, _ = element_nodes(w)
        if len(nodes) != 4:
            raise Unread(f"{w[0]} is no switch of four nodes")
        missing += [f"{w[0]} {n}" for n in nodes[:2] if n not in found]
    return len(holds), missing


if __name__ == "__main__":
    try:
        n, missing = check(sys.argv[1] if len(sys.argv) > 1 else ".")
    except Unread as e:
        sys.exit(f"holds: {e}")
    print(f"holds = {n}")
    if missing:
        sys.exit(f"holds: {len(missing)} on no node of the circuit: {' '.join(missing[:6])}")
