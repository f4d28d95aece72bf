import copy
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchrun import BROKEN_SIMULATORS, fake_ngspice, figures, run, typical_header as header
from itrim import bias
from itrim.bias import BiasError

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
SCHEMATICS = [ROOT / "cells/itrim_bias/itrim_bias.spice", ROOT / "cells/itrim_latch/itrim_latch.spice"]
FIGURES = {"tail_ma", "vbias_v", "tail_nx2_ratio", "tail_nx4_ratio", "tails_max", "tail_load_pct", "ibase_ua",
           "vbias_load_mv", "tail_min_ma", "tail_max_ma", "tail_supply_pct", "tail_temp_pct", "tail_spread_pct",
           "swing_mv", "swing_min_mv", "swing_max_mv", "swing_spread_pct", "vbias_drop_mv", "tail_far_pct",
           "supply_ma", "power_mw"}


def netlist(tmp, cells=SCHEMATICS):
    path = tmp / "cells.spice"
    path.write_text("".join(f.read_text() for f in cells))
    return path


def bench(tmp, net, head=None, path=None, temp="25"):
    tmp.mkdir(parents=True, exist_ok=True)
    return run(["benches/bias.tcl"], tmp, net, head or header(tmp), temp=temp, path=path, timeout=600)


def grid_notes(out):
    """{(vdd, temp): (tail mA, VBIAS V, swing mV, supply mA)} from the bench's comment lines."""
    rows = re.findall(r"^# (\S+) V (\S+) C: tail (\S+) mA, VBIAS (\S+) V, swing (\S+) mV, supply (\S+) mA", out, re.M)
    return {(float(r[0]), float(r[1])): tuple(float(x) for x in r[2:]) for r in rows}


def spice(tmp, name, text):
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", tmp / ".spiceinit")
    (tmp / name).write_text(text)
    proc = subprocess.run(["ngspice", "-b", name], cwd=tmp, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    assert not re.search(r"Error|no convergence", proc.stdout), proc.stdout[-2000:]
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\S+) = (\S+)$", proc.stdout, re.M)}


def kit_ohm(line, rsh, head, dw):
    """Typical resistance of an rsil or rppd instance line by the kit's formula."""
    # rsh l / (w + dw) plus a head of rzspec / w at each end
    w = float(re.search(r"\bw=(\S+)", line)[1])
    l = float(re.search(r"\bl=(\S+)", line)[1])
    return rsh * l / (w + dw) + 2 * head / w


def rppd_ohm(line):
    return kit_ohm(line, 260, 35e-6, 6e-9)


def rsil_ohm(line):
    return kit_ohm(line, 7, 4.5e-6, 10e-9)


def schematic_line(cell, name):
    text = (ROOT / f"cells/{cell}/{cell}.spice").read_text()
    return re.search(rf"^{name} .*$", text, re.M)[0]


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("bias")
    proc = bench(tmp, netlist(tmp))
    assert proc.returncode == 0, proc.stderr
    return tmp, proc.stdout, figures(proc.stdout)


# BENCH AT TT

def test_prints_every_figure(tt):
    _, out, figs = tt
    assert set(figs) == FIGURES
    assert figs["tails_max"] == 7    # 250 um over 38.88 um, rounded up
    assert len(grid_notes(out)) == 9


def corner_deck(tt, tmp, prints):
    """The bench's own deck at 3.3 V 25 C, run again with PRINTS."""
    deck = (tt[0] / "run/bias_3.3V_25C.cir").read_text()
    deck = deck[:deck.index(".control")] + ".control\nset num_threads=1\noption numdgt=7\nop\n"
    deck += "".join(f"print {p}\n" for p in prints) + "quit\n.endc\n.end\n"
    return spice(tmp, "corner.cir", deck)


