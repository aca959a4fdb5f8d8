"""The model's fits (model/bench.py) and equations (model/dss_model.py) on block runs with known answers."""
import contextlib
import io
import json
import math
import os
import random
import re
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import decks  # noqa: E402
import dss_model  # noqa: E402

VDD, VCORE = 3.3, 1.8
NS, PC = 1e-9, 1e-12
N_SA, PERIOD = 32, 2.0
# the sense amplifier's copies' offsets (on the sweep's half steps, where the fit places them) and latch
SA_OS = [-0.0125, -0.0075, -0.0025, 0.0025, 0.0075, 0.0125, 0.0025, -0.0025] * 4
SA_A, SA_TAU = 0.05 * NS, 0.04 * NS


def sa_trip(path):
    """sa_trip.txt as wrdata writes it without wr_singlescale (time before each vector: t x t saen
    t d0 ...): each copy's o1 - o2 turns at its offset, and passes half the rail a - tau ln|x - os|
    after the strobe."""
    _, xs = decks.sa_deck("h", "n", ROOT, 1.0, n=N_SA, period=PERIOD)
    vh = VDD / 2
    rows = []
    for k, x in enumerate(xs):
        t0 = k * PERIOD
        t_on, t_dec = t0 + 0.425, t0 + 1.55
        res = [min(1.0, (SA_A - SA_TAU * math.log(abs(x - o))) / NS) for o in SA_OS]
        sgn = [1.0 if x > o else -1.0 for o in SA_OS]
        pts = [(t0, 0.0, [0.0] * N_SA), (t_on, vh, [0.0] * N_SA)]
        # each copy at 0.3 of the rail from half its resolution time, at 0.6 from it
        for r in sorted(set(res) | {x / 2 for x in res}):
            pts.append((t_on + r, vh, [s * (0.6 if r >= q else 0.3 if r >= q / 2 else 0.0) * vh
                                       for s, q in zip(sgn, res)]))
        pts.append((t_dec, vh, [s * vh for s in sgn]))
        for t, sae, d in pts:
            vals = [x, sae] + d
            rows.append("".join(f"{t * NS: .8e} {v: .8e} " for v in vals))
    with open(path, "w") as f:
        f.write("\n".join(rows) + "\n")
    return xs


def stdev(xs):
    m = sum(xs) / len(xs)
    return math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


class SenseAmp(unittest.TestCase):
    def test_offsets_and_latch(self):
        with tempfile.TemporaryDirectory() as d:
            xs = sa_trip(os.path.join(d, "sa_trip.txt"))
            mean, sigma, tau, a = bench.sa_offsets(d, xs, N_SA, PERIOD)
        self.assertAlmostEqual(mean, sum(SA_OS) / N_SA, delta=1e-6)
        self.assertAlmostEqual(sigma, stdev(SA_OS), delta=1e-6)
        self.assertAlmostEqual(tau / SA_TAU, 1.0, delta=1e-3)
        self.assertAlmostEqual(a / SA_A, 1.0, delta=1e-3)


# block runs' figures: stage times in ns from each read's half clock edge
UP = {"top": 0.30, "bot": 0.25}
HALF = {1: 2.0, 0: 2.2}                 # half clock to the sense amplifier's output
SLICE = {1: 2.4, 0: 2.3}                # half clock to bit 8's core-rail pulse
SADONE = {1: 1.9, 0: 1.95}
DOWN = {"top": {1: 0.35, 0: 0.40}, "bot": {1: 0.30, 0: 0.33}}
LATCH = {"top": {1: 0.30, 0: 0.28}, "bot": {1: 0.25, 0: 0.27}}
SLICE7 = {1: 0.5, 0: 0.45}              # bit 7's strobe done to its output
TIMER = {"pr": 0.1, "pf": 0.6, "wl": 0.8, "wf": 1.5, "se": 1.6, "sf": 2.5, "df": 3.0}
I_CELL, CELL_SIGMA = 20e-6, 0.05
BLB_90_70 = 0.5                          # ns from 90 % to 70 % of the half on a read of a 1
C_MID = 100 * PC
# each half's charge by kind (pC, pC/V), the slopes with its own voltage
Q = {"top": {"r": 2.0, "w": 3.0, "flip": 0.05, "g_r": 1.5, "g_w": 2.0},
     "bot": {"r": 1.8, "w": 2.7, "flip": 0.04, "g_r": 1.2, "g_w": 1.6}}


