import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from itrim import char, liberty
from itrim.char import CharError
from itrim.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LEF_DIR = CASES / "char_lef"
FIXTURE = CASES / "char_latch.json"

# Time in ps on a 1 ps grid. A pair that flips at a half ps crosses exactly there.
GRID = [float(x) for x in range(201)]


def pair(toggles, first=-1, low=3.0, high=3.3):
    """P and N on GRID, P low first unless first is +1, flipping at each toggle."""
    s = [first * (-1) ** sum(1 for c in toggles if c < x) for x in GRID]
    p = [high if v > 0 else low for v in s]
    n = [low if v > 0 else high for v in s]
    return p, n


def ramp(start, stop, v0, v1):
    """One pin on GRID, linear from v0 at start to v1 at stop."""
    return [v0 + (v1 - v0) * min(max((x - start) / (stop - start), 0.0), 1.0) for x in GRID]


def columns(**pairs):
    cols = {"time": GRID}
    for name, (p, n) in pairs.items():
        cols[f"v({name})"] = p
        cols[f"v({name}n)"] = n
    return cols


# CROSSINGS AND DELAYS

# clock up at 50.5 ps, down at 100.5 ps and up again at 150.5 ps
CK = pair([50.5, 100.5, 150.5])


def test_delay_from_the_input_crossing_to_the_output_crossing():
    assert char.delay(GRID, CK, pair([58.5]), 30.0, 90.0, 1, 1) == (50.5, 8.0)
    assert char.delay(GRID, CK, pair([58.5], first=1), 30.0, 90.0, 1, -1) == (50.5, 8.0)


@pytest.mark.parametrize("end", [58.75, 59.0])
def test_output_crossing_just_inside_the_window_end_passes(end):
    assert char.delay(GRID, CK, pair([58.5]), 30.0, end, 1, 1) == (50.5, 8.0)


@pytest.mark.parametrize("end", [58.25, 58.5])
def test_output_crossing_at_or_past_the_window_end_fails(end):
    # the window is [t0, t1), so a crossing at t1 lies outside it
    with pytest.raises(CharError, match="does not cross"):
        char.delay(GRID, CK, pair([58.5]), 30.0, end, 1, 1)


@pytest.mark.parametrize("ck, window, count", [
    (pair([50.5, 60.5, 70.5]), (30.0, 90.0), 2),    # up, down and up again
    (CK, (110.0, 140.0), 0),                        # no edge
    (CK, (90.0, 140.0), 0),                         # only a down edge
])
def test_input_pair_must_cross_exactly_once_in_the_window(ck, window, count):
    with pytest.raises(CharError, match=f"crosses up {count} times"):
        char.edge(GRID, ck, *window, 1)
    with pytest.raises(CharError, match=f"crosses up {count} times"):
        char.delay(GRID, ck, pair([80.5]), *window, 1, 1)


def test_output_crossing_the_wrong_way_fails():
    with pytest.raises(CharError, match="crosses up at 58.5 s, want down"):
        char.delay(GRID, CK, pair([58.5]), 30.0, 90.0, 1, -1)
    with pytest.raises(CharError, match="crosses down at 58.5 s, want up"):
        char.delay(GRID, CK, pair([58.5], first=1), 30.0, 90.0, 1, 1)


def test_output_crossing_twice_fails():
    # up at 58.5 ps and back down at 70.5 ps
    with pytest.raises(CharError, match="crosses 2 times"):
        char.delay(GRID, CK, pair([58.5, 70.5]), 30.0, 90.0, 1, 1)


def test_output_crossing_before_the_input_gives_a_negative_delay():
    # a slow input edge, crossing 2 ps after the output
    assert char.delay(GRID, CK, pair([48.5]), 30.0, 90.0, 1, 1) == (50.5, -2.0)


def test_output_glitch_before_the_input_crossing_fails():
    # down at 40.5 ps and back up at 45.5 ps, inside the window
    with pytest.raises(CharError, match="crosses 3 times"):
        char.delay(GRID, CK, pair([40.5, 45.5, 58.5], first=1), 30.0, 90.0, 1, 1)


# TABLE POINT

def point_spec(events):
    return {"ref": ["v(ck)", "v(ckn)"], "events": events,
            "outputs": {"Q": ["v(q)", "v(qn)"]}, "pins": {"Q": ["Q", "QN"]}, "least_swing": 0.15}


