"""dilstacksram model: read access as the sum of its stages, and the mid-rail as a charge balance."""
import math
import random

HALVES = ("top", "bot")


def access(p, half, d):
    """Clock edge to a valid Q: up-shifter, half (timer, decoder and wordline, bitline split, sense
    amplifier), down-shifter, output latch."""
    return p["t_up"][half] + p["t_half"][d] + p["t_down"][half][d] + p["t_lat"][half][d]


def half_of(bit):
    return "top" if bit >= 8 else "bot"


def bit_nominal(p, bit, d):
    """A bit's access without mismatch. Bits 7 and 8 are the drawn slice: bit 8's stage runs from
    the half's clock through its column and shifters to the core-rail pulse; bit 7's sense
    amplifier, from the strobe to its pulse, is the slice's, between the half's timer and the
    bottom half's down-shifter."""
    if bit == 8:
        return p["t_up"]["top"] + p["t_half_slice"][d] + p["t_lat"]["top"][d]
    if bit == 7:
        return (p["t_up"]["bot"] + p["t_ck_sadone"][d] + p["t_sadone_ot_slice7"][d]
                + p["t_down"]["bot"][d] + p["t_lat"]["bot"][d])
    return access(p, half_of(bit), d)


def t_resolve(p, dv):
    """The sense amplifier's latch, from its strobe to a full split, for an input dv > 0."""
    return p["sa_a"] - p["sa_tau"] * math.log(dv)


def bit_access(p, bit, d, i_ratio, v_os):
    """One bit's access: its cell's read current scales the bitline split, its column's offset
    takes from it; the latch adds delay only where it resolves after the strobe (times from saen)."""
    s = 1.0 if d else -1.0
    dv = p["dv_bl"] * i_ratio - s * v_os
    if dv <= 0:
        return None
    late = p["t_saen"] + t_resolve(p, dv)
    nominal = max(p["t_sadone"], p["t_saen"] + t_resolve(p, p["dv_bl"]))
    return bit_nominal(p, bit, d) + max(0.0, late - nominal)


def access_spread(p, seed=1):
    """Access of each of the 256 cells (16 bits, 16 words), the worse of its two values, with the
    kit's mismatch drawn from the measured sigmas: an offset a column, a read current a cell."""
    rng = random.Random(seed)
    times, errors = [], 0
    for bit in range(16):
        v_os = rng.gauss(0.0, p["sa_os_sigma"])
        for _row in range(16):
            i_ratio = 1.0 + rng.gauss(0.0, p["cell_i_sigma_rel"])
            t = [bit_access(p, bit, d, i_ratio, v_os) for d in (1, 0)]
            if None in t:
                errors += 1
                continue
            times.append(max(t))
    n = len(times)
    mean = sum(times) / n
    sigma = math.sqrt(sum((t - mean) ** 2 for t in times) / (n - 1))
    return {"mean": mean, "sigma": sigma, "worst": max(times), "errors": errors, "n": n,
            "times": times}


def midrail_walk(p, n_access, seed=1, vdd=None, every=0):
    """VMID stepped once an access: the top half's charge into VMID less the bottom half's charge
    out of it, over the mid-rail's capacitance. Each half's charge grows with its own supply (the
    slope measured with VMID held higher), which is what pulls VMID back to the middle."""
    rng = random.Random(seed)
    vdd = vdd if vdd is not None else p["vdd"]
    v0 = p["v_half0"]
    mem = [rng.getrandbits(16) for _ in range(16)]
    vmid, dev_max, trace = vdd / 2, 0.0, []
    for i in range(n_access):
        word = rng.randrange(16)
        dv = {"top": (vdd - vmid) - v0, "bot": vmid - v0}
        if rng.random() < 0.5:
            q = {h: p["q"][h]["r"] + p["q"][h]["g_r"] * dv[h] for h in HALVES}
        else:
            new = rng.getrandbits(16)
            old = mem[word]
            mem[word] = new
            flips = {"bot": bin((old ^ new) & 0xFF).count("1"), "top": bin((old ^ new) >> 8).count("1")}
            q = {h: p["q"][h]["w"] + p["q"][h]["g_w"] * dv[h] + flips[h] * p["q"][h]["flip"]
                 for h in HALVES}
        q_in, q_out = q["top"], q["bot"]
        vmid += (q_in - q_out) / p["c_mid"]
        dev_max = max(dev_max, abs(vmid - vdd / 2))
        if every and i % every == 0:
            trace.append(vmid)
    return {"vmid_end": vmid, "dev_max_pct": 100.0 * dev_max / (vdd / 2), "trace": trace}


def level_charges(p, words):
    """Each half's charge by kind for a column of `words` cells: the bitline's share (one bitline a
    column, 8 columns, discharged until the wordline falls on a read and fully on a write) scales
    with the bitline's capacitance; the rest stays as measured."""
    v0 = p["v_half0"]
    k = words / 16.0

    def bitline(c, full):
        dv = v0 if full else min(v0, p["i_cell"] * p["t_wl_open"] / c)
        return 8 * c * dv

    out = {}
    for h in HALVES:
        q = dict(p["q"][h])
        q["r"] += bitline(p["c_bl"] * k, False) - bitline(p["c_bl"], False)
        q["w"] += bitline(p["c_bl"] * k, True) - bitline(p["c_bl"], True)
        out[h] = q
    return out


def dv_at_strobe(p, words):
    """The bitline split when the sense amplifier is enabled, with the present timer."""
    return min(p["v_half0"], p["i_cell"] * p["t_bl_split"] / (p["c_bl"] * words / 16.0))


def stack_walk(p, levels, words, n_access, seed=1):
    """The mid-rails of `levels` halves in series over a million random accesses: level 0 is a
    bottom half, every level above it a top half (in deep n-well, shifted both ways); each level
    holds 8 bits of the word. Returns each mid-rail's largest deviation from its share of the
    stack, in % of a level's voltage."""
    rng = random.Random(seed)
    v0 = p["v_half0"]
    q = level_charges(p, words)
    kinds = [q["bot"]] + [q["top"]] * (levels - 1)
    nodes = [v0 * i for i in range(levels + 1)]
    mem = [[rng.getrandbits(8) for _ in range(levels)] for _ in range(16)]
    dev = [0.0] * (levels - 1)
    for _ in range(n_access):
        word = rng.randrange(16)
        read = rng.random() < 0.5
        qs = []
        for lv in range(levels):
            dv = (nodes[lv + 1] - nodes[lv]) - v0
            c = kinds[lv]
            if read:
                qs.append(c["r"] + c["g_r"] * dv)
            else:
                new = rng.getrandbits(8)
                flips = bin(mem[word][lv] ^ new).count("1")
                mem[word][lv] = new
                qs.append(c["w"] + c["g_w"] * dv + flips * c["flip"])
        for i in range(1, levels):
            nodes[i] += (qs[i] - qs[i - 1]) / p["c_mid"]
            dev[i - 1] = max(dev[i - 1], abs(nodes[i] - i * v0))
    return [100.0 * d / v0 for d in dev]