def core_ref(bit, d):
    return 3.0 + 0.01 * bit if d else 3.2 + 0.01 * bit


def nominal(bit, d):
    if bit == 8:
        return UP["top"] + SLICE[d] + LATCH["top"][d]
    if bit == 7:
        return UP["bot"] + SADONE[d] + SLICE7[d] + DOWN["bot"][d] + LATCH["bot"][d]
    h = "top" if bit > 8 else "bot"
    return UP[h] + HALF[d] + DOWN[h][d] + LATCH[h][d]


def block_runs():
    """What model/bench.py reads from each deck's run, in seconds, volts, amperes and coulombs."""
    s = {"s1clk": 100.0, "s1t": 100.0 + UP["top"], "s1b": 100.0 + UP["bot"]}
    for k, d in decks.READS.items():
        ck = decks.edge(k) + 0.5
        s.update({f"s2ck{k}": ck, f"s2ot{k}": ck + HALF[d], f"s2s8{k}": ck + SLICE[d],
                  f"s2wl{k}": ck + TIMER["wl"], f"s2se{k}": ck + TIMER["se"], f"s2sd{k}": ck + SADONE[d]})
        s.update({f"s2{x}{k}": ck + TIMER[x] for x in ("pr", "pf", "wf", "sf", "df")})
    s = {n: v * NS for n, v in s.items()}
    for k, d in decks.READS.items():
        s[f"s2q{k}"] = s[f"s2q8{k}"] = VCORE * d
    s.update({"s2bl4": 1.60, "s2blb4": 1.45, "s2bl5": 1.47, "s2blb5": 1.60,
              "s2b90": 85 * NS, "s2b70": (85 + BLB_90_70) * NS, "s4i": -C_MID * 0.02 / 20e-9})
    for h in ("top", "bot"):
        for sfx, d, at in (("t", 1, 70.1), ("f", 0, 50.1)):
            s[f"s3i{h}{sfx}"] = at * NS
            s[f"s3o{h}{sfx}"] = (at + DOWN[h][d]) * NS
            s[f"s3q{h}{sfx}"] = (at + DOWN[h][d] + LATCH[h][d]) * NS
            s[f"s3v{h}{sfx}"] = VCORE * d
    slice7 = {f"s7_{i}": [[10 * NS, (10 + SLICE7[d]) * NS, VCORE * d]] for i, d in enumerate((1, 0))}
    slice7 = {n: v[0] for n, v in slice7.items()}
    z = math.sqrt(31 / 32)
    cell = {f"cell{i}": [I_CELL * (1 + CELL_SIGMA * (z if i % 2 else -z))] for i in range(32)}
    core = {}
    for k, d in decks.READS.items():
        for b in range(16):
            core[f"core_q{b}_{k}"] = [(50 + core_ref(b, d)) * NS, 50 * NS, VCORE * d]
    # cycle charges: writes 1-3 and 6 (6 flips every bit, 8 a half), reads 4 and 5, then VMID held
    # 0.1 V higher: a read (8) and a write of the stored data (9)
    dvh = {"top": -decks.DV_MID, "bot": decks.DV_MID}
    for k in range(1, len(decks.SEQ_CORE) + 1):
        q = {}
        for h, c in Q.items():
            q[h] = {1: c["w"], 2: c["w"], 3: c["w"], 4: c["r"] + 0.1, 5: c["r"] - 0.1,
                    6: c["w"] + 8 * c["flip"], 7: 0.3, 8: c["r"] + c["g_r"] * dvh[h],
                    9: c["w"] + c["g_w"] * dvh[h]}[k] * PC
        core[f"core_charge{k}"] = [-q["top"], q["top"] - q["bot"]]
    out = {"stages": {n: [v] for n, v in s.items()}, "slice7": slice7, "sa": {}, "cell": cell,
           "core": core}
    return out


