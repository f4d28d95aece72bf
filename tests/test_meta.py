import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from itrim import meta
from itrim.meta import MetaError

ROOT = Path(__file__).resolve().parents[1]
DECADES = [10.0 ** -k for k in range(12, 18)]
PS = 1e-12


def curve(tau, offsets=DECADES, base=20 * PS):
    """delay = base - tau ln(offset / 1e-12) at each offset"""
    return [(o, base - tau * math.log(o / 1e-12)) for o in offsets]


def bent(slopes, offsets):
    """Points on the given slopes per unit ln, from the deepest offset upwards."""
    deep = sorted(offsets)
    pts = [(deep[0], 100 * PS)]
    for o, s in zip(deep[1:], slopes):
        prev_o, prev_d = pts[-1]
        pts.append((o, prev_d + s * (math.log(o) - math.log(prev_o))))
    return pts


# FIT OF CLOCK-TO-Q AGAINST LN(OFFSET)

def test_fit_recovers_a_known_constant_over_every_decade():
    f = meta.fit(curve(5 * PS))
    assert f["tau"] == pytest.approx(5 * PS, rel=1e-9)
    assert f["window"] == [1e-12, 1e-17]
    assert len(f["points"]) == 6


def test_fit_drops_a_shallow_decade_off_the_line():
    # the shallowest decade is 20 % flatter, as the clock edge still moves the master there
    pts = bent([-5 * PS] * 4 + [-4 * PS], DECADES)
    f = meta.fit(pts)
    assert f["tau"] == pytest.approx(5 * PS, rel=1e-9)
    assert f["window"] == [1e-13, 1e-17]


# Four points whose decade slopes are s(1 + a), s(1 - 1.5 a), s(1 + a) have the fitted slope s,
# so the largest departure is 1.5 a.
def three_decades(departure):
    a = departure / 1.5
    s = -5 * PS
    return bent([s * (1 + a), s * (1 - 1.5 * a), s * (1 + a)], DECADES[2:])


def test_fit_with_a_decade_just_inside_the_straightness_passes():
    f = meta.fit(three_decades(0.049))
    assert f["tau"] == pytest.approx(5 * PS, rel=1e-9)


def test_fit_with_a_decade_just_past_the_straightness_fails():
    with pytest.raises(MetaError, match="do not lie on a line"):
        meta.fit(three_decades(0.051))


def test_fit_of_a_curve_whose_slope_doubles_fails():
    # the probe's shape: the slope grows twofold from the first decade to the last
    slopes = [-5 * PS * 2 ** (-k / 4) for k in range(5)]
    with pytest.raises(MetaError, match="do not lie on a line"):
        meta.fit(bent(slopes, DECADES))


def test_fit_with_too_few_points_fails():
    with pytest.raises(MetaError, match="3 resolved offsets"):
        meta.fit(curve(5 * PS, DECADES[3:]))


def test_fit_stops_at_an_unresolved_offset():
    pts = curve(5 * PS)
    pts[2] = (pts[2][0], None)
    with pytest.raises(MetaError, match="3 resolved offsets"):
        meta.fit(pts)
    pts = curve(5 * PS)
    pts[0] = (pts[0][0], None)
    assert meta.fit(pts)["window"] == [1e-13, 1e-17]


def test_fit_of_a_delay_that_falls_as_the_offset_shrinks_fails():
    with pytest.raises(MetaError, match="does not grow"):
        meta.fit(curve(-5 * PS))


@pytest.mark.parametrize("pts", [[(1e-12, 1.0), (1e-12, 2.0), (1e-13, 3.0), (1e-14, 4.0)],
                                 [(0.0, 1.0), (1e-13, 2.0), (1e-14, 3.0), (1e-15, 4.0)]])
def test_fit_of_a_repeated_or_zero_offset_fails(pts):
    with pytest.raises(MetaError):
        meta.fit(pts)


# FIGURES FROM THE SWEEP AND THE GROWTH