def test_reference_pair_against_delta_vbe_over_hand_r2(tt, tmp_path):
    # R2 carries Q2's emitter current, so both collector currents must be the pair's VBE
    # difference over R2.
    v = corner_deck(tt, tmp_path, ["@q.xbias.xq1.qnpn13g2[ic]", "@q.xbias.xq2.qnpn13g2[ic]", "v(vbias)",
                                   "v(xbias.x)", "v(xbias.e2)"])
    dvbe = (v["v(vbias)"] - v["v(xbias.x)"]) - (v["v(vbias)"] - v["v(xbias.e2)"])

    r2 = sum(rsil_ohm(schematic_line("itrim_bias", n)) for n in ("XR2A", "XR2B"))
    r2 += rppd_ohm(schematic_line("itrim_bias", "XR2P"))
    assert 150 < r2 < 250    # two rsil of about 80 ohm and a short rppd
    for q in ("xq1", "xq2"):
        assert v[f"@q.xbias.{q}.qnpn13g2[ic]"] == pytest.approx(dvbe / r2, rel=0.05), q

    # First order only: the pair's ohmic drops add about a sixth to VT ln 8.
    vt = 1.380649e-23 * 298.15 / 1.602176634e-19
    assert 1.0 < dvbe / (vt * math.log(8)) < 1.3


def test_base_current_against_the_tails_own(tt, tmp_path):
    _, _, figs = tt
    names = [f"@q.xt{k}.qnpn13g2[ib]" for k in range(1, 8)]
    v = corner_deck(tt, tmp_path, names)
    assert figs["ibase_ua"] == pytest.approx(sum(v[n] for n in names) * 1e6, rel=1e-3)


def test_tail_current_against_vbias_less_vbe_over_re(tt, tmp_path):
    # VBE of one npn13G2 (Nx = 1) driven at the tail current, with the bench's VCB (collector
    # at vdd - 1.85 V, base at VBIAS, about -0.08 V)
    tmp, _, figs = tt
    re_ohm = rppd_ohm(schematic_line("itrim_latch", "XRE"))
    assert re_ohm == pytest.approx(189.0, abs=0.2)    # w 2.8 um, l 1.77 um
    i_a = figs["tail_ma"] * 1e-3
    v = spice(tmp_path, "vbe.cir", f"* VBE of one npn13G2 at {i_a:g} A\n.include {header(tmp_path)}\n"
              f"Vc c 0 {1.45 - figs['vbias_v']:.4f}\nVb b 0 0\nIe e 0 {i_a:g}\n"
              "Xq c b e 0 npn13G2 Nx=1\n.control\nop\nprint v(e)\n.endc\n.end\n")
    vbe = -v["v(e)"]
    assert 0.85 < vbe < 1.0
    hand_ma = (figs["vbias_v"] - vbe) / re_ohm * 1e3
    assert figs["tail_ma"] == pytest.approx(hand_ma, rel=0.03)


def loaded_cell(temp, vdd, tails=7):
    """Deck lines of one itrim_bias with TAILS standard tails, each tail's current printed."""
    d = f".temp {temp}\n.option reltol=1e-5\nVcc vcc 0 {vdd}\nVee vee 0 0\nXb vb vcc vee itrim_bias\n"
    for k in range(1, tails + 1):
        d += (f"Vc{k} c{k} vee {vdd - 1.85:.4f}\nXq{k} c{k} vb e{k} vee npn13G2 Nx=1\n"
              f"Xr{k} e{k} vee vee rppd w=2.8e-6 l=1.77e-6 m=1 b=0\n")
    return d


@pytest.mark.parametrize("vdd, temp", [(2.97, 125), (3.63, -40)])
def test_grid_point_runs_at_its_own_supply_and_temperature(tt, tmp_path, vdd, temp):
    # A plain deck at that point, written here with its own .temp, against the bench's 25 C
    # header. VBIAS follows the temperature (VBE) and the cell's supply current the supply.
    tmp, out, _ = tt
    models = KIT / "libs.tech/ngspice/models"
    v = spice(tmp_path, "point.cir", f"* itrim_bias at {vdd} V {temp} C\n.lib {models}/cornerRES.lib res_typ\n"
              f".lib {models}/cornerHBT.lib hbt_typ\n.include {netlist(tmp_path)}\n{loaded_cell(temp, vdd)}"
              ".control\nop\nprint i(vc1)\nprint v(vb)\nprint i(vcc)\n.endc\n.end\n")
    grid = grid_notes(out)
    tail_ma, vbias_v, _, supply_ma = grid[(vdd, temp)]
    assert tail_ma == pytest.approx(-v["i(vc1)"] * 1e3, rel=1e-4)
    assert vbias_v == pytest.approx(v["v(vb)"], abs=2e-4)
    assert supply_ma == pytest.approx(-v["i(vcc)"] * 1e3, rel=1e-4)
    assert abs(vbias_v - grid[(vdd, 25)][1]) > 0.02
    assert abs(supply_ma / grid[(3.3, temp)][3] - 1) > 0.01


