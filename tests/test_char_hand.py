import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))    # run as a script

from benchrun import figures, run
from itrim.liberty import pin_capacitances, table
from itrim.speed import crossings, delay_figures, interpolate, parse_wrdata

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
EXTRACTED = ROOT / "build/extracted"
CHARACTERISED = ROOT / "build/lib"
SPEED = (ROOT / "benches/speed.tcl").read_text()

# TOLERANCES
# Started as the characteriser's runs, the reference deck is within 2 % of the table. Q and
# QE differ by about 25 %, and a rising and a falling transition by about 30 %.
TABLE_TOLERANCE = 0.05
# Four latch inputs taken as their Liberty capacitances make QE 6 to 8 % fast at tt.
LOAD_TOLERANCE = 0.10
# The hand sum is within 4 % of the characterised D at tt and ss (the capacitors alone are
# under a third of it), and within 2 % of the DFF's CKN at ss (the capacitors 43 %).
PIN_TOLERANCE = 0.10

PORTS = ["D", "DN", "CK", "CKN", "Q", "QN", "QE", "QEN", "VBIAS", "VCC", "VEE"]
BASE_CHARGES = ["qbe", "qbc", "cbex", "cbcx", "cbep", "ib"]


def agree(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)


# CORNER, HEADER AND NETLIST

def corner(name):
    """Supply, temperature, model sections and drive levels of char/grid.tcl."""
    script = (f"source char/grid.tcl\nset c [dict get $corners {name}]\n"
              "puts [dict get $c vdd]\nputs [dict get $c temp]\nputs [join [dict get $c models]]\n"
              "puts $l1\nputs $l2\nputs $slews\nputs $loads\nputs $energy_before\nputs $energy_after\n"
              "puts $pin_slew\n")
    proc = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    vdd, temp, models, l1, l2, slews, loads, before, after, pin_slew = proc.stdout.splitlines()
    return {"name": name, "vdd": float(vdd), "temp": float(temp), "models": models.split(),
            "l1": [float(x) for x in l1.split()], "l2": [float(x) for x in l2.split()],
            "slews": [float(x) for x in slews.split()], "loads": [float(x) for x in loads.split()],
            "before": float(before), "after": float(after), "pin_slew": float(pin_slew)}


