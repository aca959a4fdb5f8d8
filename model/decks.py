"""dilstacksram model: the block decks whose runs give the model its parameters."""

T0 = 2.0      # ns, first rising edge of the clock (the FORCE cycle)
TCK = 20.0    # ns, 50 MHz
EDGE = 0.1    # ns, source edges before the kit drivers

# cycle k (1..6) after FORCE: (kind, word, data); data is the value written to every bit
SEQ = [("w", 5, 1), ("w", 5, 1), ("w", 10, 0), ("r", 5, None), ("r", 10, None), ("w", 5, 0)]
READS = {4: 1, 5: 0}          # cycle: value read on every bit
CHARGE = {"w_same": 2, "w_flip": 6, "r": (4, 5), "r_hi": 8, "w_hi": 9}
# the core's sequence goes on with VMID held DV_MID higher from an idle cycle: a read, and a write
# of the stored data
SEQ_CORE = SEQ + [("idle", 0, None), ("r", 5, None), ("w", 5, 0)]
DV_MID = 0.1
T_END = T0 + TCK * (len(SEQ) + 1)
T_END_CORE = T0 + TCK * (len(SEQ_CORE) + 1)


def edge(k):
    return T0 + TCK * k


def pwl(levels, lo, hi):
    """A PWL source text from a list of (time_ns, 0/1) steps, each a EDGE-long ramp."""
    pts = [(0.0, levels[0][1])]
    for t, v in levels[1:]:
        if v != pts[-1][1]:
            pts += [(t, pts[-1][1]), (t + EDGE, v)]
    txt = " ".join(f"{t:.3f}n {{{lo}+({hi}-{lo})*{v}}}" for t, v in pts)
    return f"pwl({txt})"


def steps(per_cycle, force, lead):
    """Levels that take per_cycle[k-1] from edge(k) - lead, and force in the FORCE cycle."""
    lv = [(0.0, force)]
    for k, v in enumerate(per_cycle, start=1):
        lv.append((edge(k) - lead, v))
    return lv


def clock(seq=SEQ):
    lv = [(0.0, 0)]
    for k in range(len(seq) + 1):
        lv += [(edge(k), 1), (edge(k) + TCK / 2, 0)]
    return lv


HEAD = """* {title}
.include {header}
.include {netlist}
.include {root}/macro/dss_wires.sp
.include {root}/macro/dss_array.sp
.include {root}/macro/dss_half.sp
.include {root}/macro/dss_decap.sp
.include {root}/benches/inc/pins.sp
.param vhalf={{vdd/2}}
.options klu
.options bypass=0
"""

def rails(h):
    """The half's rails and the names used for them."""
    return ("vstack", "vmid") if h == "top" else ("vmid", "vss")


def down_chain(h, cols):
    """Down-shifters of the half's columns to the core rail, and the output latches with pin loads."""
    vh, vl = rails(h)
    out = []
    for c in cols:
        out.append(f"xdt{c} otn{c} sn{c} rst_dn {vh} {vl} vcore vss dss_lsh")
        out.append(f"xdf{c} ofn{c} rn{c} rst_dn {vh} {vl} vcore vss dss_lsh")
        out.append(f"xol{c} sn{c} rn{c} rst_dn q{c} vcore vss dss_outlat")
        out.append(f"cws{c} sn{c} vss {{w_dn_out}}\ncwr{c} rn{c} vss {{w_dn_out}}")
        out.append(f"xql{c} q{c} vcore vss qload")
    return "\n".join(out) + "\n"


def half_inst():
    """The top half, and the drawn slice on its edge column; the bottom half's side of the slice
    rests (precharge on, wordline, strobes and write pulses low)."""
    ports = " ".join(f"dt{i} df{i}" for i in range(7))
    outs = " ".join(f"otn{i} ofn{i}" for i in range(7))
    edge = "ble blbe wle hpre_n hsaen hsadone hwen"
    return (f"xh vstack vmid hclk hcenb hweb ha0 ha1 ha2 ha3 {ports} {outs} {edge} hpon dss_half\n"
            f"xsl vstack vmid vss vcore rst_dn bl7 blb7 vss vss vss vss vss vss vss ot7_n of7_n"
            f" {edge} dt8 df8 s8_n r8_n dss_slice\n"
            "xol8 s8_n r8_n rst_dn q8 vcore vss dss_outlat\nxql8 q8 vcore vss qload\n"
            + down_chain("top", list(range(7))))