def test_swing_against_a_latch_on_a_fixed_vbias(tt, tmp_path):
    tmp, _, figs = tt
    v = spice(tmp_path, "latch.cir", f"* itrim_latch on {figs['vbias_v']} V\n.include {header(tmp_path)}\n"
              f".include {netlist(tmp_path)}\nVcc vcc 0 3.3\nVee vee 0 0\nVb vb vee {figs['vbias_v']}\n"
              "Vd d vee 3.3\nVdn dn vee 3.0\nVck ck vee 2.4\nVckn ckn vee 2.1\n"
              "Xl d dn ck ckn q qn qe qen vb vcc vee itrim_latch\n.control\nop\nprint v(q)-v(qn)\n.endc\n.end\n")
    assert figs["swing_mv"] == pytest.approx(abs(v["v(q)-v(qn)"]) * 1e3, abs=0.2)
    # and against the tail current through RL, as in the speed benches
    assert figs["swing_mv"] == pytest.approx(figs["tail_ma"] * rppd_ohm(schematic_line("itrim_latch", "XRL1")),
                                             rel=0.05)


def test_grid_figures_follow_the_printed_points(tt):
    _, out, figs = tt
    grid = grid_notes(out)
    tails = [p[0] for p in grid.values()]
    swings = [p[2] for p in grid.values()]
    assert figs["tail_ma"] == grid[(3.3, 25)][0]
    assert figs["swing_mv"] == grid[(3.3, 25)][2]
    assert (figs["tail_min_ma"], figs["tail_max_ma"]) == (min(tails), max(tails))
    assert (figs["swing_min_mv"], figs["swing_max_mv"]) == (min(swings), max(swings))


def test_load_and_row_figures_at_tt(tt):
    _, out, figs = tt
    per_tail = figs["ibase_ua"] / 7
    assert 2 < per_tail < 20    # 3 mA at a current gain of 150 to 1500
    # a lower VBIAS gives a smaller tail current
    assert (figs["vbias_load_mv"] > 0) == (figs["tail_load_pct"] < 0)
    # Seven base currents hung on 1, 2, ... 7 segments of the track: 28 segment-currents
    seg = float(re.search(r"^# track segment (\S+) ohm", out, re.M)[1])
    assert seg == pytest.approx(0.103 * 38.88 / 2.1, rel=1e-5)
    assert figs["vbias_drop_mv"] == pytest.approx(seg * per_tail * 1e-3 * 28, rel=0.02)
    assert figs["vbias_drop_mv"] > 0 and figs["tail_far_pct"] < 0
    for name in ("tail_nx2_ratio", "tail_nx4_ratio"):
        assert figs[name] == pytest.approx(1, abs=0.02)


def test_power_is_supply_current_times_vdd(tt):
    _, _, figs = tt
    assert figs["power_mw"] == pytest.approx(figs["supply_ma"] * 3.3, abs=2e-3)
    assert 0.5 < figs["supply_ma"] < 3


# REFUSALS

@pytest.mark.parametrize("body", BROKEN_SIMULATORS)
def test_bench_stops_on_a_failing_or_garbled_simulator(tmp_path, body):
    proc = bench(tmp_path, netlist(tmp_path), path=fake_ngspice(tmp_path, body))
    assert proc.returncode != 0
    assert figures(proc.stdout) == {}


@pytest.mark.parametrize("cells, missing", [(SCHEMATICS[1:], "itrim_bias"), (SCHEMATICS[:1], "itrim_latch")])
def test_bench_stops_without_a_cell(tmp_path, cells, missing):
    proc = bench(tmp_path, netlist(tmp_path, cells))
    assert proc.returncode == 1
    assert f"no {missing}" in proc.stderr


def test_bench_stops_on_a_missing_netlist(tmp_path):
    proc = bench(tmp_path, tmp_path / "none.spice")
    assert proc.returncode == 1
    assert "cannot read" in proc.stderr