class Bench(unittest.TestCase):
    """model/bench.py's fits from the block runs, with ngspice's runs replaced by their figures."""

    @classmethod
    def setUpClass(cls):
        runs = block_runs()
        tmp = tempfile.TemporaryDirectory()
        sa_trip(os.path.join(tmp.name, "sa_trip.txt"))
        env = {"SIGNOFF_DIR": tmp.name, "SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp",
               "SIGNOFF_VDD": str(VDD), "SIGNOFF_VCORE": str(VCORE)}
        saved = (bench.run, bench.N_ACCESS, {k: os.environ.get(k) for k in env})
        bench.run = lambda name, text, work: runs[name]
        bench.N_ACCESS = 2000
        os.environ.update(env)
        out, err = io.StringIO(), io.StringIO()
        cls.exit = None
        try:
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                bench.main()
            with open(os.path.join(tmp.name, "model.json")) as f:
                cls.p = json.load(f)
        except SystemExit as e:
            cls.exit = f"model/bench.py exited ({e.code}): {err.getvalue()}"
        finally:
            bench.run, bench.N_ACCESS = saved[0], saved[1]
            for k, v in saved[2].items():
                if v is None:
                    os.environ.pop(k)
                else:
                    os.environ[k] = v
            tmp.cleanup()
        cls.f = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", out.getvalue(), re.M)}

    def setUp(self):
        if self.exit:
            self.fail(self.exit)

    def test_charges_and_slopes(self):
        for h, c in Q.items():
            for n, v in c.items():
                unit = "pc_per_v" if n.startswith("g_") else "pc"
                self.assertAlmostEqual(self.f[f"q_{h}_{n}_{unit}"], v, places=4, msg=f"{h} {n}")

    def test_capacitances(self):
        self.assertAlmostEqual(self.f["c_mid_pf"], C_MID / PC, places=2)
        c_bl = I_CELL * BLB_90_70 * NS / (0.2 * VDD / 2)
        self.assertAlmostEqual(self.f["c_bitline_ff"], c_bl * 1e15, places=1)
        self.assertAlmostEqual(self.f["words64_dv_strobe_mv"],
                               I_CELL * (TIMER["se"] - TIMER["wl"]) * NS / (4 * c_bl) * 1e3, places=1)

    def test_cells_and_sense_amplifier(self):
        self.assertAlmostEqual(self.f["cell_i_sigma_pct"], CELL_SIGMA * 100, places=2)
        self.assertAlmostEqual(self.f["sa_offset_sigma_mv"], stdev(SA_OS) * 1e3, places=2)
        self.assertAlmostEqual(self.f["dv_bl_mv"], 130.0, places=1)

    def test_access_by_bit(self):
        for b in range(16):
            self.assertAlmostEqual(self.f[f"bit{b}_model_ns"], max(nominal(b, d) for d in (1, 0)),
                                   places=3, msg=f"bit {b}")
            self.assertAlmostEqual(self.f[f"bit{b}_core_ns"], max(core_ref(b, d) for d in (1, 0)),
                                   places=3, msg=f"bit {b}")
        t_mod = max(nominal(b, d) for b in range(16) for d in (1, 0))
        t_ref = max(core_ref(b, d) for b in range(16) for d in (1, 0))
        self.assertAlmostEqual(self.f["model_access_ns"], t_mod, places=3)
        self.assertAlmostEqual(self.f["core_access_ns"], t_ref, places=3)
        self.assertAlmostEqual(self.f["access_err_pct"], abs(t_mod - t_ref) / t_ref * 100, places=2)

    def test_parameters(self):
        p = self.p
        self.assertAlmostEqual(p["t_sadone"] / NS, min(SADONE[d] - TIMER["se"] for d in (1, 0)), places=9)
        self.assertAlmostEqual(p["t_wl_open"] / NS, TIMER["wf"] - TIMER["wl"], places=9)
        self.assertAlmostEqual(p["t_bl_split"] / NS, TIMER["se"] - TIMER["wl"], places=9)
        self.assertAlmostEqual(p["i_cell"], I_CELL, places=12)
        self.assertAlmostEqual(p["sa_tau"] / SA_TAU, 1.0, delta=1e-3)
        for d in (1, 0):
            self.assertAlmostEqual(p["t_ck_sadone"][str(d)] / NS, SADONE[d], places=9)
            self.assertAlmostEqual(p["t_half_slice"][str(d)] / NS, SLICE[d], places=9)

    def test_stages(self):
        self.assertAlmostEqual(self.f["stage_up_top_ns"], UP["top"], places=3)
        self.assertAlmostEqual(self.f["stage_up_bot_ns"], UP["bot"], places=3)
        for h in ("top", "bot"):
            self.assertAlmostEqual(self.f[f"stage_down_{h}_ns"], max(DOWN[h].values()), places=3)
            self.assertAlmostEqual(self.f[f"stage_latch_{h}_ns"], max(LATCH[h].values()), places=3)
        for d in (1, 0):
            self.assertAlmostEqual(self.f[f"stage_bitline_{d}_ns"], TIMER["se"] - TIMER["wl"], places=3)
            self.assertAlmostEqual(self.f[f"stage_sa_{d}_ns"], HALF[d] - TIMER["se"], places=3)


