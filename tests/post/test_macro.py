"""Figures of benches/post/macro.py on synthetic runs with known answers."""
import os
import re
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(__file__))
import synth  # noqa: E402
from synth import Pwl, VCORE, VSTACK  # noqa: E402

stim = synth.stim
MACRO = os.path.join(synth.ROOT, "benches", "post", "macro.py")
HALF = VSTACK / 2


def post(bench, d):
    """macro.py as signoff runs it: (exit code, figures printed, stderr)."""
    r = subprocess.run([sys.executable, MACRO, bench], cwd=synth.ROOT, capture_output=True,
                       text=True, env=dict(os.environ, SIGNOFF_DIR=d), timeout=60)
    figs = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", r.stdout, re.M)}
    return r.returncode, figs, r.stderr


class Bench(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.d = self.tmp.name
        synth.run_dir(self.d)

    def tearDown(self):
        self.tmp.cleanup()

    def passes(self, bench):
        rc, figs, err = post(bench, self.d)
        self.assertEqual(rc, 0, err)
        return figs

    def fails(self, bench, *absent):
        rc, figs, err = post(bench, self.d)
        self.assertNotEqual(rc, 0, f"passed with {figs}")
        self.assertIn("post:", err)
        for n in absent:
            self.assertNotIn(n, figs)
        return err


# pattern: wake 1 (bottom half low), readout, inverse written, four access reads, second standby
# with VMID taken to 1.95 V, wake 2 (top half low), readout
P = stim.pattern()
PM = P.marks
PK1, PK2, PACC = PM["wake_first_read"], PM["wake_first_read_2"], PM["access_reads"]


def pe(k):
    return P.cycles[k][0]


def pattern_run(d, delay=None, wrong=(), glitch=None, level=None, peak=1.75, dip=1.60, at_acc=1.683,
                lag=(0.5, 0.5), force=1.95):
    sig = {"v(CLK)": synth.clock(P)}
    s = Pwl(0.0)
    s.step(pe(12), VCORE)
    s.step(pe(PM["sleep_fall_cycle"]) + lag[0], 0.0)
    s.step(pe(PM["second_sleep"]) - 10, VCORE)
    s.step(pe(PM["sleep_fall_cycle_2"]) + lag[1], 0.0)
    sig["v(SLEEP)"] = s
    v = Pwl(1.35)                               # the bench's start: top half at 1.95 V
    v.to(pe(PM["sleep_fall_cycle"]) + 1, 1.35)
    v.to(pe(PK1) - 2, HALF)
    kd = PK1 + 5
    v.to(pe(kd) + 8, HALF)
    v.to(pe(kd) + 10, dip)
    v.to(pe(kd) + 12, HALF)
    v.to(pe(PACC) - 1, HALF)
    v.to(pe(PACC), at_acc)
    v.to(pe(PACC) + 10, at_acc)
    v.to(pe(PACC + 2) + 5, peak)
    v.to(pe(PACC + 2) + 7, HALF)
    v.to(pe(PM["force_start"]), HALF)
    v.to(pe(PM["force_start"]) + 1, force)      # the bench's switch: bottom half at 1.95 V
    v.to(pe(PM["force_end"]), force)
    v.to(pe(PM["force_end"]) + 1, HALF)
    sig["v(VMID)"] = v
    sig.update({"v(READY)": Pwl(VCORE), "v(VSTACK)": Pwl(VSTACK), "v(VCORE)": Pwl(VCORE),
                "i(vstk)": Pwl(-10e-6)})
    reset = [PM["sleep_fall_cycle_2"] + 1]      # FORCE of wake 2 puts Q at 0
    for b, p in enumerate(synth.q_pins(P, delay, wrong, reset, glitch, level)):
        sig[f"v(Q{b})"] = p
    synth.write(os.path.join(d, "pattern.dat"), sig, synth.t_end(P))
    # the standby gates: header gate and clamps' gate of each half, known fractions of the half 1 ns
    # before the access reads (VMID at HALF) and 2 ns before the second standby's end (VMID at force)
    t_off = pe(PM["second_sleep"]) + 10
    g = {"v(VMID)": v, "v(VSTACK)": Pwl(VSTACK)}
    for n, ready, standby in (("b.xpg.pd", 0.1, 0.9 * force), ("b.xpg.cn", 0.0, force),
                              ("t.xpg.pd", HALF + 0.2 * HALF, force + 0.5 * (VSTACK - force)),
                              ("t.xpg.cn", HALF, VSTACK)):
        w = Pwl(ready)
        w.step(t_off, standby)
        g[f"v(xdut.xcore.xh{n})"] = w
    synth.write(os.path.join(d, "gates.dat"), g, synth.t_end(P), columns=["time"] + list(g))


# access reads PACC..PACC+3 change all 16 bits; reads outside the window are slow, and must not
# count, one of them valid only 4.5 ns before the sampling point
SLOW = {(PK1 + 2, 0): 8.0, (PK2 + 8, 1): 9.0, (PK1 + 4, 10): 15.0}


class Pattern(Bench):
    def test_gates(self):
        pattern_run(self.d, dict(SLOW))
        figs = self.passes("pattern")
        want = {"pd_b_ready": 6.1, "cn_b_ready": 0.0, "pd_t_ready": 20.0, "cn_t_ready": 0.0,
                "pd_b_standby": 90.0, "cn_b_standby": 100.0, "pd_t_standby": 50.0,
                "cn_t_standby": 100.0}
        for n, v in want.items():
            self.assertAlmostEqual(figs[f"gate_{n}_pct"], v, places=1, msg=n)

    def test_gates_missing(self):
        pattern_run(self.d, dict(SLOW))
        os.remove(os.path.join(self.d, "gates.dat"))
        self.fails("pattern", "gate_pd_b_standby_pct")

    def test_clean(self):
        pattern_run(self.d, dict(SLOW))
        f = self.passes("pattern")
        self.assertEqual(f["bit_errors"], 0)
        self.assertEqual(f["bit_errors_bottom_low"], 0)
        self.assertEqual(f["bit_errors_top_low"], 0)
        self.assertAlmostEqual(f["t_access_ns"], 3.0, places=3)
        self.assertAlmostEqual(f["vmid_second_standby_v"], 1.95, places=3)
        self.assertEqual(f["holds"], 1)
        self.assertEqual(f["sim_seconds"], 12)

    def access(self, a, b):
        d = dict(SLOW)
        d.update({(PACC + 1, 3): a, (PACC + 2, 12): b, (PACC, 5): 3.8, (PACC + 3, 5): 3.4})
        pattern_run(self.d, d)
        return self.passes("pattern")

    def test_access_worst_later_bit(self):
        f = self.access(4.2, 4.6)
        self.assertAlmostEqual(f["t_access_ns"], 4.6, places=3)
        self.assertEqual(f["t_access_worst_bit"], 12)
        self.assertAlmostEqual(f["t_access_b3_ns"], 4.2, places=3)
        self.assertAlmostEqual(f["t_access_b12_ns"], 4.6, places=3)
        self.assertAlmostEqual(f["t_access_b5_ns"], 3.8, places=3)
        self.assertAlmostEqual(f["t_access_b0_ns"], 3.0, places=3)

    def test_access_worst_earlier_bit(self):
        f = self.access(4.6, 4.2)
        self.assertAlmostEqual(f["t_access_ns"], 4.6, places=3)
        self.assertEqual(f["t_access_worst_bit"], 3)
        self.assertAlmostEqual(f["t_access_b3_ns"], 4.6, places=3)
        self.assertAlmostEqual(f["t_access_b12_ns"], 4.2, places=3)

    def test_access_last_crossing(self):
        # bit 7 reaches its value at 2 ns, glitches back at 2.5 ns and settles at 5.2 ns
        d = dict(SLOW)
        d[(PACC + 1, 7)] = 5.2
        pattern_run(self.d, d, glitch={(PACC + 1, 7): (2.0, 2.5)})
        f = self.passes("pattern")
        self.assertAlmostEqual(f["t_access_ns"], 5.2, places=3)
        self.assertEqual(f["t_access_worst_bit"], 7)

    def wake(self, a, b):
        # read 1 of wake 1 holds 0xAAAA (bit 9 a one), of wake 2 0x5555 (bit 4 a one)
        d = dict(SLOW)
        d.update({(PK1, 9): a, (PK2, 4): b})
        pattern_run(self.d, d, lag=(0.5, 0.7))
        return self.passes("pattern")

    def test_wake_first_slower(self):
        f = self.wake(5.5, 4.5)
        w1 = pe(PK1) + 5.5 - (pe(PM["sleep_fall_cycle"]) + 0.5)
        w2 = pe(PK2) + 4.5 - (pe(PM["sleep_fall_cycle_2"]) + 0.7)
        self.assertAlmostEqual(w1, 65.0)
        self.assertAlmostEqual(f["wake_bottom_low_ns"], w1, places=2)
        self.assertAlmostEqual(f["wake_top_low_ns"], w2, places=2)
        self.assertAlmostEqual(f["wake_ns"], w1, places=2)

    def test_wake_second_slower(self):
        f = self.wake(4.5, 6.5)
        w2 = pe(PK2) + 6.5 - (pe(PM["sleep_fall_cycle_2"]) + 0.7)
        self.assertAlmostEqual(f["wake_bottom_low_ns"], 64.0, places=2)
        self.assertAlmostEqual(f["wake_top_low_ns"], w2, places=2)
        self.assertAlmostEqual(f["wake_ns"], w2, places=2)

    def test_bit_error_bottom_low(self):
        pattern_run(self.d, dict(SLOW), wrong={(PK1 + 7, 6)})
        f = self.passes("pattern")
        self.assertEqual((f["bit_errors"], f["bit_errors_bottom_low"], f["bit_errors_top_low"]),
                         (1, 1, 0))

    def test_bit_error_top_low(self):
        pattern_run(self.d, dict(SLOW), wrong={(PK2 + 3, 13), (PK2 + 9, 0)})
        f = self.passes("pattern")
        self.assertEqual((f["bit_errors"], f["bit_errors_bottom_low"], f["bit_errors_top_low"]),
                         (2, 0, 2))

    def test_bit_error_levels(self):
        # a zero at 70 % and a one at 30 % of the core rail at the sampling point: both errors
        pattern_run(self.d, dict(SLOW), level={(PK1 + 7, 3): 0.7 * VCORE, (PK1 + 7, 4): 0.3 * VCORE})
        f = self.passes("pattern")
        self.assertEqual((f["bit_errors"], f["bit_errors_bottom_low"]), (2, 2))

    def test_vmid_bottom_half_highest(self):
        pattern_run(self.d, dict(SLOW), peak=1.75, dip=1.60, at_acc=1.683)
        f = self.passes("pattern")
        self.assertAlmostEqual(f["v_half_max_v"], 1.75, places=4)
        self.assertAlmostEqual(f["vmid_at_access_reads_pct"], 2.0, places=3)
        self.assertAlmostEqual(f["vmid_over_access_reads_pct"], (1.75 / HALF - 1) * 100, places=3)

    def test_vmid_top_half_highest(self):
        pattern_run(self.d, dict(SLOW), peak=1.70, dip=1.52, at_acc=1.617)
        f = self.passes("pattern")
        self.assertAlmostEqual(f["v_half_max_v"], VSTACK - 1.52, places=4)
        self.assertAlmostEqual(f["vmid_at_access_reads_pct"], -2.0, places=3)
        self.assertAlmostEqual(f["vmid_over_access_reads_pct"], (1.70 / HALF - 1) * 100, places=3)

    def test_second_standby_not_forced(self):
        pattern_run(self.d, dict(SLOW), force=1.85)
        self.fails("pattern", "bit_errors", "t_access_ns")


# midrail: writes that flip the low byte, then the high byte, each followed by a read
M = stim.midrail()
MM = M.marks
MK = MM["wake_first_read"]


def me(k):
    return M.cycles[k][0]


def midrail_run(d, lo, hi, wrong=()):
    """VMID 5 % high half a microsecond after wake (before the measured span), lo % high in the
    low-byte flips and hi % low in the high-byte flips; the stack draws 100 uA before the span, 12
    after."""
    t_from = me(MK) + 1000.0
    sig = {"v(CLK)": synth.clock(M), "v(SLEEP)": Pwl(0.0), "v(READY)": Pwl(VCORE),
           "v(VSTACK)": Pwl(VSTACK), "v(VCORE)": Pwl(VCORE)}
    sig["v(SLEEP)"].step(pe(12), VCORE)
    sig["v(SLEEP)"].step(me(MM["sleep_fall_cycle"]) + 0.5, 0.0)
    v = Pwl(1.95)
    v.to(me(MM["sleep_fall_cycle"]) + 1, 1.95)
    v.to(me(MK) - 2, HALF)
    for t, x in ((me(MK) + 498, HALF), (me(MK) + 500, HALF * 1.05), (me(MK) + 502, HALF),
                 (t_from + 48, HALF), (t_from + 50, HALF * (1 + lo / 100)), (t_from + 52, HALF),
                 (me(MM["flip_high"] + 10), HALF), (me(MM["flip_high"] + 10) + 2, HALF * (1 - hi / 100)),
                 (me(MM["flip_high"] + 10) + 4, HALF)):
        v.to(t, x)
    sig["v(VMID)"] = v
    i = Pwl(-100e-6)
    i.step(t_from - 5, -12e-6)
    sig["i(vstk)"] = i
    for b, p in enumerate(synth.q_pins(M, wrong=wrong)):
        sig[f"v(Q{b})"] = p
    synth.write(os.path.join(d, "midrail.dat"), sig, synth.t_end(M))


class Midrail(Bench):
    def test_high_flips_worse(self):
        midrail_run(self.d, 1.5, 2.5)
        f = self.passes("midrail")
        self.assertEqual(f["bit_errors"], 0)
        self.assertAlmostEqual(f["vmid_dev_pct"], 2.5, places=3)
        self.assertAlmostEqual(f["vmid_dev_low_flip_pct"], 1.5, places=3)
        self.assertAlmostEqual(f["vmid_dev_high_flip_pct"], 2.5, places=3)
        self.assertAlmostEqual(f["i_stack_ua"], 12.0, places=3)
        self.assertAlmostEqual(f["v_half_max_v"], HALF * 1.05, places=4)

    def test_low_flips_worse(self):
        midrail_run(self.d, 2.5, 1.5)
        f = self.passes("midrail")
        self.assertAlmostEqual(f["vmid_dev_pct"], 2.5, places=3)
        self.assertAlmostEqual(f["vmid_dev_low_flip_pct"], 2.5, places=3)
        self.assertAlmostEqual(f["vmid_dev_high_flip_pct"], 1.5, places=3)

    def test_bit_error(self):
        k = M.reads[11][0]
        midrail_run(self.d, 1.5, 2.5, wrong={(k, 2)})
        self.assertEqual(self.passes("midrail")["bit_errors"], 1)


# powerup: VSTACK ramps over 1 us, READY rises, two writes and two reads
U = stim.powerup()


def ue(k):
    return U.cycles[k][0]


def powerup_run(d, t_ready=1254.3, peak=1.80, dip=1.60, ready_dip=None, wrong=()):
    sig = {"v(CLK)": synth.clock(U), "v(SLEEP)": Pwl(0.0), "v(VCORE)": Pwl(VCORE),
           "i(vstk)": Pwl(-1e-6)}
    vs = Pwl(0.0)
    vs.to(1000.0, VSTACK)
    sig["v(VSTACK)"] = vs
    v = Pwl(0.0)
    for t, x in ((600, 0.99), (700, peak), (800, 1.32), (1000, HALF), (1100, dip), (1150, HALF)):
        v.to(t, x)
    sig["v(VMID)"] = v
    r = Pwl(0.0)
    if t_ready is not None:
        r.step(t_ready, VCORE)
    if ready_dip is not None:                   # low from 0.5 to 0.1 ns before that edge
        r.step(ready_dip - 0.5, 0.0)
        r.step(ready_dip - 0.1, VCORE)
    sig["v(READY)"] = r
    for b, p in enumerate(synth.q_pins(U, wrong=wrong)):
        sig[f"v(Q{b})"] = p
    synth.write(os.path.join(d, "powerup.dat"), sig, synth.t_end(U))


class Powerup(Bench):
    def test_clean_bottom_half_highest(self):
        powerup_run(self.d)
        f = self.passes("powerup")
        self.assertEqual((f["bit_errors"], f["ready_ok"]), (0, 1))
        self.assertAlmostEqual(f["t_ready_us"], 1.2543, places=4)
        self.assertAlmostEqual(f["v_half_max_v"], 1.80, places=4)

    def test_top_half_highest(self):
        powerup_run(self.d, peak=1.70, dip=1.40)
        self.assertAlmostEqual(self.passes("powerup")["v_half_max_v"], 1.90, places=4)

    def test_ready_low_at_an_access(self):
        powerup_run(self.d, ready_dip=ue(U.marks["first_access"] + 1))
        f = self.passes("powerup")
        self.assertEqual(f["ready_ok"], 0)
        self.assertAlmostEqual(f["t_ready_us"], 1.2543, places=4)

    def test_ready_never_rises(self):
        powerup_run(self.d, t_ready=None)
        f = self.passes("powerup")
        self.assertEqual(f["ready_ok"], 0)
        self.assertNotIn("t_ready_us", f)

    def test_bit_error(self):
        powerup_run(self.d, wrong={(U.reads[1][0], 15)})
        f = self.passes("powerup")
        self.assertEqual((f["bit_errors"], f["ready_ok"]), (1, 0))


class Standby(Bench):
    """The standby deck prints its own figures; the post checks the co-simulation and the holds."""

    def test_holds(self):
        self.assertEqual(self.passes("standby")["holds"], 1)

    def test_hold_on_no_node(self):
        with open(os.path.join(self.d, "run.sp"), "w") as f:
            f.write(synth.RUN_SP.replace("shold_vmid a vh", "shold_vmid vmidd vh"))
        self.assertIn("no node", self.fails("standby", "holds"))

    def test_no_deck(self):
        os.remove(os.path.join(self.d, "run.sp"))
        self.fails("standby", "holds")

    def test_cosim_desync(self):
        with open(os.path.join(self.d, "run.log"), "a") as f:
            f.write("Warning: XSPICE time is behind vtime\n")
        self.fails("standby", "holds")

    def test_no_log(self):
        os.remove(os.path.join(self.d, "run.log"))
        self.fails("standby", "holds")


class Garbled(Bench):
    """A missing, cut or garbled waveform file fails the run and prints none of its figures."""
    FIGS = ("bit_errors", "t_access_ns", "wake_ns", "v_half_max_v")

    def setUp(self):
        super().setUp()
        self.path = os.path.join(self.d, "pattern.dat")
        pattern_run(self.d, dict(SLOW))
        self.lines = open(self.path).read().splitlines(keepends=True)

    def rewrite(self, lines):
        with open(self.path, "w") as f:
            f.write("".join(lines))
        self.fails("pattern", *self.FIGS)

    def test_missing(self):
        os.remove(self.path)
        self.fails("pattern", *self.FIGS)

    def test_empty(self):
        self.rewrite([])

    def test_header_only(self):
        self.rewrite(self.lines[:1])

    def test_one_row(self):
        self.rewrite(self.lines[:2])

    def test_ends_early(self):
        self.rewrite(self.lines[:len(self.lines) * 2 // 3])

    def test_cut_within_a_row(self):
        self.rewrite(self.lines[:-1] + [self.lines[-1][:40]])

    def test_no_header(self):
        self.rewrite(self.lines[1:])

    def test_column_missing(self):
        out = []
        for line in self.lines:
            w = line.split()
            out.append(" ".join(w[:10] + w[11:]) + "\n")
        self.rewrite(out)

    def test_bad_number(self):
        n = len(self.lines) // 2
        self.rewrite(self.lines[:n] + [self.lines[n].replace("e", "x", 3)] + self.lines[n + 1:])

    def test_nan(self):
        # a NaN on every Q pin at one read's sampling point would count no error
        k, _, _ = P.reads[20]
        ts = (pe(k) + P.cycles[k][1] - 0.5) * 1e-9
        out = self.lines[:1]
        for line in self.lines[1:]:
            w = line.split()
            if abs(float(w[0]) - ts) < 3e-9:
                w[8:] = ["nan"] * 16
            out.append(" ".join(w) + "\n")
        self.rewrite(out)

    def test_rows_out_of_order(self):
        n = len(self.lines) // 2
        self.rewrite(self.lines[:n] + [self.lines[n + 1], self.lines[n]] + self.lines[n + 2:])


if __name__ == "__main__":
    unittest.main()