@pytest.mark.parametrize("text, temp", [
    (".temp 125\n", "25"),             # header and corner disagree
    ("", "25"),                        # no .temp
    (".temp 25\n.temp 25\n", "25"),    # two
    (".temp 25 125\n", "25"),          # a list
    (".temp 25\n", None),              # no SIGNOFF_TEMP
])
def test_bench_stops_on_an_unclear_temperature(tmp_path, text, temp):
    head = tmp_path / "h.spice"
    head.write_text(re.sub(r"^\.temp .*\n", text, header(tmp_path).read_text(), flags=re.M))
    proc = bench(tmp_path, netlist(tmp_path), head=head, temp=temp)
    assert proc.returncode == 1
    assert figures(proc.stdout) == {}


# FIGURE ARITHMETIC
# Nine points with unequal tails (mA) and swings (Q, QN in V). The corner is 3.3 V 25 C.
TAILS_MA = {(2.97, -40): 2.80, (3.3, -40): 2.90, (3.63, -40): 2.95,
            (2.97, 25): 2.94, (3.3, 25): 3.00, (3.63, 25): 3.05,
            (2.97, 125): 3.00, (3.3, 125): 3.12, (3.63, 125): 3.20}
SWINGS = {(2.97, -40): (3.00, 3.29), (3.3, -40): (3.30, 3.01), (3.63, -40): (3.63, 3.33),
          (2.97, 25): (2.97, 2.68), (3.3, 25): (3.30, 3.00), (3.63, 25): (3.63, 3.32),
          (2.97, 125): (2.97, 2.67), (3.3, 125): (3.30, 2.99), (3.63, 125): (3.63, 3.31)}


def sample(tails=TAILS_MA):
    grid = []
    for (vdd, temp), ma in tails.items():
        q, qn = SWINGS[(vdd, temp)]
        grid.append({"vdd": vdd, "temp": temp, "temp_seen": temp, "vdd_seen": vdd, "tail_a": ma * 1e-3,
                     "nx2_a": 2 * ma * 1e-3 * 1.01, "nx4_a": 4 * ma * 1e-3 * 0.98, "vbias_v": 1.53,
                     "base_a": 56e-6, "supply_a": 1.5e-3, "q_v": q, "qn_v": qn})
    load = [{"tails": n, "tail_a": (3.0 + 0.0005 * (7 - n)) * 1e-3, "vbias_v": 1.5330 - 0.0001 * (n - 1),
             "base_a": 8e-6 * n} for n in range(1, 8)]
    return {"vdd": 3.3, "temp": 25, "tails_max": 7, "load_seen": {"temp_seen": 25, "vdd_seen": 3.3},
            "load": load, "row": {"cell_v": 1.533, "far_v": 1.5326, "near_a": 3.0e-3, "far_a": 2.997e-3},
            "grid": grid}


def test_figures_of_the_sample():
    f, notes = bias.figures(sample())
    assert list(f) == list(bias.DECIMALS)
    expect = {"tail_ma": 3.0, "vbias_v": 1.53, "tail_nx2_ratio": 1.01, "tail_nx4_ratio": 0.98, "tails_max": 7,
              "tail_load_pct": (3.0 / 3.003 - 1) * 100, "ibase_ua": 56, "vbias_load_mv": 0.6,
              "tail_min_ma": 2.8, "tail_max_ma": 3.2, "tail_supply_pct": 0.06 / 3 * 100,
              "tail_temp_pct": 0.12 / 3 * 100, "tail_spread_pct": 0.4 / 3 * 100, "swing_mv": 300,
              "swing_min_mv": 290, "swing_max_mv": 320, "swing_spread_pct": 30 / 300 * 100,
              "vbias_drop_mv": 0.4, "tail_far_pct": -0.1, "supply_ma": 1.5, "power_mw": 4.95}
    assert f == pytest.approx(expect, rel=1e-9)
    assert len(notes) == 16


def test_figures_do_not_depend_on_the_order_of_the_points():
    data = sample()
    data["grid"].reverse()
    data["load"].reverse()
    assert bias.figures(data)[0] == bias.figures(sample())[0]


@pytest.mark.parametrize("low, high", [((2.97, -40), (3.63, 125)), ((3.63, 125), (2.97, -40))])
def test_least_and_greatest_tail_in_both_places(low, high):
    tails = dict(TAILS_MA)
    tails[low], tails[high] = 2.5, 3.5
    f, _ = bias.figures(sample(tails))
    assert (f["tail_min_ma"], f["tail_max_ma"]) == pytest.approx((2.5, 3.5))
    assert f["tail_spread_pct"] == pytest.approx(1.0 / 3 * 100)