def test_table_point_rise_and_fall_of_both_pins():
    # Q up 8 ps after the first clock edge and down 3 ps after the second
    cols = columns(ck=CK, q=pair([58.5, 153.5]))
    out = char.table_point(cols, point_spec([[30.0, 90.0, 1], [130.0, 190.0, 1]]))
    assert set(out) == {"Q", "QN"}
    assert (out["Q"]["rise"], out["Q"]["fall"]) == (8.0, 3.0)
    assert (out["QN"]["fall"], out["QN"]["rise"]) == (8.0, 3.0)
    assert (out["Q"]["se_rise"], out["Q"]["se_fall"]) == (8.0, 3.0)

    # 1 ps ramps between grid points, so 0.6 ps from 20 to 80 %
    for pin in ("Q", "QN"):
        for key in ("rise_tr", "fall_tr"):
            assert out[pin][key] == pytest.approx(0.6, abs=1e-9)


def test_table_point_window_end_just_after_the_output_crossing_passes():
    cols = columns(ck=CK, q=pair([58.5]))
    out = char.table_point(cols, point_spec([[30.0, 59.0, 1]]))
    assert out["Q"]["rise"] == 8.0


def test_table_point_window_end_at_the_output_crossing_fails():
    cols = columns(ck=CK, q=pair([58.5]))
    with pytest.raises(CharError, match="does not cross"):
        char.table_point(cols, point_spec([[30.0, 58.5, 1]]))


def test_table_point_input_crossing_twice_fails():
    cols = columns(ck=pair([50.5, 60.5, 70.5]), q=pair([80.5]))
    with pytest.raises(CharError, match="crosses up 2 times"):
        char.table_point(cols, point_spec([[30.0, 90.0, 1]]))


def test_table_point_output_crossing_twice_fails():
    cols = columns(ck=CK, q=pair([58.5, 70.5]))
    with pytest.raises(CharError, match="crosses 2 times"):
        char.table_point(cols, point_spec([[30.0, 90.0, 1]]))


def test_table_point_output_rising_at_both_events_fails():
    # Q falls between the windows, so it rises at both measured edges
    cols = columns(ck=CK, q=pair([58.5, 110.5, 153.5]))
    with pytest.raises(CharError, match="Q rises twice"):
        char.table_point(cols, point_spec([[30.0, 90.0, 1], [130.0, 190.0, 1]]))


# TRANSITION

@pytest.mark.parametrize("v0, v1", [(3.0, 3.3), (3.3, 3.0)])
def test_transition_of_a_linear_ramp(v0, v1):
    # 40 to 50 ps: 20 % at 42 ps, 50 % at 45 ps, 80 % at 48 ps
    v = ramp(40.0, 50.0, v0, v1)
    tr_time, se = char.transition(GRID, v, 10.0, 41.0, 90.0, 0.15)
    assert tr_time == pytest.approx(6.0, abs=1e-9)
    assert se == pytest.approx(4.0, abs=1e-9)


def test_transition_whose_20_percent_point_precedes_the_input_crossing():
    # input crossing at 43 ps, after the pin's 20 % point
    v = ramp(40.0, 50.0, 3.0, 3.3)
    tr_time, se = char.transition(GRID, v, 10.0, 43.0, 90.0, 0.15)
    assert tr_time == pytest.approx(6.0, abs=1e-9)
    assert se == pytest.approx(2.0, abs=1e-9)


def test_transition_just_below_the_least_swing_fails():
    with pytest.raises(CharError, match="less than 150.0 mV"):
        char.transition(GRID, ramp(40.0, 50.0, 3.0, 3.149), 10.0, 41.0, 90.0, 0.15)


def test_transition_just_above_the_least_swing_passes():
    tr_time, _ = char.transition(GRID, ramp(40.0, 50.0, 3.0, 3.151), 10.0, 41.0, 90.0, 0.15)
    assert tr_time == pytest.approx(6.0, abs=1e-9)


# CHARGE, CAPACITANCE AND THE GREATEST

def test_charge_of_a_pulse_on_a_constant_background():
    # 2 mA background, 1 mA more from 21 to 29 ps with 1 ps ramps: 9 fC
    i = [3.0 if 21 <= x <= 29 else 2.0 for x in GRID]
    assert char.charge(GRID, i, 10.0, 25.0, 50.0) == pytest.approx(9.0, abs=1e-12)
    assert char.charge(GRID, [-x for x in i], 10.0, 25.0, 50.0) == pytest.approx(-9.0, abs=1e-12)


def test_charge_takes_each_side_of_the_edge_at_its_own_background():
    # A base current that steps at the edge (24.5 ps) is no charge. One background taken
    # from the window's end would count the step over the 14.5 ps before the edge.
    for a, b in ((2.0, 1.5), (1.5, 2.0)):
        i = [a if x < 25 else b for x in GRID]
        assert char.charge(GRID, i, 10.0, 24.5, 50.0) == pytest.approx(0.0, abs=1e-12)
        # and a 1 mA pulse from 30 to 34 ps with 1 ps ramps on the step is 5 fC
        i = [a if x < 25 else b + (1.0 if 30 <= x <= 34 else 0.0) for x in GRID]
        assert char.charge(GRID, i, 10.0, 24.5, 50.0) == pytest.approx(5.0, abs=1e-12)


