import os
import re
import shutil
import string
import subprocess
import warnings
from pathlib import Path

import pytest

from benchrun import fake_ngspice, figures, run, typical_header as header

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
EXTRACTED = [ROOT / "build/extracted/itrim_latch.spice", ROOT / "build/extracted/itrim_dff.spice"]
BIAS = ROOT / "build/extracted/itrim_bias.spice"
BIAS_SCHEMATIC = ROOT / "cells/itrim_bias/itrim_bias.spice"
TOGGLE = (ROOT / "benches/toggle.tcl").read_text()
SPEED = (ROOT / "benches/speed.tcl").read_text()


def bias_netlist():
    # itrim_bias is new, so its schematic stands in until make extracted has run on it.
    if BIAS.is_file():
        return BIAS
    warnings.warn(f"{BIAS.relative_to(ROOT)} is missing: the itrim_bias schematic biases the benches")
    return BIAS_SCHEMATIC


def netlist(tmp, cells=EXTRACTED, bias=True):
    for f in cells:
        assert f.is_file(), f"{f.relative_to(ROOT)} is missing: run make extracted"
    path = tmp / "cells.spice"
    path.write_text("".join(f.read_text() for f in cells) + (bias_netlist().read_text() if bias else ""))
    return path


def bench(tmp, args, net, path=None):
    tmp.mkdir(parents=True, exist_ok=True)
    return run(args, tmp, net, header(tmp), path=path, timeout=1800)


def clock_levels(out):
    m = re.search(r"^# clock levels (\S+) to (\S+) V", out, re.M)
    assert m, out
    return m[1], m[2]