def supplies():
    s = ["vstk vstack 0 {vdd}", "vmd vmid 0 {vhalf}", "vcr vcore 0 {vcore}", "vgnd vss 0 0"]
    return "\n".join(s) + "\n"


def core_deck(header, netlist, root, vdd, vcore):
    """The macro's core (both halves, the slice, every shifter and latch) driven at its pins as the
    controller drives it, VMID held at half the stack: each bit's read access, and each cycle's
    charge from VSTACK and into VMID."""
    t = [HEAD.format(title="model: the core from its pins", header=header, netlist=netlist,
                     root=root), ".include {}/macro/dss_core.sp\n".format(root),
         supplies().replace("vmd vmid 0 {vhalf}", "vmd vmid 0 pwl(0 {{vhalf}} {a:.1f}n {{vhalf}} {b:.1f}n {{vhalf+{dv}}})"
                            .format(a=edge(len(SEQ) + 1) + 4, b=edge(len(SEQ) + 1) + 6, dv=DV_MID))]
    words = [w for _, w, _ in SEQ_CORE]
    writes = [1 if k == "w" else 0 for k, _, _ in SEQ_CORE]
    lead = 8.0
    pins = {"clk": clock(SEQ_CORE),
            "frc": [(0.0, 0), (edge(0), 1), (edge(0) + TCK / 2, 0)],
            "run": [(0.0, 0), (edge(0) + TCK / 2, 1)],
            "rst_dn": [(0.0, 1), (edge(0) + TCK / 2, 0)],
            "pon": [(0.0, 0), (0.5, 1)],
            "cen_g": steps([1 if k == "idle" else 0 for k, _, _ in SEQ_CORE], 1, lead),
            "wr_d": steps(writes, 0, lead),
            "wen": steps([1 - w for w in writes], 1, lead)}
    for b in range(4):
        pins[f"a{b}"] = steps([(w >> b) & 1 for w in words], 0, lead)
    data = [d if d is not None else 0 for _, _, d in SEQ_CORE]
    for b in range(16):
        pins[f"d{b}"] = steps(data, 0, lead)
    for p, lv in pins.items():
        t.append(f"vs_{p} s_{p} 0 {pwl(lv, 0, 'vcore')}\n")
        t.append(f"xpd_{p} s_{p} {p} vcore vss pindrv\n")
    d = " ".join(f"d{b}" for b in range(16))
    q = " ".join(f"q{b}" for b in range(16))
    t.append(f"xcore clk cen_g wen wr_d a0 a1 a2 a3 {d} {q} run frc rst_dn pon vstack vmid vcore vss"
             " dss_core\n")
    t.append("".join(f"xql{b} q{b} vcore vss qload\n" for b in range(16)))
    t.append(measures_core(vcore))
    return "".join(t)


def measures_core(vcore):
    # largest step 0.2 ns, because at 1 ns the charges per access moved by up to 26 % (design failures)
    m = [".control", "tran 0.2n {:.1f}n".format(T_END_CORE)]
    for k in READS:
        m.append(f"meas tran m_tclk{k} when v(clk)={vcore / 2:.4f} rise=1 td={edge(k) - 1:.1f}n")
        for b in range(16):
            m.append(f"meas tran m_t{b}_{k} when v(q{b})={vcore / 2:.4f} cross=1 td={edge(k):.1f}n")
            m.append(f"meas tran m_v{b}_{k} find v(q{b}) at={edge(k) + 15:.1f}n")
    for k in range(1, len(SEQ_CORE) + 1):
        m.append(f"meas tran m_qs{k} integ i(vstk) from={edge(k):.1f}n to={edge(k) + TCK:.1f}n")
        m.append(f"meas tran m_qm{k} integ i(vmd) from={edge(k):.1f}n to={edge(k) + TCK:.1f}n")
    for k in READS:
        for b in range(16):
            m.append(f'echo "core_q{b}_{k} = $&m_t{b}_{k} $&m_tclk{k} $&m_v{b}_{k}"')
    for k in range(1, len(SEQ_CORE) + 1):
        m.append(f'echo "core_charge{k} = $&m_qs{k} $&m_qm{k}"')
    m += [".endc", ".end", ""]
    return "\n".join(m)