@pytest.mark.parametrize("t0, tm, t1", [(-1.0, 25.0, 50.0), (10.0, 25.0, 201.0), (50.0, 50.0, 50.0),
                                        (10.0, 10.0, 50.0), (10.0, 50.0, 50.0)])
def test_charge_window_outside_or_empty_fails(t0, tm, t1):
    with pytest.raises(CharError):
        char.charge(GRID, [2.0] * len(GRID), t0, tm, t1)


def test_capacitance_is_the_mean_charge_over_the_swing():
    # (2 + 3) / 2 fC over 0.5 V
    assert char.capacitance([2.0, -3.0], 0.5) == 5.0
    assert char.capacitance([-3.0, 2.0], 0.5) == 5.0


def test_capacitance_of_no_edge_fails():
    with pytest.raises(CharError, match="no edge"):
        char.capacitance([], 0.3)


@pytest.mark.parametrize("swing", [0.0, -0.3, float("nan")])
def test_capacitance_of_a_swing_that_is_not_positive_fails(swing):
    with pytest.raises(CharError, match="must be positive"):
        char.capacitance([2.0], swing)


@pytest.mark.parametrize("named, expected", [
    ([("a", 1.0), ("b", 2.0)], ("b", 2.0)),
    ([("b", 2.0), ("a", 1.0)], ("b", 2.0)),
    ([("a", -2.0), ("b", -1.0)], ("b", -1.0)),
    ([("b", -1.0), ("a", -2.0)], ("b", -1.0)),
    ([("a", 1.0), ("b", 1.0)], ("a", 1.0)),    # a tie keeps the first
])
def test_greatest_in_either_order(named, expected):
    assert char.greatest(named) == expected


def test_greatest_of_nothing_fails():
    with pytest.raises(CharError):
        char.greatest([])


def supply(*amps):
    return {"cell": "itrim_latch", "vdd": 3.3,
            "pins": {"supply": [{"mean": {"vcc": -a}, "integral": {}, "swing": {"vbias": 0.02}}
                                for a in amps]}}


@pytest.mark.parametrize("amps", [(5.6e-3, 5.7e-3), (5.7e-3, 5.6e-3)])
def test_leakage_takes_the_state_of_greatest_current(amps):
    # 5.7 mA at 3.3 V, in nW
    assert liberty.leakage(supply(*amps)) == pytest.approx(18.81e6, rel=1e-12)


@pytest.mark.parametrize("amps", [(0.0,), (-1e-3,), (-1e-3, 0.0)])
def test_leakage_of_a_current_that_is_not_positive_fails(amps):
    with pytest.raises(LibertyError, match="not positive"):
        liberty.leakage(supply(*amps))


def test_leakage_of_no_state_fails():
    with pytest.raises(CharError):
        liberty.leakage(supply())


# JUDGE

def judge_spec(**change):
    spec = {"out": ["v(q)", "v(qn)"], "from": 10.0, "to": 90.0, "final": 1, "crossings": 1,
            "ref_time": 20.0, "ref_delay": 10.0, "pushout": 1.0, "least_swing": 0.15}
    spec.update(change)
    return spec


def test_judge_passes_a_crossing_within_the_pushout():
    ok, why = char.judge(columns(q=pair([30.5])), judge_spec())
    assert ok, why


def test_judge_pushout_just_inside_the_bound_passes():
    # bound 11 ps, delay 30.5 - 19.51 = 10.99 ps
    ok, why = char.judge(columns(q=pair([30.5])), judge_spec(ref_time=19.51))
    assert ok, why


def test_judge_pushout_just_past_the_bound_fails():
    # delay 30.5 - 19.49 = 11.01 ps
    ok, why = char.judge(columns(q=pair([30.5])), judge_spec(ref_time=19.49))
    assert not ok
    assert "over" in why


def test_judge_unsettled_end_fails():
    # P - N is 60 mV at 30.6 ps
    ok, why = char.judge(columns(q=pair([30.5])), judge_spec(to=30.6))
    assert not ok
    assert "unsettled" in why


@pytest.mark.parametrize("toggles, first, final", [([30.5], -1, -1), ([30.5], 1, 1), ([], 1, -1)])
def test_judge_wrong_side_fails(toggles, first, final):
    ok, why = char.judge(columns(q=pair(toggles, first=first)), judge_spec(final=final))
    assert not ok
    assert "wrong side" in why


