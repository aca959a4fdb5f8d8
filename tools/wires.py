#!/usr/bin/env python3
"""Wire loads by net class, from the drawn slice's extraction.

python3 tools/wires.py table EXTRACTED REFERENCE RUN    the class table (macro/dss_wires.sp) on stdout
python3 tools/wires.py leaf TABLE IN OUT                 a leaf netlist with a capacitor on each inner net
python3 tools/wires.py slice TABLE REFERENCE OUT         the slice flattened, with its nets' wire loads
"""
import re
import sys

ROWS, COLS = 16, 8              # a half: a column's cells, a row's cells
MIM_F_PER_UM2 = 2.0e-15         # cap_mim_m3_1, typical (the kit notes)

# classes of the leaves' inner nets, each the mean over the slice's instances of that leaf
LEAF_CLASSES = {
    "dss_bit6t": [("cell_q", ["q", "qb"], "a bit cell's storage nodes")],
    "dss_sa": [("sa_o", ["o1", "o2"], "the sense amplifier's latch nodes"),
               ("sa_tf", ["t", "f"], "the sense amplifier's inverters t, f"),
               ("sa_ns", ["ns"], "the sense amplifier's tail node"),
               ("sa_nx", ["nx1", "nx2"], "the sense amplifier's input pair drains"),
               ("sa_s", ["ot_s0", "of_s0", "s0"], "the output NANDs' series nodes")],
    "dss_wdrv": [("wd_nw", ["nw"], "the write driver's footer node")],
    "dss_lsh": [("lsh_x", ["x", "xb"], "a shifter's keeper nodes (MIM top plates)"),
                ("lsh_plate", ["ind", "inb"], "a shifter's MIM bottom plates"),
                ("lsh_y", ["y"], "a shifter's keeper inverter output"),
                ("lsh_k", ["kn", "kp"], "a shifter's keeper tail nodes"),
                ("lsh_rb", ["rb"], "a shifter's reset inverter output")],
}
# classes of the slice's own nets: (class, nets, what, how)
NET_CLASSES = [
    ("wl_cell", ["wl7", "wl8"], "a wordline, per cell", "cell"),
    ("pre_col", ["pre7_n", "pre8_n"], "the timer's pre_n, per column", "whole"),
    ("saen_col", ["saen7", "saen8"], "the timer's saen, per column", "whole"),
    ("sadone_col", ["sadone7", "sadone8"], "the timer's sadone, per column", "whole"),
    ("wen_col", ["wen7", "wen8"], "the timer's wen, per column", "whole"),
    ("sa_out", ["ot8h", "of8h"], "a sense amplifier's output to its down-shifter", "whole"),
    ("sa_out_part", ["ot7_n", "of7_n"], "bit 7's sense amplifier outputs, the slice's part", "whole"),
    ("up_out", ["dt8h", "df8h"], "an up-shifter's output to its load in the half", "whole"),
    ("wp_part", ["wt7", "wf7"], "bit 7's write pulses, the slice's part", "whole"),
    ("wp_core", ["dt8", "df8"], "a write pulse from the core into an up-shifter", "whole"),
    ("dn_out", ["s8_n", "r8_n"], "a down-shifter's output toward its latch", "whole"),
    ("rst_part", ["rst"], "the down-shifters' reset line, the slice's part", "whole"),
]
# undrawn leaves: a node on devices' channels only is a series node, any other a gate's
GENERIC = [("gate", "sa_tf", "a gate's output into the next gates of a block"),
           ("stack", "sa_s", "a series node between two devices")]
# the timer's replica column and wordline stand for a column's bitline and a row's wordline
SPECIAL = {("dss_timer", "rbl"): "bl_column", ("dss_timer", "rwl"): "wl_row",
           ("dss_timer", r"rq\d+"): "cell_q"}
CELL_LEAF = "dss_bit6t"