def params(qt, qb, g, c_mid=C_MID):
    """Model parameters with one charge an access for each half, whatever its kind, and one slope."""
    p = {"vdd": VDD, "v_half0": VDD / 2, "c_mid": c_mid, "c_bl": 30e-15, "i_cell": I_CELL,
         "t_wl_open": 0.7 * NS, "t_bl_split": 0.8 * NS}
    p["q"] = {h: {"r": q * PC, "w": q * PC, "flip": 0.0, "g_r": g * PC, "g_w": g * PC}
              for h, q in (("top", qt), ("bot", qb))}
    return p


class Midrail(unittest.TestCase):
    def test_balanced(self):
        w = dss_model.midrail_walk(params(2.0, 2.0, 1.0), 2000)
        self.assertAlmostEqual(w["vmid_end"], VDD / 2, places=9)
        self.assertAlmostEqual(w["dev_max_pct"], 0.0, places=9)

    def test_top_draws_more(self):
        # VMID settles where 2 g x = qt - qb: 10 mV above the middle for 0.01 pC and 0.5 pC/V
        w = dss_model.midrail_walk(params(2.01, 2.0, 0.5), 3000)
        self.assertAlmostEqual(w["vmid_end"], VDD / 2 + 0.01, places=5)
        self.assertAlmostEqual(w["dev_max_pct"], 0.01 / (VDD / 2) * 100, places=3)

    def test_bottom_draws_more(self):
        w = dss_model.midrail_walk(params(2.0, 2.01, 0.5), 3000)
        self.assertAlmostEqual(w["vmid_end"], VDD / 2 - 0.01, places=5)

    def test_no_slope_steps(self):
        # without the slope, each access moves VMID by (qt - qb) / C
        w = dss_model.midrail_walk(params(2.01, 2.0, 0.0), 100)
        self.assertAlmostEqual(w["vmid_end"], VDD / 2 + 100 * 0.01 * PC / C_MID, places=9)

    def test_flips(self):
        # writes move VMID by each half's flips: 0.1 pC a flip in the top half, 0.03 in the bottom
        p = params(0.0, 0.0, 0.0)
        p["q"]["top"]["flip"], p["q"]["bot"]["flip"] = 0.1 * PC, 0.03 * PC
        rng = random.Random(1)
        mem = [rng.getrandbits(16) for _ in range(16)]
        ft = fb = 0
        for _ in range(200):
            word = rng.randrange(16)
            if rng.random() >= 0.5:
                new = rng.getrandbits(16)
                ft += bin((mem[word] ^ new) >> 8).count("1")
                fb += bin((mem[word] ^ new) & 0xFF).count("1")
                mem[word] = new
        self.assertGreater(ft, 100)
        w = dss_model.midrail_walk(p, 200)
        self.assertAlmostEqual(w["vmid_end"], VDD / 2 + (0.1 * ft - 0.03 * fb) * PC / C_MID, places=9)

    def test_stack_two_levels_as_midrail(self):
        dev = dss_model.stack_walk(params(2.01, 2.0, 0.5), 2, 16, 3000)
        self.assertEqual(len(dev), 1)
        self.assertAlmostEqual(dev[0], 0.01 / (VDD / 2) * 100, places=3)

    def test_stack_four_levels_balanced(self):
        self.assertEqual(dss_model.stack_walk(params(2.0, 2.0, 0.5), 4, 16, 500), [0.0] * 3)

    def test_strobe_split(self):
        # the split at the strobe falls as the bitline lengthens
        p = params(2.0, 2.0, 0.5)
        self.assertAlmostEqual(dss_model.dv_at_strobe(p, 64), I_CELL * 0.8 * NS / (4 * 30e-15), places=9)
        self.assertAlmostEqual(dss_model.dv_at_strobe(p, 1), VDD / 2)