@pytest.mark.parametrize("toggles, want, found", [
    ([30.5, 40.5, 50.5], 1, 3),    # a glitch before the output settles high
    ([30.5], 0, 1),                # a store where the output must hold
    ([], 1, 0),                    # no store where one is wanted
])
def test_judge_wrong_crossing_count_fails(toggles, want, found):
    first = 1 if not toggles else -1
    ok, why = char.judge(columns(q=pair(toggles, first=first)), judge_spec(crossings=want))
    assert not ok
    assert f"crosses {found} times" in why


def held(dip):
    """Q held high, its pair closing to `dip` volts at 50 ps."""
    d = [dip if x == 50 else 0.3 for x in GRID]
    return {"time": GRID, "v(q)": [3.15 + a / 2 for a in d], "v(qn)": [3.15 - a / 2 for a in d]}


def test_judge_hold_closing_just_below_half_the_swing_fails():
    ok, why = char.judge(held(0.149), judge_spec(crossings=0))
    assert not ok
    assert "closes to 149.0 mV" in why


def test_judge_hold_closing_just_above_half_the_swing_passes():
    ok, why = char.judge(held(0.151), judge_spec(crossings=0))
    assert ok, why


# BISECTION

@pytest.mark.parametrize("tried", [
    [(-10.0, False), (0.0, False), (10.0, True), (20.0, True)],
    [(20.0, True), (10.0, True), (0.0, False), (-10.0, False)],
    [(10.0, True), (-10.0, False), (20.0, True), (0.0, False)],
])
def test_bisect_gives_least_pass_and_greatest_fail(tried):
    assert char.bisect(tried) == (10.0, 0.0)


@pytest.mark.parametrize("tried, message", [
    ([(-10.0, False), (0.0, False)], "no offset stores"),
    ([(0.0, True), (10.0, True)], "no offset fails"),
    ([(-10.0, False), (0.0, True), (10.0, False), (20.0, True)], "not one boundary"),
    ([], "no constraint run"),
])
def test_bisect_refuses_a_chain_without_one_boundary(tried, message):
    with pytest.raises(CharError, match=message):
        char.bisect(tried)


def test_bisect_refuses_one_offset_with_two_verdicts():
    with pytest.raises(CharError):
        char.bisect([(-10.0, False), (5.0, True), (5.0, False), (20.0, True)])


# COMMAND LINE

def wrdata(cols):
    names = list(cols)
    rows = zip(*cols.values())
    return " ".join(names) + "\n" + "".join(" ".join(repr(x) for x in r) + "\n" for r in rows)


def seconds(cols):
    out = dict(cols)
    out["time"] = [x * 1e-12 for x in cols["time"]]
    return out


GOOD = wrdata(seconds(columns(ck=CK, q=pair([58.5]))))
POINT = point_spec([[30e-12, 90e-12, 1]])


def runs(tmp_path, text, spec=POINT):
    data = tmp_path / "out.txt"
    if text is not None:
        data.write_text(text)
    items = tmp_path / "runs.json"
    items.write_text(json.dumps([{"file": str(data), "spec": spec}]))
    return str(items)


def test_point_on_the_command_line(tmp_path, capsys):
    # control case for the refusals below
    rc = char.main(["point", runs(tmp_path, GOOD)])
    out, err = capsys.readouterr()
    assert rc == 0, err
    result = json.loads(out)
    assert result[0]["Q"]["rise"] == pytest.approx(8e-12, rel=1e-9)
    assert result[0]["QN"]["fall"] == pytest.approx(8e-12, rel=1e-9)


def garble(old, new):
    assert old in GOOD
    return GOOD.replace(old, new, 1)


def swap_rows(text, a, b):
    lines = text.splitlines(keepends=True)
    lines[a], lines[b] = lines[b], lines[a]
    return "".join(lines)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "fewer than two data rows"),
    (GOOD.splitlines()[0] + "\n", "fewer than two data rows"),
    (garble("\n1e-12 ", "\n1e-12x "), "not a number"),
    (garble("\n1e-12 ", "\nnan "), "is nan"),
    (garble("\n2e-12 3.0", "\n2e-12 nan"), "is nan"),
    (GOOD.replace("v(qn)", "v(qbar)", 1), "lacks vector v(qn)"),
    (swap_rows(GOOD, 40, 41), "runs backwards"),
])
def test_garbled_output_fails_without_json(tmp_path, capsys, text, message):
    rc = char.main(["point", runs(tmp_path, text)])
    out, err = capsys.readouterr()
    assert rc == 1
    assert out == ""
    assert message in err


@pytest.mark.parametrize("cmd", ["point", "judge", "charge", "supply", "cross"])
def test_every_command_refuses_an_empty_file(tmp_path, capsys, cmd):
    rc = char.main([cmd, runs(tmp_path, "", spec={})])
    out, err = capsys.readouterr()
    assert rc == 1
    assert out == ""
    assert err.startswith(f"char {cmd}:")