def sweep(taus, growth=(7 * PS, 7 * PS)):
    """fit_lines input with the constant of each (dsense, side)."""
    runs, delays = [], []
    for (dsense, side), tau in taus.items():
        for o, d in curve(tau):
            runs.append({"dsense": dsense, "side": side, "offset": o})
            delays.append({"delay": d, "side": dsense * side})
    grown = [{"tau": growth[0], "sign": 1, "from": PS, "to": 20 * PS, "points": 20},
             {"tau": growth[1], "sign": -1, "from": PS, "to": 20 * PS, "points": 20}]
    return {"runs": runs, "delays": delays, "growth": grown}


def figures(lines):
    return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in lines if not l.startswith("#")}


@pytest.mark.parametrize("rising, falling, worst", [(5, 6, "D falling"), (6, 5, "D rising")])
def test_tau_is_the_greater_of_the_two_data_edges(rising, falling, worst):
    taus = {(1, 1): rising * PS, (1, -1): rising * PS, (-1, 1): falling * PS, (-1, -1): falling * PS}
    lines = meta.fit_lines(sweep(taus))
    assert figures(lines)["tau_ps"] == pytest.approx(6.0)
    assert any(l.startswith(f"# worst: {worst}") for l in lines)


@pytest.mark.parametrize("early, late", [(5, 6), (6, 5)])
def test_an_edge_takes_the_greater_of_its_two_sides(early, late):
    taus = {(1, 1): early * PS, (1, -1): late * PS, (-1, 1): 4 * PS, (-1, -1): 4 * PS}
    assert figures(meta.fit_lines(sweep(taus)))["tau_ps"] == pytest.approx(6.0)


@pytest.mark.parametrize("positive, negative", [(7, 8), (8, 7)])
def test_growth_is_the_greater_of_the_two_signs_and_the_ratio_uses_it(positive, negative):
    taus = {k: 6 * PS for k in [(1, 1), (1, -1), (-1, 1), (-1, -1)]}
    fig = figures(meta.fit_lines(sweep(taus, (positive * PS, negative * PS))))
    assert fig["tau_growth_ps"] == pytest.approx(8.0)
    assert fig["tau_ratio"] == pytest.approx(0.75)


def test_a_run_on_the_wrong_side_of_the_balance_fails():
    data = sweep({k: 6 * PS for k in [(1, 1), (1, -1), (-1, 1), (-1, -1)]})
    data["delays"][3]["side"] *= -1
    with pytest.raises(MetaError, match="other side of the balance"):
        meta.fit_lines(data)


def test_a_missing_side_or_growth_sign_fails():
    data = sweep({(1, 1): 6 * PS, (1, -1): 6 * PS, (-1, 1): 6 * PS})
    with pytest.raises(MetaError, match="no sweep of D falling late"):
        meta.fit_lines(data)
    data = sweep({k: 6 * PS for k in [(1, 1), (1, -1), (-1, 1), (-1, -1)]})
    data["growth"][1]["sign"] = 1
    with pytest.raises(MetaError, match="one run of each sign"):
        meta.fit_lines(data)


# RUNS

T = [x * 0.5 * PS for x in range(0, 1401)]  # 0 to 700 ps


def cols(diff, clock_at=400 * PS):
    """wrdata columns: a clock pair rising through its crossing at clock_at, and an output
    pair with the difference diff(t)."""
    ck = [2.25 + (0.15 if t > clock_at else -0.15) * min(1.0, abs(t - clock_at) / (5 * PS)) for t in T]
    d = [diff(t) for t in T]
    return {"time": T, "v(ck)": ck, "v(ckn)": [4.5 - v for v in ck],
            "v(q)": [3.15 + v / 2 for v in d], "v(qn)": [3.15 - v / 2 for v in d]}


RESOLVE = {"ref": ["v(ck)", "v(ckn)"], "from": 350 * PS, "out": ["v(q)", "v(qn)"], "to": 700 * PS,
           "least": 0.15}


def test_resolve_times_the_last_pass_of_half_the_final_difference():
    # -0.3 V until 410 ps, then linear to +0.3 V at 430 ps: half (+0.15 V) at 425 ps
    def diff(t):
        return -0.3 + 0.6 * min(max((t - 410 * PS) / (20 * PS), 0.0), 1.0)
    r = meta.resolve(cols(diff), RESOLVE)
    assert r["side"] == 1
    assert r["delay"] == pytest.approx(25 * PS, abs=1e-18)