class Access(unittest.TestCase):
    def p(self):
        p = {"t_up": dict(UP), "t_half": dict(HALF), "t_half_slice": dict(SLICE),
             "t_down": DOWN, "t_lat": LATCH, "t_ck_sadone": dict(SADONE),
             "t_sadone_ot_slice7": dict(SLICE7), "t_saen": 0.0, "t_sadone": 0.1 * NS,
             "dv_bl": 0.13, "sa_a": SA_A, "sa_tau": SA_TAU, "sa_os_sigma": 0.0,
             "cell_i_sigma_rel": 0.0}
        for k in ("t_up", "t_half", "t_half_slice", "t_ck_sadone", "t_sadone_ot_slice7"):
            p[k] = {a: v * NS for a, v in p[k].items()}
        p["t_down"] = {h: {d: v * NS for d, v in x.items()} for h, x in DOWN.items()}
        p["t_lat"] = {h: {d: v * NS for d, v in x.items()} for h, x in LATCH.items()}
        return p

    def test_nominal(self):
        p = self.p()
        for b in range(16):
            for d in (1, 0):
                self.assertAlmostEqual(dss_model.bit_nominal(p, b, d) / NS, nominal(b, d), places=9)

    def test_weak_cell_resolves_late(self):
        # half the read current: the latch resolves tau ln 2 later than at the nominal split
        p = self.p()
        t = dss_model.bit_access(p, 3, 1, 0.5, 0.0)
        self.assertAlmostEqual((t - dss_model.bit_nominal(p, 3, 1)) / (SA_TAU * math.log(2)), 1.0,
                               places=6)

    def test_offset_against_the_value(self):
        # an offset takes from the split of the value it opposes and adds to the other's
        p = self.p()
        self.assertIsNone(dss_model.bit_access(p, 3, 1, 1.0, 0.14))
        self.assertIsNotNone(dss_model.bit_access(p, 3, 0, 1.0, 0.14))
        self.assertIsNone(dss_model.bit_access(p, 3, 0, 1.0, -0.14))

    def test_spread_without_mismatch(self):
        s = dss_model.access_spread(self.p())
        worst = max(nominal(b, d) for b in range(16) for d in (1, 0))
        mean = sum(max(nominal(b, d) for d in (1, 0)) for b in range(16)) / 16
        self.assertEqual((s["n"], s["errors"]), (256, 0))
        self.assertAlmostEqual(s["worst"] / NS, worst, places=9)
        self.assertAlmostEqual(s["mean"] / NS, mean, places=9)


if __name__ == "__main__":
    unittest.main()