@pytest.mark.parametrize("items", ["", "[", "[]", "{}"])
def test_garbled_run_list_fails(tmp_path, capsys, items):
    path = tmp_path / "runs.json"
    path.write_text(items)
    rc = char.main(["judge", str(path)])
    out, _ = capsys.readouterr()
    assert rc == 1
    assert out == ""


def test_malformed_spec_fails(tmp_path, capsys):
    rc = char.main(["point", runs(tmp_path, GOOD, spec={"ref": ["v(ck)", "v(ckn)"]})])
    out, err = capsys.readouterr()
    assert rc == 1
    assert out == ""
    assert "malformed spec" in err


def test_exit_status_from_python_m(tmp_path):
    # as char/char.tcl runs it
    proc = subprocess.run([sys.executable, "-m", "itrim.char", "point", runs(tmp_path, "")],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert proc.stderr.startswith("char point:")


# LIBERTY TABLES

def grid_figures(values, slews=(5, 50), loads=(6, 25, 80)):
    """Figures of one arc whose Q rise in run i x len(loads) + j is values[i][j] ps."""
    runs = [{"Q": {"rise": v * 1e-12}} for r in values for v in r]
    return {"cell": "itrim_dff", "slews": list(slews), "loads": list(loads), "tables": {"clock": runs}}


def test_table_rows_of_slews_and_columns_of_loads():
    rows = liberty.table(grid_figures([[10, 11, 12], [13, 14, 16]]), "clock", "Q", "rise")
    assert rows == [pytest.approx([10, 11, 12]), pytest.approx([13, 14, 16])]


def test_table_flat_along_the_load_is_accepted():
    rows = liberty.table(grid_figures([[10, 10, 10], [12, 12, 12]]), "clock", "Q", "rise")
    assert rows == [pytest.approx([10, 10, 10]), pytest.approx([12, 12, 12])]


@pytest.mark.parametrize("values", [
    [[11, 10, 12], [13, 14, 16]],    # first row, first step
    [[10, 11, 12], [13, 16, 14]],    # second row, last step
])
def test_table_falling_with_the_load_is_refused(values):
    with pytest.raises(LibertyError, match="falls"):
        liberty.table(grid_figures(values), "clock", "Q", "rise")


def test_monotonic_in_either_order():
    liberty.monotonic("t", [[1.0, 2.0]])
    with pytest.raises(LibertyError, match="row 0 falls from 2 to 1"):
        liberty.monotonic("t", [[2.0, 1.0]])
    # a falling slew column is no fault
    liberty.monotonic("t", [[2.0, 3.0], [1.0, 2.0]])


def test_table_takes_a_negative_delay():
    # a slow input edge can cross after the output
    rows = liberty.table(grid_figures([[-2, -1, 0], [1, 2, 3]]), "clock", "Q", "rise")
    assert rows == [pytest.approx([-2, -1, 0]), pytest.approx([1, 2, 3])]


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "8e-12"])
def test_table_refuses_a_value_that_is_not_a_time(value):
    fig = grid_figures([[10, 11, 12], [13, 14, 16]])
    fig["tables"]["clock"][4]["Q"]["rise"] = value
    with pytest.raises(LibertyError, match="not a time"):
        liberty.table(fig, "clock", "Q", "rise")


@pytest.mark.parametrize("value", [0.0, -1e-12, float("nan"), None])
def test_table_refuses_a_transition_that_is_not_positive(value):
    fig = grid_figures([[10, 11, 12], [13, 14, 16]])
    for run in fig["tables"]["clock"]:
        run["Q"]["rise_tr"] = run["Q"]["rise"]
    assert liberty.table(fig, "clock", "Q", "rise_tr")[1] == pytest.approx([13, 14, 16])
    fig["tables"]["clock"][4]["Q"]["rise_tr"] = value
    with pytest.raises(LibertyError, match="not a time"):
        liberty.table(fig, "clock", "Q", "rise_tr")


def test_table_refuses_a_boolean():
    fig = grid_figures([[10, 11, 12], [13, 14, 16]])
    fig["tables"]["clock"][5]["Q"]["rise"] = True
    with pytest.raises(LibertyError):
        liberty.table(fig, "clock", "Q", "rise")


@pytest.mark.parametrize("run", [{}, {"Q": {}}, {"Q": None}, None])
def test_table_refuses_a_missing_value(run):
    fig = grid_figures([[10, 11, 12], [13, 14, 16]])
    fig["tables"]["clock"][2] = run
    with pytest.raises(LibertyError, match="no rise of Q"):
        liberty.table(fig, "clock", "Q", "rise")


