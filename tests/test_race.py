import subprocess
import sys
from pathlib import Path

import pytest

from itrim import race
from itrim.race import RaceError

ROOT = Path(__file__).resolve().parents[1]


def liberty(ck="50", ckn="50", unit="1ps", cell="itrim_dff"):
    def pin(name, value):
        line = "" if value is None else f"max_transition : {value}; "
        return f"pin ({name}) {{ direction : input; {line}}}\n"
    return (f'library (small) {{\n time_unit : "{unit}";\n capacitive_load_unit (1, ff);\n'
            f" cell ({cell}) {{\n  {pin('CK', ck)}  {pin('CKN', ckn)}  }}\n}}\n")


# CLOCK EDGE

def test_edge_is_the_greater_of_both_pins_in_either_order():
    assert race.clock_edge(liberty("30", "50"), "itrim_dff", ["CK", "CKN"]) == (50.0, "CKN")
    assert race.clock_edge(liberty("50", "30"), "itrim_dff", ["CK", "CKN"]) == (50.0, "CK")


def test_edge_follows_the_time_unit():
    assert race.clock_edge(liberty("0.04", "0.04", unit="1ns"), "itrim_dff", ["CK"])[0] == pytest.approx(40.0)


@pytest.mark.parametrize("text, message", [
    (liberty(ck=None), "has no max_transition"),
    (liberty(ck="0"), "is 0 ps"),
    (liberty(ck="-5"), "is -5 ps"),
    (liberty(ck="fast"), "not a number"),
    (liberty(ck="nan"), "not finite"),
    (liberty(cell="itrim_latch"), "want one cell itrim_dff"),
    (liberty().replace("pin (CKN)", "pin (CKX)"), "want one pin CKN"),
    (liberty().replace('"1ps"', '"1 furlong"'), "time_unit"),
    (liberty()[:-3], "ends inside a group"),
    ("", "want one library group"),
])
def test_edge_refuses_a_liberty_that_cannot_give_it(text, message):
    with pytest.raises(RaceError, match=message):
        race.clock_edge(text, "itrim_dff", ["CK", "CKN"])


# STORED VALUES

T = [0.0, 1.0, 2.0, 3.0, 4.0]


def test_held_value_right_and_its_least_margin():
    p = [0.3, 0.2, 0.05, 0.25, 0.3]
    n = [0.0] * 5
    assert race.held(T, p, n, 1.0, 4.0, 1) == (True, pytest.approx(0.05))
    # the same pair read for a held 0
    assert race.held(T, n, p, 1.0, 4.0, -1) == (True, pytest.approx(0.05))


def test_held_value_just_either_side_of_the_crossing():
    n = [0.0] * 5
    assert race.held(T, [0.3, 0.3, 0.3, 0.3, 1e-6], n, 0.0, 4.0, 1)[0] is True
    assert race.held(T, [0.3, 0.3, 0.3, 0.3, -1e-6], n, 0.0, 4.0, 1)[0] is False
    assert race.held(T, [0.3, 0.3, 0.3, 0.3, 1e-6], n, 0.0, 4.0, -1)[0] is False


def test_held_value_balanced_at_the_end_is_undecided():
    with pytest.raises(RaceError, match="undecided"):
        race.held(T, [0.3, 0.3, 0.3, 0.3, 0.0], [0.0] * 5, 0.0, 4.0, 1)


def test_held_value_is_read_at_the_last_point_of_the_window():
    # wrong after the window only
    p = [0.3, 0.3, 0.3, -0.3, -0.3]
    assert race.held(T, p, [0.0] * 5, 0.0, 2.5, 1) == (True, pytest.approx(0.3))
    assert race.held(T, p, [0.0] * 5, 0.0, 3.0, 1) == (False, pytest.approx(-0.3))