def test_resolve_of_a_dip_that_returns_before_half_gives_no_delay():
    def diff(t):
        return -0.3 + 0.14 * max(0.0, 1 - abs(t - 420 * PS) / (10 * PS))
    assert meta.resolve(cols(diff), RESOLVE) == {"delay": None, "side": -1}


def test_resolve_of_a_dip_just_past_half_gives_a_delay():
    def diff(t):
        return -0.3 + 0.16 * max(0.0, 1 - abs(t - 420 * PS) / (10 * PS))
    r = meta.resolve(cols(diff), RESOLVE)
    assert r["side"] == -1
    assert r["delay"] == pytest.approx((420 + 10 * 0.01 / 0.16) * PS - 400 * PS, abs=1e-17)


def test_resolve_of_an_undecided_run_fails():
    with pytest.raises(MetaError, match="undecided"):
        meta.resolve(cols(lambda t: 0.149), RESOLVE)


def test_side_reads_the_end_and_refuses_an_undecided_run():
    spec = {"out": ["v(q)", "v(qn)"], "at": 700 * PS, "least": 0.15}
    assert meta.side(cols(lambda t: -0.2), spec)["side"] == -1
    assert meta.side(cols(lambda t: 0.151), spec)["side"] == 1
    with pytest.raises(MetaError, match="undecided"):
        meta.side(cols(lambda t: 0.149), spec)


GROWTH = {"out": ["v(q)", "v(qn)"], "from": 1 * PS, "lo": 1e-3, "hi": 1e-2, "bend": 0.05}


@pytest.mark.parametrize("sign", [1, -1])
def test_growth_recovers_a_known_constant(sign):
    r = meta.growth(cols(lambda t: sign * min(1e-4 * math.exp(t / (7 * PS)), 0.3)), GROWTH)
    assert r["tau"] == pytest.approx(7 * PS, rel=1e-6)
    assert r["sign"] == sign


def test_growth_that_starts_inside_the_window_fails():
    with pytest.raises(MetaError, match="starts"):
        meta.growth(cols(lambda t: 2e-3 * math.exp(t / (7 * PS))), GROWTH)


def test_growth_that_never_reaches_the_window_top_fails():
    with pytest.raises(MetaError, match="never grows to 10 mV"):
        meta.growth(cols(lambda t: min(1e-4 * math.exp(t / (7 * PS)), 9e-3)), GROWTH)


def test_growth_that_is_not_exponential_fails():
    # linear growth, 1 mV at 9 ps and 10 mV at 99 ps
    with pytest.raises(MetaError, match="bends"):
        meta.growth(cols(lambda t: 1e-4 + 1e-4 * t / PS), GROWTH)


def test_growth_with_too_few_points_fails():
    coarse = cols(lambda t: min(1e-4 * math.exp(min(t / (0.5 * PS), 50.0)), 0.3))
    with pytest.raises(MetaError, match="fewer than"):
        meta.growth(coarse, GROWTH)


# SETUP AND HOLD

def chains(setup_r, setup_f, hold_r=-1.0, hold_f=0.5):
    """Searches whose least passing offsets are the given ones, a step under them failing."""
    out = []
    for ctype, dsense, x in [("setup", 1, setup_r), ("setup", -1, setup_f), ("hold", 1, hold_r), ("hold", -1, hold_f)]:
        out.append({"type": ctype, "dsense": dsense, "tried": [[x + 1, True], [x, True], [x - 0.25, False]]})
    return out


@pytest.mark.parametrize("rising, falling", [(5.5, 4.75), (4.75, 5.5)])
def test_setup_is_the_greater_of_the_two_data_edges(rising, falling):
    fig = figures(meta.constraints(chains(rising, falling)))
    assert fig["setup_ps"] == 5.5
    assert fig["hold_ps"] == 0.5