@pytest.mark.parametrize("count", [5, 7])
def test_table_refuses_a_run_count_unlike_the_grid(count):
    fig = grid_figures([[10, 11, 12], [13, 14, 16]])
    runs = fig["tables"]["clock"]
    fig["tables"]["clock"] = runs[:count] if count < len(runs) else runs + runs[:count - len(runs)]
    with pytest.raises(LibertyError, match=f"{count} runs for a 2 x 3 grid"):
        liberty.table(fig, "clock", "Q", "rise")


# LIBERTY CONSTRAINTS

def chain(ctype, dsense, sc, sd, least_pass, step=2.5):
    """A search whose least passing offset is least_pass, tried in bisection order."""
    return {"type": ctype, "dsense": dsense, "clock_slew": sc, "data_slew": sd, "ref_delay": 0,
            "tried": [[least_pass + 4 * step, True], [least_pass - 2 * step, False],
                      [least_pass, True], [least_pass - step, False]]}


def constraint_figures():
    chains = [chain("setup", 1, 50, 50, 15.0), chain("setup", 1, 5, 50, 7.5),
              chain("setup", 1, 50, 5, -1.25), chain("setup", 1, 5, 5, 3.75)]
    # other searches, which the setup rise table must not take
    chains += [chain("setup", -1, sc, sd, 30.0) for sc in (5, 50) for sd in (5, 50)]
    chains += [chain("hold", 1, sc, sd, -20.0) for sc in (5, 50) for sd in (5, 50)]
    return {"cell": "itrim_dff", "constraint_slews": [5, 50], "constraints": chains}


def test_constraint_places_each_search_by_clock_row_and_data_column():
    assert liberty.constraint(constraint_figures(), "setup", 1) == [[3.75, 7.5], [-1.25, 15.0]]
    assert liberty.constraint(constraint_figures(), "setup", -1) == [[30.0, 30.0], [30.0, 30.0]]
    assert liberty.constraint(constraint_figures(), "hold", 1) == [[-20.0, -20.0], [-20.0, -20.0]]


@pytest.mark.parametrize("keep, message", [(True, "no offset fails"), (False, "no offset stores")])
def test_constraint_refuses_a_search_without_both_verdicts(keep, message):
    fig = constraint_figures()
    tried = fig["constraints"][1]["tried"]
    fig["constraints"][1]["tried"] = [t for t in tried if t[1] == keep]
    with pytest.raises(LibertyError, match=f"setup rise at clock 5 ps, data 50 ps: {message}"):
        liberty.constraint(fig, "setup", 1)


def test_constraint_refuses_a_missing_search():
    fig = constraint_figures()
    del fig["constraints"][2]
    with pytest.raises(LibertyError, match="no setup search at clock 50 ps, data 5 ps"):
        liberty.constraint(fig, "setup", 1)


# LIBERTY FILE

def fixture():
    return json.loads(FIXTURE.read_text())


def test_write_the_fixture():
    text = liberty.write([fixture()], LEF_DIR, "itrim_typ_3p30V_25C")
    assert text.startswith("/* Generated by")
    assert text.count("{") == text.count("}")
    cell = text[text.index("cell (itrim_latch)"):]

    # 38.88 x 26.46 um, 5.7 mA x 3.3 V
    assert "area : 1028.7648;" in cell
    assert "cell_leakage_power : 18810000;" in cell

    # charge over swing: 3 fC / 0.3 V, 1.2 fC / 0.3 V, 1.5 fC / 0.3 V, 0.2 fC / 20 mV
    caps = dict(re.findall(r"pin \((\w+)\) \{\s+direction : input;\s+(?:clock : true;\s+)?"
                           r"capacitance : ([\d.]+);", cell))
    assert caps == {"D": "10", "DN": "10", "CK": "4", "CKN": "5", "VBIAS": "10"}

    # setup and hold, rise and fall
    assert re.findall(r'values \("(-?[\d.]+)"\);', cell.split("pin (DN)")[0]) == [
        "9.375", "3.75", "-1.875", "15"]
    assert 'cell_rise (delay_1x2) {\n          values ("7.5, 9");' in cell

    # 0.5 fC and 1 fC beyond the 5 mA of each state, x 3.3 V, with no term for the loads
    assert 'rise_power (energy_1x1) { values ("1.65"); }' in cell
    assert 'fall_power (energy_1x1) { values ("3.3"); }' in cell


# An edge's energy against the static energy in its window: 5 mA x 2.1 ns x 3.3 V = 34.65 pJ,
# so the bound of 0.1 % is 34.65 fJ, a residue of 10.5 fC.
@pytest.mark.parametrize("residue, ok", [(10.49e-15, True), (10.51e-15, False), (-10.51e-15, False)])
def test_energy_share_bound(residue, ok):
    fig = fixture()
    fig["energy"]["data"][0]["integral"]["e2b"] = -(10e-12 + residue)
    if ok:
        liberty.write([fig], LEF_DIR, "itrim_typ_3p30V_25C")
    else:
        with pytest.raises(LibertyError, match="static energy"):
            liberty.write([fig], LEF_DIR, "itrim_typ_3p30V_25C")