@pytest.mark.parametrize("t0, t1, expect, message", [
    (2.0, 2.0, 1, "empty window"),
    (3.0, 1.0, 1, "empty window"),
    (-1.0, 2.0, 1, "outside"),
    (1.0, 4.5, 1, "outside"),
    (1.2, 1.8, 1, "no simulated point"),
    (0.0, 4.0, 0, "not \\+1 or -1"),
])
def test_held_refuses_a_window_it_cannot_read(t0, t1, expect, message):
    with pytest.raises(RaceError, match=message):
        race.held(T, [0.3] * 5, [0.0] * 5, t0, t1, expect)


def test_judge_counts_wrong_values_and_takes_the_least_margin_in_either_order():
    columns = {"time": T, "v(q)": [0.3, 0.1, -0.3, -0.05, 0.3], "v(qn)": [0.0] * 5}
    first = [(0.0, 1.0, 1), (2.0, 3.0, -1)]
    figures = race.judge(columns, ["v(q)", "v(qn)"], first)
    assert figures == {"wrong_values": 0, "wrong_samples": 0, "held_margin_mv": pytest.approx(50.0)}
    assert race.judge(columns, ["v(q)", "v(qn)"], first[::-1]) == figures
    wrong = [(0.0, 1.0, 1), (2.0, 4.0, -1)]
    figures = race.judge(columns, ["v(q)", "v(qn)"], wrong)
    assert figures == {"wrong_values": 1, "wrong_samples": 1, "held_margin_mv": pytest.approx(-300.0)}
    assert race.judge(columns, ["v(q)", "v(qn)"], wrong[::-1]) == figures


def test_judge_refuses_no_period_and_a_missing_vector():
    columns = {"time": T, "v(q)": [0.3] * 5, "v(qn)": [0.0] * 5}
    with pytest.raises(RaceError, match="no held period"):
        race.judge(columns, ["v(q)", "v(qn)"], [])
    with pytest.raises(Exception, match="lacks vector v\\(qe\\)"):
        race.judge(columns, ["v(qe)", "v(qn)"], [(0.0, 1.0, 1)])


# COMMAND LINE

def cli(*args):
    return subprocess.run([sys.executable, "-m", "itrim.race", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_judges_a_wrdata_file(tmp_path):
    data = tmp_path / "race.txt"
    data.write_text(" time v(q) v(qn)\n" + "".join(f" {t:e} {q:e} 0\n" for t, q in
                                                   zip(T, [0.3, 0.3, -0.2, -0.3, -0.3])))
    proc = cli("judge", data, "--out", "v(q)", "v(qn)", "--held", "0:1e0:1", "2:4:-1")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.split("\n")[:3] == ["wrong_values = 0", "wrong_samples = 0", "held_margin_mv = 200.000"]


@pytest.mark.parametrize("text", ["", " time v(q) v(qn)\n 0 0.3 0\n", " time v(q) v(qn)\n 0 0.3 0\n 1 x 0\n 2 0.3 0\n"])
def test_cli_fails_on_a_garbled_or_short_file(tmp_path, text):
    data = tmp_path / "race.txt"
    data.write_text(text)
    proc = cli("judge", data, "--out", "v(q)", "v(qn)", "--held", "0:1:1")
    assert proc.returncode != 0 and "wrong_samples" not in proc.stdout


def test_cli_fails_on_a_missing_file_and_a_bad_window(tmp_path):
    proc = cli("judge", tmp_path / "none.txt", "--out", "v(q)", "v(qn)", "--held", "0:1:1")
    assert proc.returncode == 1 and "cannot read" in proc.stderr
    proc = cli("judge", tmp_path / "none.txt", "--out", "v(q)", "v(qn)", "--held", "0:1")
    assert proc.returncode == 2
    proc = cli("edge", tmp_path / "none.lib", "--cell", "itrim_dff", "--pins", "CK")
    assert proc.returncode == 1 and "cannot read" in proc.stderr


def test_cli_reads_the_committed_liberty_of_each_corner():
    for lib in sorted((ROOT / "lib").glob("*.lib")):
        proc = cli("edge", lib, "--cell", "itrim_dff", "--pins", "CK", "CKN")
        assert proc.returncode == 0, proc.stderr
        assert "clock_edge_ps = " in proc.stdout