@pytest.mark.parametrize("low, high", [((2.97, -40), (3.3, 125)), ((3.3, 125), (2.97, -40))])
def test_least_and_greatest_swing_in_both_places(low, high):
    data = sample()
    for rec in data["grid"]:
        if (rec["vdd"], rec["temp"]) == low:
            rec["q_v"], rec["qn_v"] = 2.0, 2.25    # Q below QN still gives a positive swing
        if (rec["vdd"], rec["temp"]) == high:
            rec["q_v"], rec["qn_v"] = 2.35, 2.0
    f, _ = bias.figures(data)
    assert (f["swing_min_mv"], f["swing_max_mv"]) == pytest.approx((250, 350))
    assert f["swing_spread_pct"] == pytest.approx(100 / 300 * 100)


@pytest.mark.parametrize("down, up, expect", [(2.91, 3.05, 3.0), (2.96, 3.09, 3.0), (2.99, 3.02, 2 / 3)])
def test_supply_change_is_the_largest_either_way(down, up, expect):
    tails = dict(TAILS_MA)
    tails[(2.97, 25)], tails[(3.63, 25)] = down, up
    assert bias.figures(sample(tails))[0]["tail_supply_pct"] == pytest.approx(expect)


@pytest.mark.parametrize("cold, hot, expect", [(2.85, 3.1, 5.0), (2.95, 3.2, 20 / 3), (3.0, 3.0, 0.0)])
def test_temperature_change_is_the_largest_either_way(cold, hot, expect):
    tails = dict(TAILS_MA)
    tails[(3.3, -40)], tails[(3.3, 125)] = cold, hot
    assert bias.figures(sample(tails))[0]["tail_temp_pct"] == pytest.approx(expect)


def test_corner_at_an_end_of_both_sweeps():
    # ss: 2.97 V 125 C, so every change is taken from the top or bottom of the table
    data = sample()
    data.update(vdd=2.97, temp=125, load_seen={"temp_seen": 125, "vdd_seen": 2.97})
    f, _ = bias.figures(data)
    assert f["tail_ma"] == pytest.approx(3.0)
    assert f["tail_supply_pct"] == pytest.approx(0.2 / 3 * 100)    # 3.63 V, 3.20 mA
    assert f["tail_temp_pct"] == pytest.approx(0.2 / 3 * 100)      # -40 C, 2.80 mA
    assert f["power_mw"] == pytest.approx(1.5 * 2.97)


@pytest.mark.parametrize("one_ma, pct", [(3.003, (3.0 / 3.003 - 1) * 100), (2.997, (3.0 / 2.997 - 1) * 100)])
def test_load_change_keeps_its_sign(one_ma, pct):
    data = sample()
    data["load"][0]["tail_a"] = one_ma * 1e-3
    f, _ = bias.figures(data)
    assert f["tail_load_pct"] == pytest.approx(pct)
    assert (f["tail_load_pct"] > 0) == (one_ma < 3.0)


@pytest.mark.parametrize("one_v, mv", [(1.5330, 0.6), (1.5320, -0.4)])
def test_vbias_load_keeps_its_sign(one_v, mv):
    data = sample()
    data["load"][0]["vbias_v"] = one_v
    assert bias.figures(data)[0]["vbias_load_mv"] == pytest.approx(mv)


@pytest.mark.parametrize("cell_v, far_v, near_a, far_a, mv, pct", [
    (1.533, 1.5326, 3.0e-3, 2.997e-3, 0.4, -0.1),
    (1.5326, 1.533, 2.997e-3, 3.0e-3, -0.4, (3.0 / 2.997 - 1) * 100),
])
def test_row_figures_keep_their_sign(cell_v, far_v, near_a, far_a, mv, pct):
    data = sample()
    data["row"] = {"cell_v": cell_v, "far_v": far_v, "near_a": near_a, "far_a": far_a}
    f, _ = bias.figures(data)
    assert (f["vbias_drop_mv"], f["tail_far_pct"]) == pytest.approx((mv, pct))


def shifted(where, key, by):
    data = sample()
    if where == "load_seen":
        data["load_seen"][key] += by
    else:
        data["grid"][4][key] += by    # 3.3 V 25 C
    return data


