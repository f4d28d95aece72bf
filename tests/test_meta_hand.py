import re

import pytest

from benchrun import BROKEN_SIMULATORS, fake_ngspice, figures, run
from test_char_hand import EXTRACTED, capacitors_on, corner, header, netlist, printed, spice, subcircuit

# HAND FIGURE OF THE MASTER'S GROWTH
# tau = C / (gm - 1/RL) for one collector of the master's cross-coupled pair at balance, the
# differential half circuit. gm is one npn13G2's dIC/dVBE at the hold device's own bias, from
# an AC run at 1 GHz, above the self-heating's corner and far below fT. C is the extracted
# capacitance on the collector, the capacitor to the other collector counted twice, plus the
# junction and diffusion capacitances of the hold pair (base-collector twice, as it spans
# both collectors) and of the slave's transparent data pair. Left out: the Miller gain of the
# slave pair's base-collector capacitance, the master's opaque data pair, base-current
# conductances and the loads behind the slave.

# The hand figure lies 16 % (tt) and 21 % (ss) under the growth, the slave's Miller gain among
# what it leaves out. A factor of two either way fails.
HAND_TOLERANCE = 0.35

HOLD = ("xmaster_xq3", "xmaster_xq4")
SLAVE = ("xslave_xq1", "xslave_xq2")
VBIC = ["ic", "ib", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp"]
OVERLAP = ["cbeo", "cbco"]


def devices(lines):
    """{name: (collector, base, emitter)} of every npn13G2 of the DFF."""
    out = {}
    for line in lines:
        t = line.split()
        if len(t) >= 6 and t[0][0] in "xX" and t[5].lower() == "npn13g2":
            out[t[0].lower()] = tuple(n.lower() for n in t[1:4])
    return out


def balance_point(folder, c):
    """Operating point of the DFF with CK high, D at its crossing and the master held at
    balance by the meta bench's conductance."""
    vdd = c["vdd"]
    ck_lo, ck_hi = vdd - c["l2"][0], vdd - c["l2"][1]
    mid = vdd - (c["l1"][0] + c["l1"][1]) / 2
    probes = ["v(xdut.mq)", "v(xdut.mqn)", "v(xdut.xmaster_nh)"]
    for name in HOLD + SLAVE + ("xmaster_xq2", "xmaster_xq1"):
        probes += [f"@q.xdut.{name}.qnpn13g2[{p}]" for p in VBIC]
        probes += [f"@xdut.{name}:npn13g2_nx_vbic[{p}]" for p in OVERLAP]
    deck = (f"* itrim_dff master at balance\n.include {header(folder, c)}\n.include {netlist(folder)}\n"
            f".option reltol=1e-5\nVvcc vcc 0 {vdd:g}\nVvee vee 0 0\nxbias vbias vcc vee itrim_bias\n"
            f"Vck ck vee {ck_hi:g}\nVck_n ckn vee {ck_lo:g}\nVd d vee {mid:g}\nVd_n dn vee {mid:g}\n"
            "xdut d dn ck ckn q qn qe qen vbias vcc vee itrim_dff\n"
            "Bhold xdut.mq xdut.mqn I = v(xdut.mq) - v(xdut.mqn)\n"
            ".control\nset num_threads=1\nop\n" + "".join(f"print {p}\n" for p in probes)
            + "quit\n.endc\n.end\n")
    values = printed(spice(folder, "balance.cir", deck))
    missing = [p for p in probes if p not in values]
    assert not missing, f"the operating point lacks {missing[:3]}"
    return {k: v[0] for k, v in values.items()}


def hold_gm(folder, c, vbe, ic, nx):
    """dIC/dVBE of one npn13G2 with base and collector at vbe over its emitter, at 1 GHz."""
    deck = (f"* npn13G2 gm\n.include {header(folder, c)}\nVb b 0 DC {vbe:.9g} AC 1\nVc c 0 {vbe:.9g}\n"
            f"Xq c b 0 0 npn13G2 Nx={nx}\n.control\nset num_threads=1\nop\nprint -i(vc)\n"
            "ac lin 1 1e9 1e9\nlet g = real(-i(vc))\nprint g\nquit\n.endc\n.end\n")
    values = printed(spice(folder, "gm.cir", deck))
    dc = values["-i(vc)"][0]
    # the same terminal voltages give the hold device's own current
    assert dc == pytest.approx(ic, rel=0.01), (dc, ic)
    return values["g"][0]


def hold_nx(lines, name):
    for line in lines:
        t = line.split()
        if t and t[0].lower() == name:
            found = re.search(r"\bnx=(\d+)", line, re.I)
            assert found, f"{name} has no nx"
            return int(found[1])
    raise AssertionError(f"no device {name}")


def hand_tau(folder, c):
    lines = subcircuit((EXTRACTED / "itrim_dff.spice").read_text(), "itrim_dff")
    nets = devices(lines)
    assert nets["xmaster_xq3"][1:] == ("mq", "xmaster_nh") and nets["xmaster_xq4"][1:] == ("mqn", "xmaster_nh")
    assert nets["xslave_xq1"][1] == "mq" and nets["xslave_xq2"][1] == "mqn"
    op = balance_point(folder, c)

    def q(name, p):
        return op[f"@q.xdut.{name}.qnpn13g2[{p}]"]

    def overlap(name, p):
        return op[f"@xdut.{name}:npn13g2_nx_vbic[{p}]"]

    def be(name):
        return q(name, "cbe") + q(name, "cbex") + overlap(name, "cbeo")

    def bc(name):
        return q(name, "cbc") + q(name, "cbcx") + q(name, "cbep") + overlap(name, "cbco")

    v_mq, v_nh = op["v(xdut.mq)"], op["v(xdut.xmaster_nh)"]
    assert abs(v_mq - op["v(xdut.mqn)"]) < 1e-6, "the master is not at balance"
    ic = q("xmaster_xq4", "ic")
    gm = hold_gm(folder, c, v_mq - v_nh, ic, hold_nx(lines, "xmaster_xq4"))

    # KCL at mq: the load carries Q4's and the opaque Q2's collectors and the bases of Q3
    # and of the slave's Q1.
    i_load = ic + q("xmaster_xq2", "ic") + q("xmaster_xq3", "ib") + q("xslave_xq1", "ib")
    rl = (c["vdd"] - v_mq) / i_load

    per_node = []
    for net, base_dev, coll_dev, slave in (("mq", "xmaster_xq3", "xmaster_xq4", "xslave_xq1"),
                                           ("mqn", "xmaster_xq4", "xmaster_xq3", "xslave_xq2")):
        wire = sum(cap * (2 if other in ("mq", "mqn") else 1) for other, cap in capacitors_on(lines, net))
        hold = be(base_dev) + 2 * (bc("xmaster_xq3") + bc("xmaster_xq4")) + q(coll_dev, "cbcp")
        slave_pair = be(slave) + bc(slave)
        per_node.append((wire, hold, slave_pair))
    wire, hold, slave_pair = (sum(x) / 2 for x in zip(*per_node))
    cap = wire + hold + slave_pair
    return {"tau": cap / (gm - 1 / rl), "gm": gm, "rl": rl, "ic": ic, "cap": cap, "wire": wire,
            "hold": hold, "slave": slave_pair, "vt_gm": ic / (8.617333e-5 * (c["temp"] + 273.15))}


def growth(folder, c):
    net = netlist(folder)
    proc = run(["benches/meta.tcl", "growth"], folder / "bench", net, header(folder, c), vdd=c["vdd"],
               extra={"SIGNOFF_CORNER": c["name"]}, timeout=1200)
    assert proc.returncode == 0, proc.stderr[-2000:]
    return figures(proc.stdout)["tau_growth_ps"] * 1e-12, proc.stdout


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_growth_against_the_hand_figure_of_the_master(tmp_path, name):
    c = corner(name)
    hand = hand_tau(tmp_path / "hand", c)
    simulated, out = growth(tmp_path, c)
    summary = (f"{name}: hand {hand['tau'] * 1e12:.2f} ps = {hand['cap'] * 1e15:.2f} fF "
               f"(wire {hand['wire'] * 1e15:.2f}, hold pair {hand['hold'] * 1e15:.2f}, slave pair "
               f"{hand['slave'] * 1e15:.2f}) / ({hand['gm'] * 1e3:.2f} mS - 1 / {hand['rl']:.2f} ohm); "
               f"I/VT {hand['vt_gm'] * 1e3:.2f} mS; growth {simulated * 1e12:.2f} ps")
    print(summary)
    assert abs(hand["tau"] / simulated - 1) <= HAND_TOLERANCE, summary

    # The resistances cut gm well under I/VT: the figure with I/VT in its place lies outside
    # the tolerance, so the comparison rests on the simulated gm. The growth fits ln
    # straight on both signs.
    ideal = hand["cap"] / (hand["vt_gm"] - 1 / hand["rl"])
    assert abs(ideal / simulated - 1) > HAND_TOLERANCE, summary
    assert len(re.findall(r"^# growth, master (positive|negative)", out, re.M)) == 2


# A BROKEN RUN FAILS THE BENCH

@pytest.mark.parametrize("body", BROKEN_SIMULATORS)
def test_meta_bench_fails_on_a_broken_simulator(tmp_path, body):
    c = corner("tt")
    proc = run(["benches/meta.tcl", "growth"], tmp_path / "bench", netlist(tmp_path), header(tmp_path, c),
               vdd=c["vdd"], path=fake_ngspice(tmp_path, body), timeout=300)
    assert proc.returncode != 0, proc.stdout
    assert figures(proc.stdout) == {}


def test_meta_bench_needs_the_load_latch_and_the_bias_cell(tmp_path):
    c = corner("tt")
    proc = run(["benches/meta.tcl"], tmp_path / "bench", netlist(tmp_path, ("itrim_dff", "itrim_bias")),
               header(tmp_path, c), vdd=c["vdd"], timeout=300)
    assert proc.returncode == 1 and "no itrim_latch" in proc.stderr