def tokens(line):
    return re.findall(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""", line)


def logical(text):
    """Lines with their '+' continuations joined, comments dropped."""
    out = []
    for line in text.split("\n"):
        s = line.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        elif s and not s.startswith("*"):
            out.append(s)
    return out


def element(words):
    """(name, nodes, model) of a device or instance line."""
    plain = [w for w in words[1:] if "=" not in w]
    letter = words[0][0].lower()
    if letter == "x":
        return words[0], plain[:-1], plain[-1]
    n = {"m": 4, "q": 3}.get(letter, 2)
    return words[0], plain[:n], plain[n] if len(plain) > n else ""


def subckts(text):
    """{name: (ports, [element words])} of a netlist's subcircuits."""
    found, cur = {}, None
    for line in logical(text):
        words = tokens(line)
        head = words[0].lower()
        if head == ".subckt":
            cur = words[1]
            found[cur] = ([w for w in words[2:] if "=" not in w], [])
        elif head.startswith(".ends"):
            cur = None
        elif cur and not head.startswith("."):
            found[cur][1].append(words)
    return found


def inner_nets(ports, elements):
    """The nets of a subcircuit that are not its ports, in order of use."""
    seen = []
    low = {p.lower() for p in ports}
    for words in elements:
        for n in element(words)[1]:
            if n.lower() not in low and n.lower() not in seen and n != "0":
                seen.append(n.lower())
    return seen


def fmt(farads):
    return f"{farads * 1e15:.3f}f"


# the class table

def table(extracted, reference, run):
    ext = subckts(open(extracted).read())
    ref = subckts(open(reference).read())
    top = ext["dss_slice"]
    wiring, partner = {}, {}
    terms = {}
    # metal 4 over metal 3 across a MIM lies in parallel with the MIM, not on a rail: left out
    plates = set()
    for words in top[1]:
        if words[0][0] in "Xx" and "cap_mim" in element(words)[2]:
            plates.add(frozenset(n.lower() for n in element(words)[1][:2]))
    for words in top[1]:
        if words[0][0] in "Cc":
            a, b, v = words[1].lower(), words[2].lower(), float(words[3])
            if frozenset((a, b)) in plates:
                continue
            for x, y in ((a, b), (b, a)):
                wiring[x] = wiring.get(x, 0.0) + v
                partner.setdefault(x, {})
                partner[x][y] = partner[x].get(y, 0.0) + v
        elif words[0][0] in "Xx":
            _, nodes, model = element(words)
            nodes = [n.lower() for n in nodes]
            used = nodes[:2] if "cap_mim" in model else nodes[:3]
            for n in used:
                terms.setdefault(n, []).append(nodes)
    slice_ports, slice_elems = ref["dss_slice"]
    rails = {"vstack", "vmid", "vss", "vcore"}
    insts = []
    for words in slice_elems:
        name, nodes, model = element(words)
        if model in ref:
            insts.append((name.lower(), model, dict(zip([p.lower() for p in ref[model][0]],
                                                        [n.lower() for n in nodes]))))

    def w(net):
        if net not in wiring and net not in terms:
            raise SystemExit(f"wires: the extraction has no net {net}")
        return wiring.get(net, 0.0)

    cells = [i for i, m, _ in insts if m == CELL_LEAF]
    storage = {f"{i}_{n}" for i in cells for n in inner_nets(*ref[CELL_LEAF])}
    out = [f"* GENERATED by tools/wires.py from {extracted}, run {run}; do not edit",
           "* (make wire-classes RUN=NAME).",
           "* dss_wires: wire load per net class, from the drawn slice's extraction",
           f"* run {run}",
           "* A net's wiring is the sum of the extraction's capacitors on it. A class is the mean over",
           "* the slice's nets of its kind; a bitline's or wordline's wiring is shared among the device",
           "* terminals on it, a cell taking its own terminals' share. A leaf's load goes to its port",
           "* named by 'to': the low rail of the side whose rails the nets couple to most.",
           ]
    values = {}

    def emit(cls, what, nets, figs, value, to):
        values[cls] = value
        shown = " ".join(f"{n} {f * 1e15:.2f}" for n, f in zip(nets, figs))
        out.append(f"* {cls}: {what}; run {run}; {shown}; to {to}")
        out.append(f".param w_{cls} = {fmt(value)}")

    # leaves' inner nets
    for leaf, classes in LEAF_CLASSES.items():
        users = [(i, pm) for i, m, pm in insts if m == leaf]
        for cls, nets, what in classes:
            names = [f"{i}_{n}" for i, _ in users for n in nets
                     if f"{i}_{n}" in wiring or f"{i}_{n}" in terms]
            if not names:
                raise SystemExit(f"wires: the extraction has none of {leaf}'s nets {' '.join(nets)}")
            figs = [w(n) for n in names]
            side = {"s": 0.0, "d": 0.0, "v": 0.0}
            for (i, pm) in users:
                roles = {pm[p]: p for p in pm if pm[p] in rails and p in ("vh", "vl", "sh", "sl", "dh", "dl")}
                for n in nets:
                    for other, c in partner.get(f"{i}_{n}", {}).items():
                        if other in roles:
                            side[roles[other][0]] += c
            to = "vl" if leaf != "dss_lsh" else ("sl" if side["s"] > side["d"] else "dl")
            emit(cls, what, names, figs, sum(figs) / len(figs), to)
    # bitlines: a cell's terminals against all on the net
    shares, rest, names, others = [], [], [], []
    for net in ("bl7", "blb7", "bl8", "blb8"):
        on = terms.get(net, [])
        mine = sum(1 for nodes in on if storage & set(nodes))
        if not on or not mine:
            raise SystemExit(f"wires: {net} reaches no cell in the extraction")
        shares.append(w(net) * mine / len(on))
        rest.append(w(net) * (1 - mine / len(on)))
        names.append(f"{net} ({mine} of {len(on)} terminals)")
        others.append(f"{net} ({len(on) - mine} of {len(on)} terminals)")
    emit("bl_cell", "a bitline, per cell", names, shares, sum(shares) / 4, "vl")
    emit("bl_col", "a bitline's periphery (precharge, write driver, sense amplifier)", others, rest,
         sum(rest) / 4, "vl")
    for cls, nets, what, how in NET_CLASSES:
        figs = []
        for net in nets:
            if how == "cell":
                on = terms.get(net, [])
                mine = sum(1 for nodes in on if storage & set(nodes))
                figs.append(w(net) * mine / len(on))
            else:
                figs.append(w(net))
        emit(cls, what, nets, figs, sum(figs) / len(figs), "vl")
    for cls, src, what in GENERIC:
        values[cls] = values[src]
        out.append(f"* {cls}: {what}; as {src}; run {run}")
        out.append(f".param w_{cls} = {fmt(values[src])}")
    derived = [("sa_out_rest", "bit 7's sense amplifier outputs outside the slice, sa_out less sa_out_part",
                max(0.0, values["sa_out"] - values["sa_out_part"])),
               ("wp_rest", "bit 7's write pulses outside the slice, up_out less wp_part",
                max(0.0, values["up_out"] - values["wp_part"])),
               ("bl_column", f"a column's bitline, bl_col and {ROWS} bl_cell",
                values["bl_col"] + ROWS * values["bl_cell"]),
               ("wl_row", f"a row's wordline, {COLS} wl_cell", COLS * values["wl_cell"])]
    for cls, what, v in derived:
        out.append(f"* {cls}: {what}; run {run}")
        out.append(f".param w_{cls} = {fmt(v)}")
    return "\n".join(out) + "\n"


def read_table(path):
    """{class: (farads, rail role)} and the run's name."""
    text = open(path).read()
    run = re.search(r"(?m)^\* run (\S+)$", text)
    if not run:
        raise SystemExit(f"wires: {path} names no run")
    found = {}
    for to, cls, val in re.findall(r"(?m)^\* \w+:.*?(?:; to (\w+))?\n\.param w_(\w+) = ([\d.]+)f$", text):
        found[cls] = (float(val) * 1e-15, to or "vl")
    return found, run[1]


# annotated leaves

def classify(leaf, ports, elems, net):
    """The class of a leaf's inner net."""
    for cls, nets, _ in LEAF_CLASSES.get(leaf, []):
        if net in nets:
            return cls
    for (cell, pattern), cls in SPECIAL.items():
        if cell == leaf and re.fullmatch(pattern, net):
            return cls
    gates = chans = 0
    for words in elems:
        _, nodes, model = element(words)
        nodes = [n.lower() for n in nodes]
        if "fet" in model:
            gates += nodes[1] == net
            chans += (nodes[0] == net) + (nodes[2] == net)
        else:
            gates += net in nodes
    return "stack" if gates == 0 and chans >= 2 else "gate"


def low_rail(ports, role):
    low = [p.lower() for p in ports]
    for r in (role, "vl", "vss"):
        if r in low:
            return ports[low.index(r)]
    raise SystemExit(f"wires: no low rail among the ports {' '.join(ports)}")


def mims_to(elems, net, rail):
    """The capacitance of the leaf's MIMs between net and rail (a wire stand-in in the schematic)."""
    total = 0.0
    for words in elems:
        _, nodes, model = element(words)
        if "cap_mim" in model and {n.lower() for n in nodes[:2]} == {net, rail.lower()}:
            vals = {k.lower(): v for k, v in (x.split("=", 1) for x in words if "=" in x)}
            total += float(vals["w"]) * float(vals["l"]) * MIM_F_PER_UM2 * float(vals.get("mf", 1))
    return total


def loads(leaf, ports, elems, classes, run, prefix="", rename=lambda n: n, rail_of=None):
    """Capacitor lines for a leaf's inner nets, each with its class and run."""
    lines = []
    for net in inner_nets(ports, elems):
        cls = classify(leaf, ports, elems, net)
        value, role = classes[cls]
        rail = rail_of(role) if rail_of else low_rail(ports, role)
        note = ""
        stand_in = mims_to(elems, net, rail if not rail_of else low_rail(ports, role))
        if stand_in:
            value = max(0.0, value - stand_in)
            note = f", less the schematic's {fmt(stand_in)} MIM"
        lines.append(f"* {cls}{note}, run {run}")
        lines.append(f"cw_{prefix}{net} {rename(net)} {rail} {fmt(value)}")
    return lines


def leaf(table_path, src, dst):
    classes, run = read_table(table_path)
    text = open(src).read()
    parts = subckts(text)
    if len(parts) != 1:
        raise SystemExit(f"wires: {src} holds {len(parts)} subcircuits, not one")
    (name, (ports, elems)), = parts.items()
    caps = loads(name, ports, elems, classes, run)
    head = (f"* GENERATED by tools/wires.py from {src} and {table_path} (run {run}); do not edit.\n"
            f"* {name} with a wire load on each inner net, by class\n")
    body = re.sub(r"(?mi)^\.ends\b", "\n".join(["* wiring"] * bool(caps) + caps + [".ends"]), text, count=1)
    open(dst, "w").write(head + body)


# the slice, flat

SLICE_RAIL = {"7": "vss", "8": "vmid"}       # each column's low rail
SLICE_NETS = {                               # the slice's own nets: class and rail
    "bl7": ("bl_col+bl_cell", "vss"), "blb7": ("bl_col+bl_cell", "vss"),
    "bl8": ("bl_col+bl_cell", "vmid"), "blb8": ("bl_col+bl_cell", "vmid"),
    "wl7": ("wl_cell", "vss"), "wl8": ("wl_cell", "vmid"),
    "pre7_n": ("pre_col", "vss"), "saen7": ("saen_col", "vss"), "sadone7": ("sadone_col", "vss"),
    "wen7": ("wen_col", "vss"), "pre8_n": ("pre_col", "vmid"), "saen8": ("saen_col", "vmid"),
    "sadone8": ("sadone_col", "vmid"), "wen8": ("wen_col", "vmid"),
    "wt7": ("wp_part", "vss"), "wf7": ("wp_part", "vss"),
    "ot7_n": ("sa_out_part", "vss"), "of7_n": ("sa_out_part", "vss"),
    "ot8h": ("sa_out", "vmid"), "of8h": ("sa_out", "vmid"),
    "dt8h": ("up_out", "vmid"), "df8h": ("up_out", "vmid"),
    "dt8": ("wp_core", "vss"), "df8": ("wp_core", "vss"),
    "s8_n": ("dn_out", "vss"), "r8_n": ("dn_out", "vss"), "rst": ("rst_part", "vss"),
}
SLICE_RAILS = {"vstack", "vmid", "vss", "vcore"}


def flat_slice(table_path, src, dst):
    classes, run = read_table(table_path)
    ref = subckts(open(src).read())
    ports, elems = ref["dss_slice"]
    lines, caps, nets = [], [], []
    for words in elems:
        name, nodes, model = element(words)
        if model not in ref:
            lines.append(" ".join(words))
            continue
        lports, lelems = ref[model]
        pmap = dict(zip([p.lower() for p in lports], [n.lower() for n in nodes]))
        inst = name.lower()
        rename = lambda n, i=inst, m=pmap: m.get(n.lower(), f"{i}_{n.lower()}")
        lines.append(f"* {inst}: {model}")
        for lw in lelems:
            lname, lnodes, lmodel = element(lw)
            rest = lw[1 + len(lnodes):]
            new = f"X{inst}_{lname[1:]}" if lname[0] in "Xx" else f"{lname[0]}{inst}_{lname[1:]}"
            lines.append(" ".join([new] + [rename(n) for n in lnodes] + rest))
        caps += loads(model, lports, lelems, classes, run, prefix=f"{inst}_", rename=rename,
                      rail_of=lambda role, m=pmap: m[role])
        for n in nodes:
            if n.lower() not in nets and n.lower() not in SLICE_RAILS:
                nets.append(n.lower())
    for n in nets:
        if n not in SLICE_NETS:
            raise SystemExit(f"wires: the slice's net {n} has no class")
        cls, rail = SLICE_NETS[n]
        value = sum(classes[c][0] for c in cls.split("+"))
        caps += [f"* {cls}, run {run}", f"cw_{n} {n} {rail} {fmt(value)}"]
    head = [f"* GENERATED by tools/wires.py from {src} and {table_path} (run {run}); do not edit.",
            "* dss_slice flattened (its leaves' nets named instance_net, as in its extraction), with a wire",
            "* load on each net by class: the slice's schematic as the models configuration simulates it",
            ".subckt dss_slice " + " ".join(ports)]
    open(dst, "w").write("\n".join(head + lines + ["* wiring"] + caps + [".ends dss_slice", ""]))


if __name__ == "__main__":
    cmd = sys.argv[1] if len(sys.argv) > 1 else ""
    if cmd == "table" and len(sys.argv) == 5:
        sys.stdout.write(table(*sys.argv[2:5]))
    elif cmd == "leaf" and len(sys.argv) == 5:
        leaf(*sys.argv[2:5])
    elif cmd == "slice" and len(sys.argv) == 5:
        flat_slice(*sys.argv[2:5])
    else:
        sys.exit(__doc__)