def stage_deck(header, netlist, root, vdd, vcore):
    """Each stage alone: the clock's gate and up-shifters into a timer each (S1), the top half
    driven at its own level by kit drivers (S2), the down-shifters and latches of both halves
    driven by a kit stage like a sense amplifier's (S3), the split decoupling (S4)."""
    t = [HEAD.format(title="model: stages", header=header, netlist=netlist, root=root), supplies()]
    # S1: the CLK pin with its eight register loads, one gate, two up-shifters, two timers
    ck = clock()
    t.append(f"vs_clk s_clk 0 {pwl(ck, 0, 'vcore')}\nxpd_clk s_clk clk vcore vss pindrv\n")
    t.append(f"vs_frc s_frc 0 {pwl([(0.0, 0), (edge(0), 1), (edge(0) + TCK / 2, 0)], 0, 'vcore')}\n"
             "xpd_frc s_frc frc vcore vss pindrv\n")
    t.append("".join(f"xrl{i} vss rl{i} clk vcore vss dss_dff\n" for i in range(8)))
    t.append("xgck clk vcore frc ckc vcore vss dss_fgate\n")
    t.append("cw_ck ckc vss {2*w_wp_core}\n")
    t.append("xu_t ckc s1t vmid vcore vss vstack vmid dss_lsh\ncw_t s1t vmid {w_up_out}\n"
             "xtim_t s1t vstack vmid tp1 tw1 ts1 td1 te1 vstack vmid dss_timer\n")
    t.append("xu_b ckc s1b vss vcore vss vmid vss dss_lsh\ncw_b s1b vss {w_up_out}\n"
             "xtim_b s1b vmid vss tp2 tw2 ts2 td2 te2 vmid vss dss_timer\n")
    # S2: the top half alone, its inputs from kit drivers on its own rails
    words = [w for _, w, _ in SEQ]
    cenb = [1 if k == "idle" else 0 for k, _, _ in SEQ]
    web = [0 if k == "w" else 1 for k, _, _ in SEQ]
    hp = {"hclk": ck, "hcenb": steps(cenb, 1, 0.0), "hweb": steps(web, 1, 0.0)}
    for b in range(4):
        hp[f"ha{b}"] = steps([(w >> b) & 1 for w in words], 1, 0.0)
    for i in range(7):
        for nm, val in (("dt", 1), ("df", 0)):
            lv = [(0.0, 0)]
            for k, (kind, _, d) in enumerate(SEQ, start=1):
                if kind == "w" and d == val:
                    lv += [(edge(k) + 0.5, 1), (edge(k) + TCK / 2 - 0.5, 0)]
            hp[f"{nm}{i}"] = lv
    hp["hpon"] = [(0.0, 0), (0.5, 1)]
    for p, lv in hp.items():
        t.append(f"vs_{p} s_{p} vmid {pwl(lv, 0, 'vhalf')}\n")
        t.append(f"xpd_{p} s_{p} {p} vstack vmid pindrv\n")
    t.append(f"vs_rst s_rst 0 {pwl([(0.0, 1), (edge(0) + TCK / 2, 0)], 0, 'vcore')}\n"
             "xpd_rst s_rst rst_dn vcore vss pindrv\n")
    # bit 8's write pulses reach the slice's up-shifters at the core level, FORCE first
    for nm in ("dt", "df"):
        lv = [(0.0, 0), (edge(0), 1), (edge(0) + TCK / 2, 0)] + hp[nm + "0"][1:]
        t.append(f"vs_{nm}8 s_{nm}8 0 {pwl(lv, 0, 'vcore')}\n"
                 f"xpd_{nm}8 s_{nm}8 {nm}8 vcore vss pindrv\n")
    t.append("".join(f"cw_{n} {n} vmid {{w_up_out}}\n" for n in
                     ["hclk", "hcenb", "hweb", "ha0", "ha1", "ha2", "ha3", "hpon"]))
    t.append(half_inst())
    # S3: down-shifters and latches of each half, driven like a sense amplifier's output stage
    pulses = {"t": [(0.0, 1), (30.0, 0), (35.0, 1), (70.0, 0), (75.0, 1)],
              "f": [(0.0, 1), (50.0, 0), (55.0, 1)]}
    for h in ("top", "bot"):
        vh, vl = rails(h)
        for s, lv in pulses.items():
            t.append(f"vs3{h}{s} u3{h}{s} {vl} {pwl(lv, 0, 'vhalf')}\n")
            t.append(f"xi3{h}{s} u3{h}{s} m3{h}{s} {vh} {vl} s3inv wn=0.42 wp=0.84\n")
            t.append(f"xo3{h}{s} m3{h}{s} o3{h}{s} {vh} {vl} s3inv wn=0.42 wp=0.42\n"
                     f"cw3{h}{s} o3{h}{s} {vl} {{w_sa_out}}\n")
        t.append(f"xd3{h}t o3{h}t s3{h}s rst_dn {vh} {vl} vcore vss dss_lsh\n"
                 f"xd3{h}f o3{h}f s3{h}r rst_dn {vh} {vl} vcore vss dss_lsh\n"
                 f"cw3{h}s s3{h}s vss {{w_dn_out}}\ncw3{h}r s3{h}r vss {{w_dn_out}}\n"
                 f"xl3{h} s3{h}s s3{h}r rst_dn q3{h} vcore vss dss_outlat\n"
                 f"xq3{h} q3{h} vcore vss qload\n")
    t.append(".subckt s3inv a y vh vl wn=0.42 wp=0.84\n"
             "xn y a vl vl sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}\n"
             "xp y a vh vh sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}\n"
             ".ends\n")
    # S4: the split decoupling, its middle node ramped by 20 mV in 20 ns
    t.append("vdst dcs 0 {vdd}\nvdmid dcm 0 pwl(0 {vhalf-0.01} 100n {vhalf-0.01} 120n {vhalf+0.01})\n"
             "xdct dcs dcm dss_decap\nxdcb dcm 0 dss_decap\n")
    t.append(measures_stage(vdd, vcore))
    return "".join(t)


