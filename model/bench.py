"""dilstacksram model bench: runs the block decks at signoff's corner, fits the model to them, and
prints the model's figures beside the read access of the core on transistors."""
import json
import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import dss_model  # noqa: E402

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set norefvalue
set numdgt=10
"""
N_ACCESS = 1_000_000


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def run(name, text, work):
    deck = os.path.join(work, name + ".sp")
    log = os.path.join(work, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = ru.ru_utime + ru.ru_stime
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=f, stderr=subprocess.STDOUT,
                            timeout=1800).returncode
    out = open(log).read()
    if rc != 0 or re.search(r"^(Error|.*error:)", out, re.M | re.I):
        fail(f"{name}: ngspice failed (exit {rc}); see {log}")
    vals = {}
    for m in re.finditer(r"^(\w+) = (.*)$", out, re.M):
        try:
            vals[m.group(1)] = [float(x) for x in m.group(2).split()]
        except ValueError:
            fail(f"{name}: unparsed value {m.group(0)!r}; see {log}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_{name}_cpu_s = {ru.ru_utime + ru.ru_stime - t0:.0f}")
    return vals


def one(vals, name, deck):
    if not vals.get(name):
        fail(f"{deck}: no value of {name}")
    return vals[name][0]


def sa_offsets(work, xs, n, period):
    """Each copy's trip point (the input differential where its decision turns), and the latch's
    resolution time against the differential that each strobe saw."""
    rows = []
    with open(os.path.join(work, "sa_trip.txt")) as fh:
        for line in fh:
            f = line.split()
            if f:
                rows.append([float(x) for x in f])
    if not rows:
        fail("sa: no data written")
    # wrdata repeats the time column before each vector: t x t saen t d0 t d1 ...
    t = [r[0] for r in rows]
    x = [r[1] for r in rows]
    sae = [r[3] for r in rows]
    d = [[r[5 + 2 * i] for r in rows] for i in range(n)]
    vhalf = max(sae)
    decisions = [[0.0] * len(xs) for _ in range(n)]
    res = []
    for k in range(len(xs)):
        t_dec = (k * period + 1.55) * 1e-9
        t_on = (k * period + 0.425) * 1e-9
        j = min(range(len(t)), key=lambda m: abs(t[m] - t_dec))
        for i in range(n):
            decisions[i][k] = d[i][j]
            # resolution: the first time after the strobe that |o1 - o2| passes half the rail
            for m in range(len(t)):
                if t_on <= t[m] <= t_dec and abs(d[i][m]) > vhalf / 2:
                    res.append((i, k, t[m] - t_on))
                    break
    offsets = []
    for i in range(n):
        s = decisions[i]
        cross = [(xs[k] + xs[k + 1]) / 2 for k in range(len(xs) - 1) if (s[k] > 0) != (s[k + 1] > 0)]
        if not cross or max(cross) - min(cross) > 0.02:
            fail(f"sa: copy {i} turned {len(cross)} times over the sweep")
        offsets.append(sum(cross) / len(cross))
    mean = sum(offsets) / n
    sigma = math.sqrt(sum((o - mean) ** 2 for o in offsets) / (n - 1))
    # t_res = a - tau ln|x - offset|, from the strobes 5 to 60 mV from each copy's trip point
    pts = [(math.log(abs(xs[k] - offsets[i])), tr) for i, k, tr in res
           if 0.005 <= abs(xs[k] - offsets[i]) <= 0.06]
    if len(pts) < 10:
        fail("sa: too few resolved strobes to fit the latch")
    mx = sum(p[0] for p in pts) / len(pts)
    my = sum(p[1] for p in pts) / len(pts)
    slope = sum((p[0] - mx) * (p[1] - my) for p in pts) / sum((p[0] - mx) ** 2 for p in pts)
    return mean, sigma, -slope, my - slope * mx


def main():
    env = os.environ
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCORE"):
        if not env.get(k):
            fail(f"{k} is not set")
    work, hdr, net = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    root = os.getcwd()
    vdd = float(env["SIGNOFF_VDD"])
    vcore = float(env["SIGNOFF_VCORE"])
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)

    s = run("stages", decks.stage_deck(hdr, net, root, vdd, vcore), work)
    g = lambda n: one(s, n, "stages")
    p = {"vdd": vdd, "v_half0": vdd / 2}
    p["t_up"] = {"top": g("s1t") - g("s1clk"), "bot": g("s1b") - g("s1clk")}
    p["t_half"], p["t_half_slice"], split = {}, {}, {}
    for k, d in decks.READS.items():
        p["t_half"][d] = g(f"s2ot{k}") - g(f"s2ck{k}")
        p["t_half_slice"][d] = g(f"s2s8{k}") - g(f"s2ck{k}")
        split[d] = {"timer_decoder_wl": g(f"s2wl{k}") - g(f"s2ck{k}"),
                    "bitline": g(f"s2se{k}") - g(f"s2wl{k}"),
                    "sa": g(f"s2ot{k}") - g(f"s2se{k}")}
    p["t_saen"] = 0.0
    p["t_sadone"] = min(g(f"s2sd{k}") - g(f"s2se{k}") for k in decks.READS)
    p["dv_bl"] = min(abs(g(f"s2bl{k}") - g(f"s2blb{k}")) for k in decks.READS)
    vcm = sum(g(f"s2bl{k}") + g(f"s2blb{k}") for k in decks.READS) / 4 - vdd / 2
    for k, d in decks.READS.items():
        for q in ("q", "q8"):
            if (g(f"s2{q}{k}") > vcore / 2) != bool(d):
                fail(f"stages: the half alone read {1 - d} on {q} where {d} was written")
    k1 = min(decks.READS)
    tim = {x: (g(f"s2{x}{k1}") - g(f"s2ck{k1}")) * 1e9 for x in ("pr", "pf", "wl", "wf", "se", "sf", "sd", "df")}
    for a, b in (("pr", "pf"), ("wl", "wf"), ("se", "sf"), ("sd", "df")):
        if not 0 < tim[a] < tim[b] < decks.TCK:
            fail(f"stages: the timer's {a}/{b} edges out of order ({tim[a]:.3f}, {tim[b]:.3f} ns)")
    p["t_ck_sadone"] = {d: g(f"s2sd{k}") - g(f"s2ck{k}") for k, d in decks.READS.items()}
    p["t_down"], p["t_lat"] = {}, {}
    for h in ("top", "bot"):
        p["t_down"][h], p["t_lat"][h] = {}, {}
        for sfx, d in (("t", 1), ("f", 0)):
            p["t_down"][h][d] = g(f"s3o{h}{sfx}") - g(f"s3i{h}{sfx}")
            p["t_lat"][h][d] = g(f"s3q{h}{sfx}") - g(f"s3o{h}{sfx}")
    p["c_mid"] = -g("s4i") / (0.02 / 20e-9)

    r7 = run("slice7", decks.slice7_deck(hdr, net, root, vdd, vcore, tim), work)
    p["t_sadone_ot_slice7"] = {}
    for i, d in enumerate((1, 0)):
        v = r7.get(f"s7_{i}", [])
        if len(v) != 3:
            fail(f"slice7: no read {i} measured")
        if (v[2] > vcore / 2) != bool(d):
            fail(f"slice7: bit 7 read {1 - d} where {d} was held")
        p["t_sadone_ot_slice7"][d] = v[1] - v[0]

    n_sa, period = 32, 2.0
    sa_text, xs = decks.sa_deck(hdr, net, root, vcm, n=n_sa, period=period)
    run("sa", sa_text, work)
    os_mean, os_sigma, tau, a = sa_offsets(work, xs, n_sa, period)
    p["sa_os_sigma"], p["sa_tau"], p["sa_a"] = os_sigma, tau, a

    c = run("cell", decks.cell_deck(hdr, net, root), work)
    ic = [c[f"cell{i}"][0] for i in range(32)]
    im = sum(ic) / len(ic)
    p["cell_i_sigma_rel"] = math.sqrt(sum((x - im) ** 2 for x in ic) / (len(ic) - 1)) / im
    p["c_bl"] = im * (g("s2b70") - g("s2b90")) / (0.2 * vdd / 2)
    p["i_cell"] = im
    p["t_wl_open"] = (tim["wf"] - tim["wl"]) * 1e-9
    p["t_bl_split"] = (tim["se"] - tim["wl"]) * 1e-9

    r = run("core", decks.core_deck(hdr, net, root, vdd, vcore), work)
    ref = {}
    for bit in range(16):
        for k, d in decks.READS.items():
            v = r.get(f"core_q{bit}_{k}", [])
            if len(v) != 3:
                fail(f"core: no access of bit {bit} measured at cycle {k}")
            tq, tclk, vq = v
            if (vq > vcore / 2) != bool(d):
                fail(f"core: bit {bit} read {1 - d} where {d} was written")
            ref[(bit, d)] = tq - tclk
    # each cycle's charge: drawn from VSTACK by the top half, and its excess into VMID's holder
    qc = {}
    for k in range(1, len(decks.SEQ_CORE) + 1):
        v = r.get(f"core_charge{k}", [])
        if len(v) != 2:
            fail(f"core: no charge measured in cycle {k}")
        q_top = -v[0]
        qc[k] = {"top": q_top, "bot": q_top - v[1]}
    p["q"] = {}
    for h in ("top", "bot"):
        kind = {n: (sum(qc[k][h] for k in ks) / len(ks) if isinstance(ks, tuple) else qc[ks][h])
                for n, ks in decks.CHARGE.items()}
        dv = -decks.DV_MID if h == "top" else decks.DV_MID
        p["q"][h] = {"r": kind["r"], "w": kind["w_same"],
                     "flip": (kind["w_flip"] - kind["w_same"]) / 8,
                     "g_r": (kind["r_hi"] - kind["r"]) / dv, "g_w": (kind["w_hi"] - kind["w_same"]) / dv}

    model_t = {}
    for bit in range(16):
        for d in (1, 0):
            model_t[(bit, d)] = dss_model.bit_nominal(p, bit, d)
        print(f"bit{bit}_model_ns = {max(model_t[(bit, d)] for d in (1, 0)) * 1e9:.3f}")
        print(f"bit{bit}_core_ns = {max(ref[(bit, d)] for d in (1, 0)) * 1e9:.3f}")
    t_mod, t_ref = max(model_t.values()), max(ref.values())
    print(f"model_access_ns = {t_mod * 1e9:.3f}")
    print(f"core_access_ns = {t_ref * 1e9:.3f}")
    for d, parts in split.items():
        for n, v in parts.items():
            print(f"stage_{n}_{d}_ns = {v * 1e9:.3f}")
    print(f"stage_up_top_ns = {p['t_up']['top'] * 1e9:.3f}")
    print(f"stage_up_bot_ns = {p['t_up']['bot'] * 1e9:.3f}")
    for h in ("top", "bot"):
        print(f"stage_down_{h}_ns = {max(p['t_down'][h].values()) * 1e9:.3f}")
        print(f"stage_latch_{h}_ns = {max(p['t_lat'][h].values()) * 1e9:.3f}")
    spread = dss_model.access_spread(p)
    print(f"access_mean_ns = {spread['mean'] * 1e9:.3f}")
    print(f"access_sigma_ps = {spread['sigma'] * 1e12:.2f}")
    print(f"access_worst_ns = {spread['worst'] * 1e9:.3f}")
    print(f"predicted_bit_errors = {spread['errors']}")
    print(f"sa_offset_sigma_mv = {os_sigma * 1e3:.2f}")
    print(f"sa_offset_mean_mv = {os_mean * 1e3:.2f}")
    print(f"dv_bl_mv = {p['dv_bl'] * 1e3:.1f}")
    print(f"cell_i_sigma_pct = {p['cell_i_sigma_rel'] * 100:.2f}")
    print(f"c_mid_pf = {p['c_mid'] * 1e12:.2f}")
    print(f"c_bitline_ff = {p['c_bl'] * 1e15:.1f}")
    for h in ("top", "bot"):
        for n, v in p["q"][h].items():
            print(f"q_{h}_{n}_{'pc_per_v' if n.startswith('g_') else 'pc'} = {v * 1e12:.4f}")
    with open(os.path.join(work, "model.json"), "w") as f:
        json.dump(p, f, indent=1)
    walk = dss_model.midrail_walk(p, N_ACCESS)
    print(f"vmid_end_v = {walk['vmid_end']:.4f}")
    # the specification's later work, by the model: four levels, 64 words
    print(f"words64_dv_strobe_mv = {dss_model.dv_at_strobe(p, 64) * 1e3:.1f}")
    for levels, words in ((2, 64), (4, 16), (4, 64)):
        dev = dss_model.stack_walk(p, levels, words, N_ACCESS)
        print(f"stack{levels}_words{words}_vmid_dev_pct = {max(dev):.3f}")
    print(f"access_err_pct = {abs(t_mod - t_ref) / t_ref * 100:.2f}")
    print(f"vmid_1m_dev_pct = {walk['dev_max_pct']:.3f}")


if __name__ == "__main__":
    main()