@pytest.mark.parametrize("key, value", [("corner", "ss"), ("vdd", 2.97), ("temp", 125),
                                        ("loads", [6, 25, 80])])
def test_write_refuses_cells_of_different_corners_or_grids(key, value):
    other = fixture()
    other["cell"] = "itrim_dff"
    other[key] = value
    with pytest.raises(LibertyError, match="different corners or grids"):
        liberty.write([fixture(), other], LEF_DIR, "itrim_typ_3p30V_25C")


def test_write_refuses_a_cell_given_twice():
    with pytest.raises(LibertyError, match="given twice"):
        liberty.write([fixture(), fixture()], LEF_DIR, "itrim_typ_3p30V_25C")


def test_write_refuses_nothing():
    with pytest.raises(LibertyError):
        liberty.write([], LEF_DIR, "itrim_typ_3p30V_25C")


def test_write_refuses_a_cell_without_its_lef(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.write([fixture()], tmp_path, "itrim_typ_3p30V_25C")


def test_lef_area():
    assert liberty.lef_area(LEF_DIR / "itrim_latch.lef", "itrim_latch") == pytest.approx(38.88 * 26.46)


def test_lef_without_size_is_refused():
    with pytest.raises(LibertyError, match="no SIZE for itrim_latch"):
        liberty.lef_area(CASES / "char_nosize.lef", "itrim_latch")


def test_lef_of_another_macro_is_refused():
    with pytest.raises(LibertyError, match="no SIZE for itrim_dff"):
        liberty.lef_area(LEF_DIR / "itrim_latch.lef", "itrim_dff")


def test_lef_size_of_the_next_macro_is_not_taken():
    with pytest.raises(LibertyError):
        liberty.lef_area(CASES / "char_two_macros.lef", "itrim_latch")


# PASSIVE CELLS

TERM = """\
.subckt itrim_term P N VBIAS VCC VEE
R0 VCC P 50
R1 VCC N 50
C0 P VEE 1.5f
C1 N VEE 1.25f
C2 P N 0.5f
C3 VBIAS VEE 2e-15
C4 P P 9f
.ends
"""


def test_netlist_capacitance_sums_the_capacitors_on_a_net(tmp_path):
    net = tmp_path / "itrim_term.spice"
    net.write_text(TERM)
    assert liberty.netlist_capacitance(net, "itrim_term", "P") == pytest.approx(2.0)
    assert liberty.netlist_capacitance(net, "itrim_term", "N") == pytest.approx(1.75)
    assert liberty.netlist_capacitance(net, "itrim_term", "VBIAS") == pytest.approx(2.0)


def test_netlist_without_the_subcircuit_is_refused(tmp_path):
    net = tmp_path / "other.spice"
    net.write_text(TERM.replace("itrim_term", "itrim_bias"))
    with pytest.raises(LibertyError, match="no subcircuit itrim_term"):
        liberty.netlist_capacitance(net, "itrim_term", "P")


def test_passive_pin_without_capacitance_is_refused(tmp_path):
    net = tmp_path / "itrim_term.spice"
    net.write_text(TERM.replace("C3 VBIAS VEE 2e-15\n", ""))
    with pytest.raises(LibertyError, match="no capacitance on VBIAS"):
        liberty.write([fixture()], LEF_DIR, "itrim_typ_3p30V_25C", [("itrim_term", net)])


def test_write_with_a_passive_cell(tmp_path):
    net = tmp_path / "itrim_term.spice"
    net.write_text(TERM)
    text = liberty.write([fixture()], LEF_DIR, "itrim_typ_3p30V_25C", [("itrim_term", net)])
    term = text[text.index("cell (itrim_term)"):]
    assert "area : 596.9376;" in term
    assert text.index("cell (itrim_latch)") < text.index("cell (itrim_term)")


def test_write_refuses_a_passive_cell_that_has_figures(tmp_path):
    net = tmp_path / "itrim_latch.spice"
    net.write_text(TERM.replace("itrim_term", "itrim_latch"))
    with pytest.raises(LibertyError, match="given twice"):
        liberty.write([fixture()], LEF_DIR, "itrim_typ_3p30V_25C", [("itrim_latch", net)])


def test_write_refuses_a_passive_cell_given_twice(tmp_path):
    net = tmp_path / "itrim_term.spice"
    net.write_text(TERM)
    with pytest.raises(LibertyError, match="given twice"):
        liberty.write([fixture()], LEF_DIR, "itrim_typ_3p30V_25C", [("itrim_term", net)] * 2)


# LIBERTY COMMAND LINE

def liberty_run(capsys, tmp_path, figures):
    out = tmp_path / "itrim.lib"
    rc = liberty.main(["--lef-dir", str(LEF_DIR), "--name", "itrim_typ_3p30V_25C", "--out", str(out),
                       *map(str, figures)])
    _, err = capsys.readouterr()
    return rc, out, err


def test_liberty_command_line(tmp_path, capsys):
    # control case for the refusals below
    rc, out, err = liberty_run(capsys, tmp_path, [FIXTURE])
    assert rc == 0, err
    assert "cell (itrim_latch)" in out.read_text()


def test_liberty_refuses_a_missing_file(tmp_path, capsys):
    rc, out, err = liberty_run(capsys, tmp_path, [FIXTURE, tmp_path / "itrim_dff.json"])
    assert rc == 1
    assert not out.exists()
    assert err.startswith("liberty: cannot read")


@pytest.mark.parametrize("text", ["", "{", "cell itrim_dff\n"])
def test_liberty_refuses_a_file_that_is_not_json(tmp_path, capsys, text):
    bad = tmp_path / "itrim_dff.json"
    bad.write_text(text)
    rc, out, err = liberty_run(capsys, tmp_path, [FIXTURE, bad])
    assert rc == 1
    assert not out.exists()
    assert "is not JSON" in err


@pytest.mark.parametrize("drop", ["tables", "pins", "energy", "constraints", "vdd"])
def test_liberty_refuses_figures_without_a_section(tmp_path, capsys, drop):
    fig = fixture()
    del fig[drop]
    bad = tmp_path / "itrim_latch.json"
    bad.write_text(json.dumps(fig))
    rc, out, err = liberty_run(capsys, tmp_path, [bad])
    assert rc == 1
    assert not out.exists()
    assert err.startswith("liberty: malformed figures")


def test_liberty_exit_status_from_python_m(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "itrim.liberty", "--lef-dir", str(LEF_DIR), "--name",
                           "itrim_typ_3p30V_25C", "--out", str(tmp_path / "itrim.lib"),
                           str(tmp_path / "none.json")],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert proc.returncode == 1
    assert proc.stderr.startswith("liberty: cannot read")


# CORNERS AND LEVELS

def grid():
    """Corners and levels of char/grid.tcl."""
    script = ("source char/grid.tcl\n"
              "dict for {c v} $corners {puts \"corner $c [dict get $v vdd] [dict get $v temp]\"}\n"
              "puts \"l1 $l1\"\nputs \"l2 $l2\"\n")
    proc = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert proc.returncode == 0, proc.stderr
    out = {"corners": {}}
    for line in proc.stdout.splitlines():
        f = line.split()
        if f[0] == "corner":
            out["corners"][f[1]] = (float(f[2]), float(f[3]))
        else:
            out[f[0]] = tuple(float(x) for x in f[1:])
    return out


def below_vdd(level):
    """Volts below vdd of a signoff level, "vdd - 0.3" or "vdd"."""
    m = re.fullmatch(r"vdd(?:\s*-\s*([\d.]+))?", level.strip())
    assert m, level
    return float(m[1] or 0)


def toml(name):
    with open(ROOT / "signoff" / name, "rb") as f:
        return tomllib.load(f)


def test_grid_corners_are_signoff_corners():
    locked = {c["name"]: (c["vdd"], c["temp"]) for c in toml("itrim.limits.toml")["corner"]}
    assert grid()["corners"] == locked


def test_drive_and_output_levels_are_signoff_levels():
    signoff = toml("itrim.toml")["library"]["levels"]
    levels = {pin: tuple(below_vdd(x) for x in bounds) for pin, bounds in signoff.items()}
    g = grid()
    assert g["l1"] == levels["D"] == levels["DN"] == liberty.INPUT_LEVELS["L1"]
    assert g["l2"] == levels["CK"] == levels["CKN"] == liberty.INPUT_LEVELS["L2"]
    assert levels["Q"] == levels["QN"] == liberty.OUTPUT_BOUNDS["L1"]
    assert levels["QE"] == levels["QEN"] == liberty.OUTPUT_BOUNDS["L2"]


def test_energy_takes_each_state_at_its_own_static_current():
    # 6 mA after the edge, over the 2 ns after it, is the new state's static current
    fig = fixture()
    run = fig["energy"]["clock"][0]
    run["mean"]["r1b"] = -0.006
    run["integral"]["e1b"] = -0.006 * 2e-9
    assert liberty.energies(fig, "clock")[0] == pytest.approx(0.0, abs=1e-9)