def test_a_search_without_a_boundary_or_missing_fails():
    data = chains(5.5, 4.75)
    data[0]["tried"] = [[10, True], [5, True]]
    with pytest.raises(MetaError, match="setup of D rising: no offset fails"):
        meta.constraints(data)
    with pytest.raises(MetaError, match="no hold search for D falling"):
        meta.constraints(chains(5.5, 4.75)[:3])


# COMMAND LINE

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "itrim.meta", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_cli_refuses_a_missing_or_garbled_input(tmp_path):
    proc = run_cli("fit", str(tmp_path / "none.json"))
    assert proc.returncode == 1 and "cannot read" in proc.stderr
    bad = tmp_path / "bad.json"
    bad.write_text("{\"runs\": ")
    proc = run_cli("fit", str(bad))
    assert proc.returncode == 1 and "not JSON" in proc.stderr


@pytest.mark.parametrize("text, says", [("", "fewer than two data rows"),
                                        ("time v(q) v(qn)\n1e-12 3.1 3.2\n2e-12 3.1 x\n3e-12 3.1 3.2\n", ""),
                                        ("time v(q)\n1e-12 3.1\n2e-12 3.1\n3e-12 3.1\n", "lacks vector v(qn)")])
def test_cli_refuses_a_missing_or_garbled_simulator_output(tmp_path, text, says):
    out = tmp_path / "out.txt"
    out.write_text(text)
    runs = tmp_path / "runs.json"
    runs.write_text(json.dumps([{"file": str(out), "spec": {"out": ["v(q)", "v(qn)"], "at": 2e-12, "least": 0.1}}]))
    proc = run_cli("side", str(runs))
    assert proc.returncode == 1, proc.stdout
    assert says in proc.stderr
    proc = run_cli("side", str(tmp_path / "missing.json"))
    assert proc.returncode == 1


def test_cli_refuses_a_run_list_that_is_missing_its_file(tmp_path):
    runs = tmp_path / "runs.json"
    runs.write_text(json.dumps([{"file": str(tmp_path / "gone.txt"), "spec": {}}]))
    proc = run_cli("side", str(runs))
    assert proc.returncode == 1 and "cannot read" in proc.stderr


def test_the_datasheet_script_lists_exactly_the_figures_the_bench_prints():
    proc = subprocess.run(["tclsh", "char/datasheet_rows.tcl", "--figures", "meta"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    printed = set(figures(meta.constraints(chains(5.5, 4.75))))
    printed |= set(figures(meta.fit_lines(sweep({k: 6 * PS for k in [(1, 1), (1, -1), (-1, 1), (-1, -1)]}))))
    assert set(proc.stdout.split()) == printed


# DATASHEET PLOT

def test_plot_of_a_sweep_is_a_png_and_a_garbled_sweep_fails(tmp_path):
    fits = tmp_path / "fits.json"
    fits.write_text(json.dumps(sweep({k: 6 * PS for k in [(1, 1), (1, -1), (-1, 1), (-1, -1)]})))
    out = tmp_path / "meta.png"
    proc = subprocess.run([sys.executable, "-m", "itrim.meta_plot", "--corner", "tt", str(fits), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    data = json.loads(fits.read_text())
    data["delays"] = data["delays"][:-1]
    fits.write_text(json.dumps(data))
    proc = subprocess.run([sys.executable, "-m", "itrim.meta_plot", "--corner", "tt", str(fits), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 1 and "sweep runs against" in proc.stderr


# BALANCE

def test_balance_is_the_middle_of_the_last_bracket():
    tried = [[10.0, True], [-5.0, False], [2.5, True], [-1.25, False], [0.625, False]]
    middle, width = meta.balance(tried)
    assert middle == pytest.approx(1.5625) and width == pytest.approx(1.875)


@pytest.mark.parametrize("tried, says", [([[10.0, True], [2.5, True]], "no offset fails"),
                                         ([[10.0, False], [2.5, False]], "no offset stores"),
                                         ([[10.0, False], [2.5, True]], "not one boundary")])
def test_balance_runs_without_one_boundary_fail(tried, says):
    with pytest.raises(MetaError, match=says):
        meta.balance(tried)