def measures_stage(vdd, vcore):
    hv = f"{vdd * 3 / 4:.4f}"
    m = [".control", "tran 0.2n {:.1f}n".format(T_END)]
    # S1
    m.append(f"meas tran m_s1clk when v(clk)={vcore / 2:.4f} rise=1 td={edge(4) - 1:.1f}n")
    m.append(f"meas tran m_s1t when v(s1t)={hv} rise=1 td={edge(4) - 1:.1f}n")
    m.append(f"meas tran m_s1b when v(s1b)={vdd / 4:.4f} rise=1 td={edge(4) - 1:.1f}n")
    # S2
    for k, v in READS.items():
        o = "otn6" if v else "ofn6"
        m.append(f"meas tran m_s2ck{k} when v(hclk)={hv} rise=1 td={edge(k) - 1:.1f}n")
        m.append(f"meas tran m_s2ot{k} when v({o})={hv} fall=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2wl{k} when v(xh.wl{SEQ[k - 1][1]})={hv} rise=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2se{k} when v(hsaen)={hv} rise=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2sd{k} when v(hsadone)={hv} rise=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2bl{k} find v(xh.bl6) when v(hsaen)={hv} rise=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2blb{k} find v(xh.blb6) when v(hsaen)={hv} rise=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2q{k} find v(q6) at={edge(k) + 15:.1f}n")
        m.append(f"meas tran m_s2s8{k} when v({'s8_n' if v else 'r8_n'})={vcore / 2:.4f} fall=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2pr{k} when v(hpre_n)={hv} rise=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2pf{k} when v(hpre_n)={hv} fall=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2wf{k} when v(xh.wl{SEQ[k - 1][1]})={hv} fall=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2sf{k} when v(hsaen)={hv} fall=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2df{k} when v(hsadone)={hv} fall=1 td={edge(k):.1f}n")
        m.append(f"meas tran m_s2q8{k} find v(q8) at={edge(k) + 15:.1f}n")
    # the bitline's slope on the read of a 1 (blb6 falls): 90 % to 70 % of the half's swing
    k = min(READS)
    for n, f in (("b90", 0.9), ("b70", 0.7)):
        m.append(f"meas tran m_s2{n} when v(xh.blb6)={vdd / 2 * (1 + f):.4f} fall=1 td={edge(k):.1f}n")
    # S3: t pulses at 30 and 70 ns, f pulse at 50 ns
    for h in ("top", "bot"):
        th = f"{vdd * 3 / 4:.4f}" if h == "top" else f"{vdd / 4:.4f}"
        for s, at in (("t", 70.0), ("f", 50.0)):
            m.append(f"meas tran m_s3i{h}{s} when v(o3{h}{s})={th} fall=1 td={at:.1f}n")
            m.append(f"meas tran m_s3o{h}{s} when v(s3{h}{'s' if s == 't' else 'r'})={vcore / 2:.4f} fall=1 td={at:.1f}n")
            m.append(f"meas tran m_s3q{h}{s} when v(q3{h})={vcore / 2:.4f} cross=1 td={at:.1f}n")
            m.append(f"meas tran m_s3v{h}{s} find v(q3{h}) at={at + 4:.1f}n")
    # S4
    m.append("meas tran m_s4i avg i(vdmid) from=105n to=118n")
    names = ["s1clk", "s1t", "s1b"]
    for k in READS:
        names += [f"s2{x}{k}" for x in ("ck", "ot", "wl", "se", "sd", "bl", "blb", "q", "s8", "q8",
                                          "pr", "pf", "wf", "sf", "df")]
    for h in ("top", "bot"):
        for s in ("t", "f"):
            names += [f"s3{x}{h}{s}" for x in ("i", "o", "q", "v")]
    names += ["s2b90", "s2b70", "s4i"]
    m += [f'echo "{n} = $&m_{n}"' for n in names]
    m += [".endc", ".end", ""]
    return "\n".join(m)