def header(folder, c):
    """The characteriser's model header at this corner."""
    models = KIT / "libs.tech/ngspice/models"
    pairs = zip(c["models"][::2], c["models"][1::2])
    lines = [f"* {c['name']}", *(f".lib {models}/{f} {s}" for f, s in pairs),
             f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {c['temp']:g}",
             f".param vdd={c['vdd']:g}"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(folder, cells=("itrim_dff", "itrim_latch", "itrim_bias")):
    paths = [EXTRACTED / f"{cell}.spice" for cell in cells]
    for p in paths:
        assert p.is_file(), f"{p.relative_to(ROOT)} is missing: run make extracted"
    path = folder / "cells.spice"
    path.write_text("".join(p.read_text() for p in paths))
    return path


def characterised(cell, name="tt", folder=CHARACTERISED):
    path = Path(folder) / name / f"{cell}.json"
    assert path.is_file(), f"{path} is missing: make build-libs characterises it"
    fig = json.loads(path.read_text())
    assert (fig["cell"], fig["corner"]) == (cell, name), path
    return fig


def spice(folder, name, text):
    """Run one deck in batch in its folder and return ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / name).write_text(text)
    proc = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          timeout=3600, env=dict(os.environ, PDK="ihp-sg13g2"))
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log[-2000:]
    assert not re.search(r"Error|error:|Timestep too small|no convergence|aborted", log), log[-2000:]
    # A singular matrix passes when gmin stepping completes after it, as in benches/lib.tcl.
    at = log.find("singular matrix")
    assert at < 0 or "gmin stepping completed" in log[at:], log[at:at + 400]
    return proc.stdout


def printed(out):
    """Values of each `name = value` line, in order."""
    values = {}
    for m in re.finditer(r"^(\S+) = (\S+)$", out, re.M):
        values.setdefault(m[1], []).append(float(m[2]))
    return values


# D PIN
# The hand figure of D: the extracted capacitors on D and the charge that the bases on D take,
# between the operating point at D low and the state 2 ns after D has risen, with CK held.

def subcircuit(text, cell):
    m = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text.replace("\n+", " "), re.M | re.S | re.I)
    assert m, f"no subcircuit {cell}"
    return m[0].splitlines()


def capacitors_on(lines, net):
    """(other net, farads) of each capacitor between net and another net."""
    out = []
    for line in lines:
        t = line.split()
        if t and t[0][0] in "cC" and len(t) >= 4:
            a, b = t[1], t[2]
            if net in (a, b) and a != b:
                out.append((b if a == net else a, float(t[3])))
    return out


def bases_on(lines, net):
    """(name, collector, emitter) of each npn13G2 whose base is net."""
    out = []
    for line in lines:
        t = line.split()
        if len(t) >= 6 and t[0][0] in "xX" and t[5].lower() == "npn13g2" and t[2] == net:
            out.append((t[0].lower(), t[1], t[3]))
    return out


def node(net):
    return net.lower() if net in PORTS else f"xdut.{net.lower()}"


def pin_capacitance(folder, c, pin, sources, title):
    """fF of an itrim_dff pin that the sources step once: wiring, bases and their sum, and the
    step of the master's mqn - mq."""
    lines = subcircuit((EXTRACTED / "itrim_dff.spice").read_text(), "itrim_dff")
    wires = capacitors_on(lines, pin)
    bases = bases_on(lines, pin)
    assert wires and bases, f"itrim_dff has no capacitor or no npn13G2 base on {pin}"
    vdd = c["vdd"]
    d_low, d_high = vdd - c["l1"][0], vdd - c["l1"][1]
    nets = {node(n) for n, _ in wires} | {node(n) for _, cn, en in bases for n in (cn, en)}
    nets = sorted((nets | {pin.lower(), "xdut.mq", "xdut.mqn"}) - {"vee"})
    probes = [f"v({n})" for n in nets]
    for name, _, _ in bases:
        probes += [f"@q.xdut.{name}.qnpn13g2[{p}]" for p in BASE_CHARGES]
        probes += [f"@xdut.{name}:npn13g2_nx_vbic[{p}]" for p in ("cbeo", "cbco")]

    # A second operating point after the step can land the opaque master in its other state
    # (seen at ss), so the second state is the end of a transient instead, as in the
    # characteriser's run: the step comes at 100 ps and is read 2 ns later.
    stop = 100.0 + c["after"]
    deck = (f"* {title}\n"
            f".include {header(folder, c)}\n.include {netlist(folder, ('itrim_dff', 'itrim_bias'))}\n"
            f".option reltol=1e-5\nVvcc vcc 0 {vdd:g}\nVvee vee 0 0\nxbias vbias vcc vee itrim_bias\n"
            f"{sources}xdut d dn ck ckn q qn qe qen vbias vcc vee itrim_dff\n"
            f".nodeset v(xdut.mq)={d_low:g} v(xdut.mqn)={d_high:g} v(q)={d_low:g} v(qn)={d_high:g}\n"
            ".control\nset num_threads=1\nop\n"
            + "".join(f"print {p}\n" for p in probes)
            + f"tran 1p {stop:g}p 0 1p\nlet k = length(time) - 1\n"
            + "".join(f"print {p}[k]\n" if p.startswith("v(") else f"print {p}\n" for p in probes)
            + ".endc\n.end\n")
    values = printed(spice(folder, f"{pin.lower()}_pin.cir", deck))
    values = {k: values.get(k, []) + values.get(f"{k}[k]", []) for k in probes}
    for p in probes:
        assert len(values[p]) == 2, f"ngspice printed {p} {len(values[p])} times"

    def v(net):
        return [0.0, 0.0] if node(net) == "vee" else values[f"v({node(net)})"]

    def step(x):
        return x[1] - x[0]

    def mean(x):
        return (x[0] + x[1]) / 2

    swing = step(v(pin))
    wire = sum(cap * (swing - step(v(other))) for other, cap in wires)

    # Intrinsic junctions by their charges, the rest as capacitances at the mean of the states
    device = base_current = 0.0
    for name, collector, emitter in bases:
        q = {p: values[f"@q.xdut.{name}.qnpn13g2[{p}]"] for p in BASE_CHARGES}
        overlap = {p: values[f"@xdut.{name}:npn13g2_nx_vbic[{p}]"][0] for p in ("cbeo", "cbco")}
        be = swing - step(v(emitter))
        bc = swing - step(v(collector))
        device += step(q["qbe"]) + step(q["qbc"])
        device += (mean(q["cbex"]) + overlap["cbeo"]) * be
        device += (mean(q["cbcx"]) + mean(q["cbep"]) + overlap["cbco"]) * bc
        base_current += step(q["ib"])
    return {"wire": wire / swing * 1e15, "device": device / swing * 1e15,
            "total": (wire + device) / swing * 1e15, "bases": sorted(b[0] for b in bases),
            "base_current": base_current, "swing": swing,
            "master": step(values["v(xdut.mqn)"]) - step(values["v(xdut.mq)"])}


def ramp(c, lo, hi):
    """PWL points of one step from lo to hi at 100 ps, with the pin edge of the characteriser."""
    edge = c["pin_slew"] / 0.6
    return f"0 {lo:g} {100 - edge / 2:g}p {lo:g} {100 + edge / 2:g}p {hi:g}"


def d_capacitance(folder, c, clock_high):
    """fF of D rising, with CK held, and the master state checked."""
    vdd = c["vdd"]
    d_low, d_high = vdd - c["l1"][0], vdd - c["l1"][1]
    ck_low, ck_high = vdd - c["l2"][0], vdd - c["l2"][1]
    ck, ckn = (ck_high, ck_low) if clock_high else (ck_low, ck_high)
    sources = (f"Vck ck vee {ck:g}\nVck_n ckn vee {ckn:g}\nVd d vee PWL({ramp(c, d_low, d_high)})\n"
               f"Vd_n dn vee PWL({ramp(c, d_high, d_low)})\n")
    hand = pin_capacitance(folder, c, "D", sources, f"D of itrim_dff, CK {'high' if clock_high else 'low'}")
    swing, master = hand["swing"], hand["master"]
    assert abs(swing - (d_high - d_low)) < 1e-6, f"D moves {swing} V"
    if clock_high:
        assert abs(master) < 0.25 * swing, f"the opaque master moves by {master:.3f} V"
    else:
        assert master < -1.5 * swing, f"the transparent master moves by {master:.3f} V"
    return hand


def ckn_capacitance(folder, c):
    """fF of CKN rising with CK falling and D held at 0, which the master then keeps."""
    vdd = c["vdd"]
    d_low, d_high = vdd - c["l1"][0], vdd - c["l1"][1]
    ck_low, ck_high = vdd - c["l2"][0], vdd - c["l2"][1]
    sources = (f"Vck ck vee PWL({ramp(c, ck_high, ck_low)})\nVck_n ckn vee PWL({ramp(c, ck_low, ck_high)})\n"
               f"Vd d vee {d_low:g}\nVd_n dn vee {d_high:g}\n")
    hand = pin_capacitance(folder, c, "CKN", sources, "CKN of itrim_dff, D low")
    assert abs(hand["swing"] - (ck_high - ck_low)) < 1e-6, f"CKN moves {hand['swing']} V"
    assert abs(hand["master"]) < 0.25 * hand["swing"], f"the master moves by {hand['master']:.3f} V"
    return hand


def test_d_capacitance_against_extracted_capacitors_and_base_charge(tmp_path):
    fig = characterised("itrim_dff")
    measured = pin_capacitances(fig)["D"]
    opaque = d_capacitance(tmp_path / "high", corner("tt"), clock_high=True)
    transparent = d_capacitance(tmp_path / "low", corner("tt"), clock_high=False)
    assert opaque["bases"] == ["xmaster_xq1"]
    assert agree(measured, opaque["total"], PIN_TOLERANCE), (measured, opaque)

    # The capacitors alone, or the transparent master, miss by more than the tolerance.
    assert not agree(measured, opaque["wire"], PIN_TOLERANCE), (measured, opaque)
    assert not agree(measured, transparent["total"], PIN_TOLERANCE), (measured, transparent)
    assert transparent["total"] > 1.5 * opaque["total"]

    # The latch is transparent with CK held high, and its D pair is the master's: its
    # Liberty D takes the transparent figure, which signoff's own runs read 27 % low.
    latch = pin_capacitances(characterised("itrim_latch"))["D"]
    assert agree(latch, transparent["total"], PIN_TOLERANCE), (latch, transparent)
    assert not agree(latch, opaque["total"], PIN_TOLERANCE), (latch, opaque)


def test_capacitors_and_bases_on_a_net():
    lines = subcircuit(".subckt cell D DN\nCw0 D DN 1e-15\nCw1 VEE D 2e-15\nCw2 DN VEE 4e-15\n"
                       "Cw3 D D 8e-15\nXq1 c D e VEE npn13g2 nx=1\nXq2 D b e VEE npn13g2 nx=1\n"
                       "X0 VCC D VEE rppd l=1u w=1u b=0\n.ends cell\n", "cell")
    assert capacitors_on(lines, "D") == [("DN", 1e-15), ("VEE", 2e-15)]
    assert bases_on(lines, "D") == [("xq1", "c", "e")]
    with pytest.raises(AssertionError, match="no subcircuit"):
        subcircuit(".subckt other D\n.ends\n", "cell")


def test_missing_or_foreign_figures_fail(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        characterised("itrim_dff", "tt", tmp_path)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt/itrim_dff.json").write_text(json.dumps({"cell": "itrim_latch", "corner": "tt"}))
    with pytest.raises(AssertionError):
        characterised("itrim_dff", "tt", tmp_path)
    (tmp_path / "tt/itrim_dff.json").write_text("{\"cell\": ")
    with pytest.raises(json.JSONDecodeError):
        characterised("itrim_dff", "tt", tmp_path)


# CLOCK TO Q
# The reference is the dff bench's circuit with the grid load on every output. The bench's
# sources start with every pair at its crossing, so the operating point shares each tail
# between its two devices and their self-heating is that of a 50 % duty. A second run starts
# as the characteriser's do (CK high, D low), which leaves the clock pair's devices unevenly
# heated for the whole run.

def setting(name):
    return float(re.search(rf"^set {name} (\S+)", SPEED, re.M)[1])


def window():
    period = setting("period_ps") * 1e-12
    t0 = setting("settle_periods") * period
    return t0, t0 + setting("count_periods") * period


def pair_source(name, p, n, lo, hi, start, first, edges):
    """PWL pair whose P pin is at `start` at 0 and at `first` (lo or hi) by 10 ps, then
    crosses at each (ps, sense) with the bench's edge."""
    full = setting("edge_ps") / 0.6
    level = first
    points = [(0.0, start), (10.0, level)]
    for t, sense in edges:
        target = hi if sense > 0 else lo
        assert target != level, f"source {name}: the edge at {t:g} ps does not change its level"
        points += [(t - full / 2, level), (t + full / 2, target)]
        level = target
    wave = " ".join(f"{t:.6g}p {x:.6g}" for t, x in points)
    mirror = " ".join(f"{t:.6g}p {lo + hi - x:.6g}" for t, x in points)
    return f"V{name} {p} vee PWL({wave})\nV{name}_n {n} vee PWL({mirror})\n"


def reference_deck(c, head, net, load_ff, balanced):
    vdd = c["vdd"]
    period = setting("period_ps")
    periods = int(setting("settle_periods") + setting("count_periods"))
    full = setting("edge_ps") / 0.6
    ck_lo, ck_hi = vdd - c["l2"][0], vdd - c["l2"][1]
    d_lo, d_hi = vdd - c["l1"][0], vdd - c["l1"][1]

    # Clock rising at 100 ps + k periods, D changing in the middle of each clock low
    clock = [(100 + k * period + (period / 2 if odd else 0), -1 if odd else 1)
             for k in range(periods) for odd in (0, 1)]
    data = [(100 + k * period - period / 4, -1 if k % 2 else 1) for k in range(1, periods)]
    ck_start = (ck_lo + ck_hi) / 2 if balanced else ck_hi
    d_start = (d_lo + d_hi) / 2 if balanced else d_lo

    text = (f"* itrim_dff clock-to-Q reference, {load_ff:g} fF on every output\n"
            f".include {head}\n.include {net}\n.option reltol=1e-5\n"
            f"Vvcc vcc 0 {vdd:g}\nVvccd vccd 0 {vdd:g}\nVvee vee 0 0\nxbias vbias vcc vee itrim_bias\n")
    text += pair_source("ck", "ck", "ckn", ck_lo, ck_hi, ck_start, ck_lo, clock)
    text += pair_source("d", "d", "dn", d_lo, d_hi, d_start, d_hi, data)
    text += "xdut d dn ck ckn q qn qe qen vbias vccd vee itrim_dff\n"
    text += "".join(f"C{o} {o} vee {load_ff:g}f\n" for o in ("q", "qn", "qe", "qen"))
    stop = 100 + periods * period + full / 2
    step = setting("max_step_ps")
    text += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
             f"tran {step / 4:g}p {stop:g}p 0 {step:g}p\n"
             "wrdata reference.txt v(ck) v(ckn) v(q) v(qn) v(qe) v(qen)\nquit\n.endc\n.end\n")
    return text


def transitions(t, v, clock, t0, t1):
    """Greatest 20 to 80 % time of pin v after the rising clock crossings in [t0, t1), for
    each sense of the pin."""
    period = setting("period_ps") * 1e-12
    out = {}
    for tc, sense in crossings(t, *clock, t0, t1):
        if sense < 0:
            continue
        before, after = interpolate(t, v, tc - 0.2 * period), interpolate(t, v, tc + 0.45 * period)

        def passes(fraction):
            level = [before + fraction * (after - before)] * len(t)
            return [x for x, _ in crossings(t, v, level, tc, tc + 0.45 * period)]

        low, high = passes(0.2), passes(0.8)
        assert low and high, f"the pin does not switch after the clock at {tc:g} s"
        label = "rise_tr" if after > before else "fall_tr"
        out[label] = max(out.get(label, 0.0), high[0] - low[0])
    return out


def clock_figures(path, t0, t1):
    """Delays of Q and QE from the rising clock and the transitions of their P pins, in ps."""
    cols = parse_wrdata(path.read_text())
    t = cols["time"]
    clock = (cols["v(ck)"], cols["v(ckn)"])
    outs = [(o, (cols[f"v({o})"], cols[f"v({o}n)"])) for o in ("q", "qe")]
    out = {k: v * 1e12 for k, v in delay_figures(t, clock, outs, t0, t1, 1, "worst").items()}
    for o in ("q", "qe"):
        pin = transitions(t, cols[f"v({o})"], clock, t0, t1)
        out.update({f"{o}_{k}": v * 1e12 for k, v in pin.items()})
    return out


DELAY_KEYS = [("Q", "rise", "q_rise"), ("Q", "fall", "q_fall"),
              ("QE", "rise", "qe_rise"), ("QE", "fall", "qe_fall")]
TRANSITION_KEYS = [("Q", "rise_tr", "q_rise_tr"), ("Q", "fall_tr", "q_fall_tr"),
                   ("QE", "rise_tr", "qe_rise_tr"), ("QE", "fall_tr", "qe_fall_tr")]


def nearest(values, target):
    return min(values, key=lambda x: abs(x - target))


def grid_point(fig, folder=CHARACTERISED):
    """(slew, load) of the table point nearest the dff bench: its edge, and the grid load
    nearest four latch data inputs."""
    latch = pin_capacitances(characterised("itrim_latch", fig["corner"], folder))
    slew = setting("edge_ps")
    assert slew in fig["slews"], f"the grid has no {slew:g} ps edge"
    return slew, nearest(fig["loads"], 4 * latch["D"])


def table_figures(fig, slew, load):
    i, j = fig["slews"].index(slew), fig["loads"].index(load)
    return {name: table(fig, "clock", pin, key)[i][j] for pin, key, name in DELAY_KEYS + TRANSITION_KEYS}


def misses(values, reference, keys, tolerance):
    return [(name, values[name], reference[name]) for _, _, name in keys
            if not agree(values[name], reference[name], tolerance)]


def run_reference(folder, c, load, balanced):
    spice(folder, "reference.cir", reference_deck(c, header(folder, c), netlist(folder), load, balanced))
    return clock_figures(folder / "reference.txt", *window())


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    c = corner("tt")
    fig = characterised("itrim_dff")
    slew, load = grid_point(fig)
    runs = {start: run_reference(tmp_path_factory.mktemp(start), c, load, start == "balanced")
            for start in ("balanced", "held")}
    return table_figures(fig, slew, load), runs


def test_clock_to_q_table_against_reference_deck(reference):
    values, runs = reference
    assert not misses(values, runs["balanced"], DELAY_KEYS, TABLE_TOLERANCE)


def test_held_start_reads_faster_than_the_table(reference):
    # The npn13G2 self-heating of an operating point with CK held high lasts the whole run,
    # and makes the cell about 10 % faster than the characteriser, whose pairs start at
    # their crossings.
    values, runs = reference
    assert len(misses(values, runs["held"], DELAY_KEYS, TABLE_TOLERANCE)) == len(DELAY_KEYS)
    assert all(runs["held"][name] < values[name] for _, _, name in DELAY_KEYS)


def test_output_transition_table_against_reference_deck(reference):
    values, runs = reference
    assert not misses(values, runs["balanced"], TRANSITION_KEYS, TABLE_TOLERANCE)


def test_reference_comparison_catches_factor_two_and_swaps(reference):
    values, runs = reference
    measured = runs["balanced"]
    keys = DELAY_KEYS + TRANSITION_KEYS
    for wrong in ({k: 2 * v for k, v in values.items()}, {k: v / 2 for k, v in values.items()}):
        assert len(misses(wrong, measured, keys, TABLE_TOLERANCE)) == 8
    outputs = {f"{a}_{e}": values[f"{b}_{e}"]
               for a, b in (("q", "qe"), ("qe", "q")) for e in ("rise", "fall")}
    assert len(misses(outputs, measured, DELAY_KEYS, TABLE_TOLERANCE)) == 4
    edges = {f"{o}_{a}_tr": values[f"{o}_{b}_tr"]
             for o in ("q", "qe") for a, b in (("rise", "fall"), ("fall", "rise"))}
    assert len(misses(edges, measured, TRANSITION_KEYS, TABLE_TOLERANCE)) == 4
    # Q rises and falls within 1 % of each other, so a swap of the delay edges cannot show.


@pytest.mark.parametrize("value, reference, expected", [
    (10.49, 10.0, True), (10.51, 10.0, False), (9.51, 10.0, True), (9.49, 10.0, False),
    (10.0, 10.49, True), (10.0, 10.54, False),
])
def test_agree_just_inside_and_past_the_tolerance(value, reference, expected):
    assert agree(value, reference, TABLE_TOLERANCE) is expected


@pytest.mark.parametrize("values", [[6, 25, 80], [80, 25, 6]])
def test_nearest_load_in_either_order(values):
    assert nearest(values, 34.3) == 25
    assert nearest(values, 60) == 80


@pytest.mark.parametrize("ramps, greatest", [((10, 20), 12), ((20, 10), 12)])
def test_transitions_take_the_slower_of_two_rising_edges(ramps, greatest):
    # clock up at 200, 400 and 600 ps; the pin rises after the first and third, with full
    # ramps of ramps[0] and ramps[1] ps, and falls after the second in 10 ps
    t = [x * 0.5e-12 for x in range(1601)]
    ck = [1.0 if any(a * 1e-12 <= x < (a + 100) * 1e-12 for a in (200, 400, 600)) else -1.0 for x in t]

    def ramp(x, at, full, up):
        f = min(max((x - at) / full, 0.0), 1.0)
        return f if up else 1.0 - f

    v = []
    for x in t:
        if x < 400e-12:
            v.append(ramp(x, 205e-12, ramps[0] * 1e-12, True))
        elif x < 600e-12:
            v.append(ramp(x, 405e-12, 10e-12, False))
        else:
            v.append(ramp(x, 605e-12, ramps[1] * 1e-12, True))
    out = transitions(t, v, (ck, [0.0] * len(t)), 100e-12, 700e-12)
    assert out["rise_tr"] * 1e12 == pytest.approx(greatest, abs=0.01)
    assert out["fall_tr"] * 1e12 == pytest.approx(6.0, abs=0.01)


def test_pair_source_starts_at_its_start_and_refuses_a_dead_edge():
    text = pair_source("ck", "ck", "ckn", 2.1, 2.4, 2.25, 2.1, [(100, 1), (200, -1)])
    assert text.startswith("Vck ck vee PWL(0p 2.25 10p 2.1 88.3333p 2.1 111.667p 2.4 ")
    assert "Vck_n ckn vee PWL(0p 2.25 10p 2.4 88.3333p 2.4 111.667p 2.1 " in text
    with pytest.raises(AssertionError, match="does not change its level"):
        pair_source("ck", "ck", "ckn", 2.1, 2.4, 2.25, 2.1, [(100, 1), (200, 1)])


# FANOUT OF FOUR AS PIN CAPACITANCES
# The dff bench's own deck, its eight latch loads replaced by four times the Liberty
# capacitance of the latch input each output drives

def run_bench(folder, c):
    """Figures of the dff bench, run as signoff runs it, with this corner's header."""
    proc = run(["benches/speed.tcl", "itrim_dff"], folder, netlist(folder), header(folder, c),
               vdd=f"{c['vdd']:g}", timeout=3600)
    assert proc.returncode == 0, proc.stderr
    return figures(proc.stdout)


def test_dff_ckn_capacitance_against_extracted_capacitors_and_base_charge(tmp_path):
    # The second computation for signoff's capacitance row of itrim_dff CKN at ss, a tool row
    # of signoff/pending. CKN carries the master's XQ5 and the slave's XQ6.
    measured = pin_capacitances(characterised("itrim_dff", "ss"))["CKN"]
    hand = ckn_capacitance(tmp_path, corner("ss"))
    assert hand["bases"] == ["xmaster_xq5", "xslave_xq6"]
    assert agree(measured, hand["total"], PIN_TOLERANCE), (measured, hand)
    assert not agree(measured, hand["wire"], PIN_TOLERANCE), (measured, hand)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    return folder, run_bench(folder, corner("tt"))


def pin_load_deck(deck, latch):
    lines = deck.splitlines()
    kept = [l for l in lines if not re.match(r"^xl[dc]\d+ .* itrim_latch$", l)]
    assert len(lines) - len(kept) == 8, "the dff bench deck does not hold eight latch loads"
    loads = {"q": 4 * latch["D"], "qn": 4 * latch["DN"], "qe": 4 * latch["CK"], "qen": 4 * latch["CKN"]}
    at = kept.index(".control")
    kept[at:at] = [f"Cload_{o} {o} vee {ff:.6g}f" for o, ff in loads.items()]
    return "\n".join(kept) + "\n"


def pin_load_figures(folder, bench_folder, latch):
    deck = pin_load_deck((bench_folder / "run/itrim_dff_speed.cir").read_text(), latch)
    spice(folder, "pin_load.cir", deck)
    return clock_figures(folder / "itrim_dff.speed.txt", *window())


def test_fanout_of_four_as_pin_capacitances_against_the_bench(bench, tmp_path):
    folder, bench_figures = bench
    measured = pin_load_figures(tmp_path, folder, pin_capacitances(characterised("itrim_latch")))
    for name in ("q_rise", "q_fall", "qe_rise", "qe_fall"):
        assert agree(measured[name], bench_figures[f"clk_{name}_ps"], LOAD_TOLERANCE), \
            (name, measured[name], bench_figures[f"clk_{name}_ps"])


def test_pin_load_deck_replaces_exactly_the_latch_loads():
    deck = ("Vd d vee 0\nxdut d dn ck ckn q qn qe qen vbias vccd vee itrim_dff\n"
            + "".join(f"xld{i} q qn ckn ck a b c d vbias vcc vee itrim_latch\n"
                      f"xlc{i} lh ll qe qen e f g h vbias vcc vee itrim_latch\n" for i in range(1, 5))
            + ".control\n.endc\n")
    latch = {"D": 8.5, "DN": 8.25, "CK": 7.75, "CKN": 8.0}
    out = pin_load_deck(deck, latch)
    assert "itrim_latch" not in out and "itrim_dff" in out
    assert re.findall(r"^Cload_(\w+) \1 vee (\S+)f$", out, re.M) == [
        ("q", "34"), ("qn", "33"), ("qe", "31"), ("qen", "32")]
    with pytest.raises(AssertionError, match="eight latch loads"):
        pin_load_deck(deck.replace("xlc4", "* xlc4"), latch)


# NUMBERS FOR THE NOTES

def main(argv=None):
    ap = argparse.ArgumentParser(description="hand figures of the characteriser's checks")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--figures", help="folder of CORNER/CELL.json, to compare with")
    ap.add_argument("--work", required=True, help="folder for the decks")
    ap.add_argument("--clock", action="store_true", help="run the clock-to-Q reference deck")
    ap.add_argument("--bench", action="store_true", help="run the dff bench and its pin-load copy")
    a = ap.parse_args(argv)
    if (a.clock or a.bench) and not a.figures:
        ap.error("--clock and --bench compare with --figures")
    work = Path(a.work).resolve()
    c = corner(a.corner)
    if a.figures:
        fig = characterised("itrim_dff", a.corner, a.figures)
        print(f"D of itrim_dff at {a.corner}, characterised: {pin_capacitances(fig)['D']:.3f} fF")
    for state, high in (("CK high, master opaque", True), ("CK low, master transparent", False)):
        hand = d_capacitance(work / ("high" if high else "low"), c, high)
        lost = abs(hand["base_current"]) * c["before"] * 1e-12 / hand["swing"] * 1e15
        print(f"D hand figure, {state}: wiring {hand['wire']:.3f} + bases {hand['device']:.3f} "
              f"= {hand['total']:.3f} fF; base current steps {hand['base_current'] * 1e6:.3f} uA, "
              f"{lost:.3f} fF over the {c['before']:g} ps before an edge")
    if a.clock:
        slew, load = grid_point(fig, a.figures)
        values = table_figures(fig, slew, load)
        runs = {start: run_reference(work / start, c, load, start == "balanced")
                for start in ("balanced", "held")}
        for _, _, name in DELAY_KEYS + TRANSITION_KEYS:
            found = [f"{start} start {run[name]:.3f} ps ({values[name] / run[name] - 1:+.1%})"
                     for start, run in runs.items()]
            print(f"{name} at {slew:g} ps, {load:g} fF: table {values[name]:.3f} ps, reference deck "
                  + ", ".join(found))
    if a.bench:
        latch = pin_capacitances(characterised("itrim_latch", a.corner, a.figures))
        folder = work / "bench"
        folder.mkdir(parents=True, exist_ok=True)
        bench_figures = run_bench(folder, c)
        measured = pin_load_figures(work / "pin_load", folder, latch)
        print("fanout of four as pin loads: " + ", ".join(f"{o} {4 * latch[p]:.2f} fF" for o, p in
              (("Q", "D"), ("QN", "DN"), ("QE", "CK"), ("QEN", "CKN"))))
        for name in ("q_rise", "q_fall", "qe_rise", "qe_fall"):
            b = bench_figures[f"clk_{name}_ps"]
            print(f"clk_{name}: bench {b:.3f} ps, pin loads {measured[name]:.3f} ps "
                  f"({measured[name] / b - 1:+.1%})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