@pytest.mark.parametrize("where, key, limit", [
    ("load_seen", "temp_seen", bias.TEMP_TOL_C), ("load_seen", "vdd_seen", bias.VDD_TOL_V),
    ("grid", "temp_seen", bias.TEMP_TOL_C), ("grid", "vdd_seen", bias.VDD_TOL_V),
])
def test_seen_point_just_inside_and_just_past_the_limit(where, key, limit):
    for sign in (1, -1):
        bias.figures(shifted(where, key, sign * 0.9 * limit))
        with pytest.raises(BiasError, match="ran at"):
            bias.figures(shifted(where, key, sign * 1.1 * limit))


def test_load_deck_and_corner_point_just_inside_and_just_past_the_limit():
    for sign in (1, -1):
        data = sample()
        data["load"][-1]["tail_a"] *= 1 + sign * 0.9 * bias.SAME_REL
        bias.figures(data)
        data = sample()
        data["load"][-1]["tail_a"] *= 1 + sign * 1.1 * bias.SAME_REL
        with pytest.raises(BiasError, match="did not run at the corner"):
            bias.figures(data)


def mutate(path, value):
    data = sample()
    *keys, last = path
    node = data
    for k in keys:
        node = node[k]
    if value is KeyError:
        del node[last]
    else:
        node[last] = value
    return data


@pytest.mark.parametrize("path, value", [
    (("grid", 4, "tail_a"), float("nan")),
    (("grid", 4, "tail_a"), float("inf")),
    (("grid", 4, "tail_a"), "3e-3"),
    (("grid", 4, "tail_a"), True),
    (("grid", 4, "tail_a"), -3e-3),
    (("grid", 4, "q_v"), KeyError),
    (("grid", 0, "nx4_a"), 0.0),
    (("grid", 4, "vdd"), 3.0),                 # no corner point
    (("grid", 8), KeyError),                   # a point missing
    (("grid", 8), {"vdd": 2.97}),
    (("grid",), []),
    (("grid",), {}),
    (("load", 3), KeyError),                   # a count missing
    (("load", 3, "tails"), 3),                 # a count twice
    (("load", 3, "tails"), 4.0),
    (("load", 3, "tails"), [4]),
    (("load", 0, "tail_a"), 0.0),
    (("load", 6, "base_a"), KeyError),
    (("load",), "none"),
    (("tails_max",), 1),
    (("tails_max",), "7"),
    (("tails_max",), 8),
    (("row", "far_a"), KeyError),
    (("row",), None),
    (("load_seen",), KeyError),
    (("vdd",), KeyError),
    (("temp",), float("nan")),
])
def test_missing_or_garbled_points_are_refused(path, value):
    if path == ("grid", 8) and value is not KeyError:
        data = sample()
        data["grid"].append(value)
    else:
        data = mutate(path, value)
    with pytest.raises(BiasError):
        bias.figures(data)


def test_a_repeated_grid_point_is_refused():
    data = sample()
    data["grid"].append(copy.deepcopy(data["grid"][0]))
    with pytest.raises(BiasError, match="twice"):
        bias.figures(data)


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "bias.json"
    path.write_text(json.dumps(sample()))
    assert bias.main([str(path)]) == 0
    figs = figures(capsys.readouterr().out)
    assert set(figs) == FIGURES
    assert figs["tails_max"] == 7


def with_nan():
    data = sample()
    data["grid"][4]["tail_a"] = float("nan")
    return json.dumps(data)


@pytest.mark.parametrize("text", [
    "",                                    # empty
    "{\"vdd\": 3.3",                       # cut short
    "[]",                                  # not an object
    with_nan(),                            # NaN, which json reads
    with_nan().replace("NaN", "nan"),      # nan, as ngspice prints it
])
def test_command_refuses_a_garbled_file(tmp_path, capsys, text):
    path = tmp_path / "bias.json"
    path.write_text(text)
    assert bias.main([str(path)]) == 1
    out = capsys.readouterr()
    assert figures(out.out) == {}
    assert out.err.startswith("bias: ")


def test_command_refuses_a_missing_file(tmp_path, capsys):
    assert bias.main([str(tmp_path / "none.json")]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_datasheet_rows_know_every_figure_with_a_unit():
    # tails_max is a count, which no datasheet row binds
    proc = subprocess.run(["tclsh", "char/datasheet_rows.tcl", "--figures", "bias"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    assert set(proc.stdout.split()) == FIGURES - {"tails_max"}