def slice7_deck(header, netlist, root, vdd, vcore, tim):
    """Bit 7's side of the drawn slice on the bottom half's rails, with the rest of its column (15
    cells, the wire estimate), its down-shifters and latch; the timer's pulses from kit drivers at
    the times the half's own timer gave (tim: ns from the clock edge). Reads a 1, then a 0."""
    t = [HEAD.format(title="model: bit 7 in the slice", header=header, netlist=netlist, root=root),
         supplies()]
    starts = (10.0, 30.0)
    pulses = {"pre7_n": ("pr", "pf"), "wl0": ("wl", "wf"), "wl1": ("wl", "wf"),
              "saen7": ("se", "sf"), "sadone7": ("sd", "df")}
    for n, (a, b) in pulses.items():
        lv = [(0.0, 0)]
        for i, t0 in enumerate(starts):
            if n.startswith("wl") and int(n[2]) != i:
                continue
            lv += [(t0 + tim[a] - EDGE, 1), (t0 + tim[b] - EDGE, 0)]
        t.append(f"vs_{n} s_{n} 0 {pwl(lv, 0, 'vhalf')}\n")
        t.append(f"xpd_{n} s_{n} {n} vmid vss pindrv\n")
    t.append("vs_rst s_rst 0 pwl(0 {vcore} 4n {vcore} 4.1n 0)\nxpd_rst s_rst rst_dn vcore vss pindrv\n")
    t.append("xsl vstack vmid vss vcore rst_dn bl7 blb7 vss pre7_n saen7 sadone7 vss vss vss ot7_n of7_n"
             " bl8 blb8 vmid vmid vmid vmid vmid vss vss s8_n r8_n dss_slice\n")
    t.append("xr0 bl7 blb7 wl0 vmid vss dss_bit6t\nxr1 bl7 blb7 wl1 vmid vss dss_bit6t\n")
    t.append("".join(f"xr{r} bl7 blb7 vss vmid vss dss_bit6t\n" for r in range(2, 15)))
    t.append("cwbl7 bl7 vss {15*w_bl_cell}\ncwblb7 blb7 vss {15*w_bl_cell}\n"
             "cwwl0 wl0 vss {8*w_wl_cell}\ncwwl1 wl1 vss {8*w_wl_cell}\n")
    t.append(down_chain("bot", [7]).replace("otn7", "ot7_n").replace("ofn7", "of7_n"))
    t.append("cwo_t7 ot7_n vss {w_sa_out_rest}\ncwo_f7 of7_n vss {w_sa_out_rest}\n")
    t.append(".ic v(xr0.q)={vhalf} v(xr0.qb)=0 v(xr1.q)=0 v(xr1.qb)={vhalf}\n")
    th = f"{vdd / 4:.4f}"
    m = [".control", "tran 50p 50n"]
    for i, (t0, o) in enumerate(zip(starts, ("ot7_n", "of7_n"))):
        m.append(f"meas tran m_sd{i} when v(sadone7)={th} rise=1 td={t0:.1f}n")
        m.append(f"meas tran m_ot{i} when v({o})={th} fall=1 td={t0:.1f}n")
        m.append(f"meas tran m_q{i} find v(q7) at={t0 + 12:.1f}n")
        m.append(f'echo "s7_{i} = $&m_sd{i} $&m_ot{i} $&m_q{i}"')
    m += [".endc", ".end", ""]
    t.append("\n".join(m))
    return "".join(t)