def spice(tmp, name, text):
    """Run ngspice in batch in `tmp` with the kit's .spiceinit and return its output."""
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", tmp / ".spiceinit")
    (tmp / name).write_text(text)
    proc = subprocess.run(["ngspice", "-b", name], cwd=tmp, capture_output=True, text=True,
                          timeout=1800, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    assert not re.search(r"Error|Timestep too small", proc.stdout), proc.stdout[-2000:]
    return proc.stdout


def rppd_ohm(line):
    """Typical rppd resistance of an instance line, as the kit's resistors_mod.lib models it."""
    # rsh l / (w + 6 nm) plus two heads of 35e-6 ohm m / w, rsh 260 ohm/sq
    w = float(re.search(r"\bw=(\S+)", line)[1])
    l = float(re.search(r"\bl=(\S+)", line)[1])
    return 260 * l / (w + 6e-9) + 2 * 35e-6 / w


def schematic_line(name):
    text = (ROOT / "cells/itrim_latch/itrim_latch.spice").read_text()
    return re.search(rf"^{name} .*$", text, re.M)[0]


@pytest.fixture(scope="module")
def dff(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("dff")
    proc = bench(tmp, ["benches/speed.tcl", "itrim_dff"], netlist(tmp))
    assert proc.returncode == 0, proc.stderr
    return tmp, proc.stdout, figures(proc.stdout)


def test_swing_against_tail_current_times_load(dff):
    # The slave's Q swings by its tail current through RL (3.01 mA x 99.8 ohm = 300 mV). The
    # settled levels that the bench samples are reduced by the load base currents through RL.
    _, _, figs = dff
    rl = rppd_ohm(schematic_line("XRL1"))
    assert rl == pytest.approx(99.8, abs=0.1)    # w 4.5 um, l 1.46 um
    assert figs["swing_mv"] == pytest.approx(figs["tail_ma"] * rl, rel=0.05)


def setting(name):
    return float(re.search(rf"^set {name} (\S+)", SPEED, re.M)[1])


def counted_mean(tmp, vector):
    """Mean of a vector of the dff bench over its counted periods, by plain sample average."""
    period = setting("period_ps") * 1e-12
    t0 = setting("settle_periods") * period
    t1 = t0 + setting("count_periods") * period
    rows = (tmp / "run/itrim_dff.speed.txt").read_text().splitlines()
    names = rows[0].split()
    values = [float(r.split()[names.index(vector)]) for r in rows[1:]
              if r.strip() and t0 <= float(r.split()[0]) < t1]
    assert len(values) > 100
    return sum(values) / len(values)


def test_tail_current_against_vbias_less_vbe_over_re(dff, tmp_path):
    # VBE of one npn13G2 (Nx = 1) at the tail current, from its own operating point. Collector
    # and base are held at 0 V to give the tail's VCE of about 0.9 V. VBIAS is the bias
    # cell's, from the same run.
    tmp, _, figs = dff
    vbias = counted_mean(tmp, "v(vbias)")
    assert 1.3 < vbias < 1.7
    re_ohm = rppd_ohm(schematic_line("XRE"))
    assert re_ohm == pytest.approx(189.0, abs=0.2)    # w 2.8 um, l 1.77 um
    i_a = figs["tail_ma"] * 1e-3
    out = spice(tmp_path, "vbe.cir", f"* VBE of one npn13G2 at {i_a:g} A\n"
                f".include {header(tmp_path)}\nVc c 0 0\nVb b 0 0\nIe e 0 {i_a:g}\n"
                "Xq c b e 0 npn13G2 Nx=1\n.control\nop\nprint v(e)\n.endc\n.end\n")
    vbe = -float(re.search(r"^v\(e\) = (\S+)", out, re.M)[1])
    assert 0.85 < vbe < 1.0
    hand_ma = (vbias - vbe) / re_ohm * 1e3
    assert figs["tail_ma"] == pytest.approx(hand_ma, rel=0.03)


def test_clk_q_against_a_second_deck(dff, tmp_path):
    # second deck tests/cases/dff_clkq.cir, with PWL sources and ngspice meas
    tmp, out, figs = dff
    lo, hi = clock_levels(out)
    deck = string.Template((ROOT / "tests/cases/dff_clkq.cir").read_text()).substitute(
        header=header(tmp_path), netlist=netlist(tmp_path), cklo=lo, ckhi=hi)
    second = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+_ps) = (\S+)", spice(tmp_path, "d.cir", deck), re.M)}
    assert set(second) == {"q_rise_ps", "q_fall_ps", "qe_rise_ps", "qe_fall_ps"}
    for name, value in second.items():
        assert figs[f"clk_{name}"] == pytest.approx(value, abs=0.3), name
    assert figs["clk_q_ps"] == pytest.approx(max(second.values()), abs=0.3)


def datasheet_figures(bench_name):
    proc = subprocess.run(["tclsh", "char/datasheet_rows.tcl", "--figures", bench_name], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    return proc.stdout.split()


def test_dff_prints_every_figure_the_datasheets_read(dff):
    _, _, figs = dff
    assert set(datasheet_figures("dff")) <= set(figs)


def test_power_is_supply_current_times_vdd(dff):
    _, _, figs = dff
    assert figs["power_mw"] == pytest.approx(figs["supply_ma"] * 3.3, abs=1e-3)
    assert 20 < figs["power_mw"] < 35    # about 8.7 mA from 3.3 V


def test_dff_deck_feeds_every_tail_from_one_itrim_bias(dff):
    # The bias cell hangs on vcc, so the DUT's own source vvccd measures the DUT alone.
    tmp, out, _ = dff
    deck = (tmp / "run/itrim_dff_speed.cir").read_text().lower()
    assert re.findall(r"^x\S+ .* itrim_bias$", deck, re.M) == ["xbias vbias vcc vee itrim_bias"]
    assert not re.search(r"^v\S* vbias ", deck, re.M)
    placed = re.findall(r"^(x\S+) (.*) (itrim_dff|itrim_latch)$", deck, re.M)
    assert len(placed) == 9
    # VBIAS and VCC are the ninth and tenth ports of both cells
    assert {nodes.split()[8] for _, nodes, _ in placed} == {"vbias"}
    supplies = [(name, nodes.split()[9]) for name, nodes, _ in placed]
    assert [s for s in supplies if s[1] != "vcc"] == [("xdut", "vccd")]
    assert re.search(r"^# VBIAS \S+ V from itrim_bias", out, re.M)


@pytest.fixture(scope="module")
def toggle(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("toggle")
    proc = bench(tmp, ["benches/toggle.tcl"], netlist(tmp, EXTRACTED[1:]))
    assert proc.returncode == 0, proc.stderr
    return tmp, proc.stdout, figures(proc.stdout)


def plain_divider(tmp, f_ghz, lo, hi):
    """Rising output crossings and least single-ended swing of a plain divider transient."""
    period = 1e-9 / f_ghz
    full = 3e-12 / 0.6    # 3 ps from 20 to 80 %

    # The run stops half an edge after the counted window, because a stop on a corner of the
    # clock can stop ngspice (doc/design_review.rst, S4).
    deck = (f"* plain divide-by-two at {f_ghz} GHz\n.include {header(tmp)}\n"
            f".include {EXTRACTED[1]}\n.include {bias_netlist()}\n.option reltol=1e-5\n"
            "Vcc vcc 0 3.3\nVee vee 0 0\nXb vbias vcc vee itrim_bias\nVh lh vee 3.3\nVl ll vee 3.0\n"
            f"Vp ck vee PULSE({lo} {hi} 0 {full:.6g} {full:.6g} {period / 2 - full:.6g} {period:.6g})\n"
            f"Vn ckn vee PULSE({hi} {lo} 0 {full:.6g} {full:.6g} {period / 2 - full:.6g} {period:.6g})\n"
            "Xd qn q ck ckn q qn qe qen vbias vcc vee itrim_dff\n"
            "Xl lh ll qe qen a b c d vbias vcc vee itrim_dff\n"
            f".control\nset num_threads=1\nset wr_singlescale\n"
            f"tran {period / 400:.6g} {24 * period + full / 2:.6g} 0 {period / 100:.6g}\n"
            "wrdata out.txt v(q) v(qn)\nquit\n.endc\n.end\n")
    spice(tmp, "plain.cir", deck)
    t0, t1 = 8 * period, 24 * period
    rows = [tuple(map(float, l.split())) for l in (tmp / "out.txt").read_text().splitlines() if l.strip()]
    rises, q_in, qn_in, last = 0, [], [], None
    for t, q, qn in rows:
        d = q - qn
        if t0 <= t < t1:
            q_in.append(q)
            qn_in.append(qn)
            if last is not None and last <= 0 < d:
                rises += 1
        last = d
    return rises, min(max(q_in) - min(q_in), max(qn_in) - min(qn_in))


def test_fmax_against_plain_transients(toggle, tmp_path):
    tmp, out, figs = toggle
    fmax = figs["fmax_ghz"]
    lo, hi = clock_levels(out)
    dc = float(re.search(r"DC swing of Q (\S+) mV", out)[1]) * 1e-3
    # last bisection step, the list spacing over 2 ** bisect_steps
    tried = {float(m[1]): m[2] == "divides" for m in re.finditer(r"^# (\S+) GHz, edge 3 ps: (divides|does not)", out, re.M)}
    steps = int(re.search(r"^set bisect_steps (\d+)", TOGGLE, re.M)[1])
    freqs = [float(x) for x in re.search(r"^set freqs_ghz \{(.*)\}", TOGGLE, re.M)[1].split()]
    above = min(f for f in freqs if f > fmax)
    below = max(f for f in freqs if f <= fmax)
    step = (above - below) / 2 ** steps
    assert tried.get(fmax + step) is False, "the search tried one step above fmax_ghz and saw no division"
    a = tmp_path / "at"; a.mkdir()
    rises, swing = plain_divider(a, fmax, lo, hi)
    assert rises == 8 and swing >= 0.5 * dc, (rises, swing)
    b = tmp_path / "above"; b.mkdir()
    rises, swing = plain_divider(b, fmax + step, lo, hi)
    assert rises != 8 or swing < 0.5 * dc, (rises, swing)


def test_slow_edge_is_printed_and_on_the_list(toggle):
    _, _, figs = toggle
    edges = [float(x) for x in re.search(r"^set slow_edges_ps \{(.*)\}", TOGGLE, re.M)[1].split()]
    assert figs["slow_edge_ps"] in edges


# REFUSALS

@pytest.mark.parametrize("args", [["benches/toggle.tcl"], ["benches/speed.tcl", "itrim_dff"]])
@pytest.mark.parametrize("body", [
    "exit 1",                                          # simulator fails
    "echo 'Error: no such vector' ; exit 0",           # error reported, exit 0
    "echo 'q = 3.3x' ; exit 0",                        # garbled output
    "exit 0",                                          # no output
])
def test_bench_stops_on_a_failing_or_garbled_simulator(tmp_path, args, body):
    proc = bench(tmp_path, args, netlist(tmp_path), path=fake_ngspice(tmp_path, body))
    assert proc.returncode != 0
    assert figures(proc.stdout) == {}


@pytest.mark.parametrize("args", [["benches/toggle.tcl"], ["benches/speed.tcl", "itrim_dff"],
                                  ["benches/speed.tcl", "itrim_latch"]])
def test_bench_stops_without_the_bias_cell(tmp_path, args):
    proc = bench(tmp_path, args, netlist(tmp_path, bias=False))
    assert proc.returncode == 1
    assert "no itrim_bias" in proc.stderr and figures(proc.stdout) == {}
    assert not list((tmp_path / "run").glob("*.log"))


def test_dff_bench_stops_without_its_load_cell(tmp_path):
    proc = bench(tmp_path, ["benches/speed.tcl", "itrim_dff"], netlist(tmp_path, EXTRACTED[1:]))
    assert proc.returncode == 1
    assert "no itrim_latch" in proc.stderr


def test_speed_bench_refuses_an_unknown_cell(tmp_path):
    proc = bench(tmp_path, ["benches/speed.tcl", "nokit_dff"], netlist(tmp_path))
    assert proc.returncode == 1
    assert figures(proc.stdout) == {}


def test_bench_stops_on_a_missing_netlist(tmp_path):
    proc = bench(tmp_path, ["benches/toggle.tcl"], tmp_path / "none.spice")
    assert proc.returncode == 1
    assert "cannot read" in proc.stderr


def test_toggle_prints_every_figure_the_datasheets_read(toggle):
    _, _, figs = toggle
    assert set(datasheet_figures("toggle")) <= set(figs)


# FIGURE PARSING

def lib_value(text):
    script = f"set bench value\nsource benches/lib.tcl\nputs [value {{{text}}} a]\n"
    return subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


@pytest.mark.parametrize("text", ["a = nan", "a = inf", "a = -inf", "a = 1.01e30", "a = NaN",
                                  "a = fast", "b = 1.5", ""])
def test_value_refuses_what_is_not_a_finite_number(text):
    proc = lib_value(text)
    assert proc.returncode == 1, proc.stdout
    assert proc.stderr.startswith("value: ")


@pytest.mark.parametrize("text, number", [("a = 1.5", 1.5), ("a = -2e-3", -2e-3),
                                          ("a = 0.99e30", 0.99e30)])
def test_value_takes_a_finite_number(text, number):
    proc = lib_value(text)
    assert proc.returncode == 0, proc.stderr
    assert float(proc.stdout) == pytest.approx(number)
