"""stack_ratio: the technique itself. The core with both halves stacked across VSTACK, VMID free,
against the same core with both halves on one rail of half that voltage (tools/unstack.py), with
reads and writes alternating at 50 MHz: the current each draws from its supplies, and their ratio."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import decks  # noqa: E402

N_CYC = 12          # accesses after FORCE: write, read, write, read ...
FROM_CYC = 3        # the mean is taken from this access on
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10\n"


def fail(msg):
    print(f"stack_ratio: {msg}", file=sys.stderr)
    sys.exit(1)


def deck(stacked, header, netlist, root, vcore):
    seq = []
    for k in range(N_CYC):
        word = k // 2
        data = 0x5555 if (k // 2) % 2 == 0 else 0xAAAA
        seq.append(("w" if k % 2 == 0 else "r", word, data))
    lead = 8.0
    lv = lambda vals, force: decks.steps(vals, force, lead)
    pins = {"clk": decks.clock(seq),
            "frc": [(0.0, 0), (decks.edge(0), 1), (decks.edge(0) + decks.TCK / 2, 0)],
            "run": [(0.0, 0), (decks.edge(0) + decks.TCK / 2, 1)],
            "rst_dn": [(0.0, 1), (decks.edge(0) + decks.TCK / 2, 0)],
            "pon": [(0.0, 0), (0.5, 1)],
            "cen_g": lv([0] * N_CYC, 1),
            "wr_d": lv([1 if k == "w" else 0 for k, _, _ in seq], 0),
            "wen": lv([0 if k == "w" else 1 for k, _, _ in seq], 1)}
    for b in range(4):
        pins[f"a{b}"] = lv([(w >> b) & 1 for _, w, _ in seq], 0)
    for b in range(16):
        pins[f"d{b}"] = lv([(d >> b) & 1 for _, _, d in seq], 0)
    t = [f"* stack_ratio: the core {'stacked' if stacked else 'unstacked'}\n",
         f".include {header}\n.include {netlist}\n",
         "".join(f".include {root}/{f}\n" for f in ("macro/dss_wires.sp", "macro/dss_array.sp",
                                                     "macro/dss_half.sp", "macro/dss_decap.sp",
                                                     "benches/inc/pins.sp")),
         ".options klu\n.options bypass=0\n.options itl1=1000\n"]
    if stacked:
        t.append(f".include {root}/macro/dss_slice.sp\n.include {root}/macro/dss_core.sp\n"
                 "vrail vstack 0 {vdd}\n.ic v(vmid)={vdd/2}\n")
        core = "dss_core"
    else:
        t.append(f".include {root}/build/dss_core_u.sp\n"
                 "vrail vstack 0 {vdd/2}\nvj vmid vstack 0\n")
        core = "dss_core_u"
    t.append("vcr vcore 0 {vcore}\nvgnd vss 0 0\n")
    for p, levels in pins.items():
        t.append(f"vs_{p} s_{p} 0 {decks.pwl(levels, 0, 'vcore')}\nxpd_{p} s_{p} {p} vcore vss pindrv\n")
    d = " ".join(f"d{b}" for b in range(16))
    q = " ".join(f"q{b}" for b in range(16))
    t.append(f"xcore clk cen_g wen wr_d a0 a1 a2 a3 {d} {q} run frc rst_dn pon vstack vmid vcore vss"
             f" {core}\n")
    t.append("".join(f"xql{b} q{b} vcore vss qload\n" for b in range(16)))
    t0, t1 = decks.edge(FROM_CYC), decks.edge(N_CYC + 1)
    t.append(f".control\ntran 50p {t1:.1f}n\n"
             f"meas tran m_irail avg i(vrail) from={t0:.1f}n to={t1:.1f}n\n"
             f"meas tran m_icore avg i(vcr) from={t0:.1f}n to={t1:.1f}n\n"
             f"meas tran m_vmid avg v(vmid) from={t0:.1f}n to={t1:.1f}n\n")
    # the last two reads: word 4 (0x5555) and word 5 (0xAAAA), on bits 0 and 15
    names = []
    for k in (N_CYC - 2, N_CYC):
        for b in (0, 15):
            t.append(f"meas tran m_q{b}_{k} find v(q{b}) at={decks.edge(k) + 15:.1f}n\n")
            names.append(f"$&m_q{b}_{k}")
    t.append('echo "rail = $&m_irail $&m_icore $&m_vmid"\n')
    t.append(f'echo "reads = {" ".join(names)}"\n.endc\n.end\n')
    return "".join(t)


def run(name, text, work):
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(work, name + ".log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", path], cwd=work, stdout=f, stderr=subprocess.STDOUT,
                            timeout=3000).returncode
    out = open(log).read()
    if rc != 0 or re.search(r"^(Error|.*error:)", out, re.M | re.I):
        fail(f"{name}: ngspice failed (exit {rc}); see {log}")
    vals = {}
    for m in re.finditer(r"^(rail|reads) = (.*)$", out, re.M):
        vals[m.group(1)] = [float(x) for x in m.group(2).split()]
    if len(vals.get("rail", [])) != 3 or len(vals.get("reads", [])) != 4:
        fail(f"{name}: no currents measured; see {log}")
    return vals


def main():
    env = os.environ
    work, hdr, net = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    root = os.getcwd()
    vdd, vcore = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VCORE"])
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    subprocess.run([sys.executable, "tools/unstack.py", "build/dss_core_u.sp"], check=True)
    res = {}
    for stacked in (True, False):
        name = "stacked" if stacked else "unstacked"
        r = run(name, deck(stacked, hdr, net, root, vcore), work)
        got = [v > vcore / 2 for v in r["reads"]]
        if got != [True, False, False, True]:
            fail(f"{name}: bits 0 and 15 of words 4 and 5 read {r['reads']}")
        res[name] = r["rail"]
        print(f"{name}_rail_ua = {-r['rail'][0] * 1e6:.2f}")
        print(f"{name}_core_ua = {-r['rail'][1] * 1e6:.2f}")
        print(f"{name}_vmid_v = {r['rail'][2]:.4f}")
    print(f"rail_current_ratio = {res['unstacked'][0] / res['stacked'][0]:.3f}")
    print(f"rail_power_ratio = {res['unstacked'][0] * vdd / 2 / (res['stacked'][0] * vdd):.3f}")
    print(f"core_current_ratio = {res['unstacked'][1] / res['stacked'][1]:.3f}")


if __name__ == "__main__":
    main()