def sa_deck(header, netlist, root, vcm, n=32, xmax=0.1, dx=0.005, period=2.0):
    """The sense amplifier with the kit's mismatch: n copies, one input differential stepped
    from -xmax to xmax, one strobe a step; each copy's trip point is its offset."""
    nstep = int(round(2 * xmax / dx)) + 1
    t = [HEAD.format(title="model: sense amplifier offset", header=header, netlist=netlist,
                     root=root).replace(".include " + root + "/macro/dss_array.sp\n", "")
         .replace(".include " + root + "/macro/dss_half.sp\n", ""),
         ".param MC_MM_SWITCH=1\n", "vh vh 0 {vhalf}\nvl vl 0 0\n"]
    xs = [-xmax + dx * k for k in range(nstep)]
    pts = []
    for k, x in enumerate(xs):
        pts += [(k * period, x), ((k + 1) * period - 0.05, x)]
    xp = " ".join(f"{a:.3f}n {v:.4f}" for a, v in pts)
    t.append(f"vx x 0 pwl({xp})\n")
    t.append(f"bp blp 0 v={vcm:.5f}+v(x)/2\nbn bln 0 v={vcm:.5f}-v(x)/2\n")
    sp = " ".join(f"{k * period + 0.4:.3f}n 0 {k * period + 0.45:.3f}n {{vhalf}} "
                  f"{k * period + 1.6:.3f}n {{vhalf}} {k * period + 1.65:.3f}n 0" for k in range(nstep))
    t.append(f"vsaen saen vl pwl(0 0 {sp})\n")
    for i in range(n):
        t.append(f"xsa{i} blp bln saen vl ot{i} of{i} vh vl dss_sa\n")
    t.append(".control\ntran 20p {:.3f}n\n".format(nstep * period))
    vecs = " ".join(f"v(xsa{i}.o1)-v(xsa{i}.o2)" for i in range(n))
    t.append(f"wrdata sa_trip.txt v(x) v(saen) {vecs}\n.endc\n.end\n")
    return "".join(t), xs


def cell_deck(header, netlist, root, n=32):
    """The bit cell's read current with the kit's mismatch: n cells holding 0, wordline and
    bitlines at the half's rail."""
    t = [HEAD.format(title="model: cell read current", header=header, netlist=netlist, root=root)
         .replace(".include " + root + "/macro/dss_array.sp\n", "")
         .replace(".include " + root + "/macro/dss_half.sp\n", ""),
         ".param MC_MM_SWITCH=1\n", "vh vh 0 {vhalf}\nvl vl 0 0\n"]
    for i in range(n):
        t.append(f"vb{i} vh b{i} 0\nxc{i} b{i} vh vh vh vl dss_bit6t\n")
    ic = " ".join(f"v(xc{i}.q)=0 v(xc{i}.qb)={{vhalf}}" for i in range(n))
    t.append(f".ic {ic}\n.control\ntran 1p 200p uic\n")
    t += [f"meas tran m_ic{i} find i(vb{i}) at=190p\n" for i in range(n)]
    t += [f'echo "cell{i} = $&m_ic{i}"\n' for i in range(n)]
    t.append(".endc\n.end\n")
    return "".join(t)
