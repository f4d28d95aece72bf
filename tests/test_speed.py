import re
import subprocess
import sys
from pathlib import Path

import pytest

from itrim import speed
from itrim.speed import SpeedError

ROOT = Path(__file__).resolve().parents[1]

# Time in ps on a 1 ps grid from 0 to 100 ps. Edges are placed at half ps, so every
# interpolated crossing and delay below is exact in binary.
GRID = [float(x) for x in range(101)]


def pair(toggles, first=-1):
    """Differential pair on GRID (2.25 V common mode, P - N of +-0.25 V) flipping at toggles."""
    s = [first * (-1) ** sum(1 for c in toggles if c < x) for x in GRID]
    return [2.25 + 0.125 * v for v in s], [2.25 - 0.125 * v for v in s]


# 10 ps clock, up at 10.5 to 90.5 ps, down 5 ps later
CLOCK_UP = [10.5 + 10 * k for k in range(9)]
CLOCK = pair(sorted(CLOCK_UP + [u + 5 for u in CLOCK_UP]))


def follower(rise, fall, skip=()):
    """Q rising `rise` ps and falling `fall` ps after alternate upward clock crossings."""
    toggles, k = [], 0
    for i, u in enumerate(CLOCK_UP):
        if i in skip:
            continue
        toggles.append(u + (rise if k % 2 == 0 else fall))
        k += 1
    return pair(toggles)


# CROSSINGS

def test_linear_ramp_pair_crosses_where_interpolation_puts_it():
    # P - N from -0.25 to +0.25 V over 10 to 14 ps
    t = [10.0, 14.0]
    p, n = [2.25, 2.5], [2.5, 2.25]
    assert speed.crossings(t, p, n, 10.0, 14.0) == [(12.0, 1)]
    # swapped pair
    assert speed.crossings(t, n, p, 10.0, 14.0) == [(12.0, -1)]


def test_unequal_ramp_crossing():
    # zero at 4 ps x 0.125 / 0.5
    t = [0.0, 4.0]
    p, n = [2.0, 2.5], [2.125, 2.125]
    assert speed.crossings(t, p, n, 0.0, 4.0) == [(1.0, 1)]
    assert speed.crossings(t, n, p, 0.0, 4.0) == [(1.0, -1)]


@pytest.mark.parametrize("d, expected", [
    ([-1.0, 0.0, 1.0], [(1.0, 1)]),          # upward through 1 ps
    ([1.0, 0.0, -1.0], [(1.0, -1)]),         # downward
])
def test_point_exactly_at_zero_counts_once(d, expected):
    t = [0.0, 1.0, 2.0]
    assert speed.crossings(t, d, [0.0] * 3, 0.0, 2.0) == expected


def test_run_of_zeros_crosses_at_its_first_point():
    # -1, 0, 0, +1 V at 0 to 3 ps
    t = [0.0, 1.0, 2.0, 3.0]
    assert speed.crossings(t, [-1.0, 0.0, 0.0, 1.0], [0.0] * 4, 0.0, 3.0) == [(1.0, 1)]


@pytest.mark.parametrize("d", [[-1.0, 0.0, -1.0], [1.0, 0.0, 1.0], [-1.0, 0.0, 0.0, -1.0]])
def test_touch_to_zero_and_back_is_no_crossing(d):
    t = [float(i) for i in range(len(d))]
    assert speed.crossings(t, d, [0.0] * len(d), 0.0, t[-1]) == []


def test_window_includes_its_start_and_excludes_its_end():
    # ramp pair crossing at 12 ps
    t = [10.0, 14.0]
    p, n = [2.25, 2.5], [2.5, 2.25]
    assert speed.crossings(t, p, n, 12.0, 14.0) == [(12.0, 1)]
    assert speed.crossings(t, p, n, 10.0, 12.0) == []
    # point exactly at zero
    t3, d3, z3 = [0.0, 1.0, 2.0], [-1.0, 0.0, 1.0], [0.0] * 3
    assert speed.crossings(t3, d3, z3, 1.0, 2.0) == [(1.0, 1)]
    assert speed.crossings(t3, d3, z3, 0.0, 1.0) == []


@pytest.mark.parametrize("t0, t1", [(-1.0, 50.0), (50.0, 101.0), (-5.0, 105.0), (50.0, 50.0),
                                    (60.0, 50.0)])
def test_window_outside_the_simulated_time_or_empty_raises(t0, t1):
    with pytest.raises(SpeedError):
        speed.crossings(GRID, *CLOCK, t0, t1)


def test_clock_crossings_on_the_grid():
    assert speed.crossings(GRID, *CLOCK, 5.0, 30.0) == [(10.5, 1), (15.5, -1), (20.5, 1),
                                                        (25.5, -1)]


# DELAYS AND WORST CASE

def test_delays_from_each_upward_clock_crossing():
    # five upward edges in 5 to 55 ps
    q = follower(rise=3, fall=2)
    assert speed.delays(GRID, CLOCK, q, 5.0, 55.0, 1) == [
        (10.5, 3.0, 1), (20.5, 2.0, -1), (30.5, 3.0, 1), (40.5, 2.0, -1), (50.5, 3.0, 1)]


def test_delays_from_both_senses():
    # output follows every clock crossing by 1 ps
    out = pair([c + 1 for c in sorted(CLOCK_UP + [u + 5 for u in CLOCK_UP])])
    assert speed.delays(GRID, CLOCK, out, 5.0, 30.0, 0) == [
        (10.5, 1.0, 1), (15.5, 1.0, -1), (20.5, 1.0, 1), (25.5, 1.0, -1)]


def test_output_that_does_not_cross_after_one_clock_edge_raises():
    # no output change after the edge at 30.5 ps
    q = follower(rise=3, fall=2, skip={2})
    with pytest.raises(SpeedError, match="30.5"):
        speed.delays(GRID, CLOCK, q, 5.0, 55.0, 1)


def test_no_reference_crossing_in_the_window_raises():
    # first clock crossing at 10.5 ps
    with pytest.raises(SpeedError):
        speed.delays(GRID, CLOCK, follower(3, 3), 1.0, 10.0, 1)


def test_delay_window_past_the_simulated_end_raises():
    # GRID ends at 100 ps. delays() must refuse the window, as the other measurements do,
    # rather than measure the 9 edges up to 90.5 ps.
    with pytest.raises(SpeedError):
        speed.delays(GRID, CLOCK, follower(3, 2), 5.0, 200.0, 1)


@pytest.mark.parametrize("q_rise, q_fall, qe_rise, qe_fall, worst", [
    (3, 2, 1, 1, 3),   # Q rise worst
    (2, 3, 1, 1, 3),   # Q fall worst
    (1, 1, 4, 2, 4),   # QE rise worst
    (4, 2, 1, 1, 4),   # Q rise worst, QE faster
    (1, 2, 2, 4, 4),   # QE fall worst
])
def test_delay_figures_worst_in_either_order(q_rise, q_fall, qe_rise, qe_fall, worst):
    outs = [("q", follower(q_rise, q_fall)), ("qe", follower(qe_rise, qe_fall))]
    figs = speed.delay_figures(GRID, CLOCK, outs, 5.0, 55.0, 1, "clk_q")
    assert figs == {"q_rise": q_rise, "q_fall": q_fall, "qe_rise": qe_rise,
                    "qe_fall": qe_fall, "clk_q": worst}


def test_delay_figures_need_both_output_senses():
    # one edge in 5 to 15 ps, so Q only rises
    with pytest.raises(SpeedError, match="fall"):
        speed.delay_figures(GRID, CLOCK, [("q", follower(3, 2))], 5.0, 15.0, 1, "clk_q")


@pytest.mark.parametrize("values, expected", [
    ([("q_rise", 3.0), ("q_fall", 2.0)], ("q_rise", 3.0)),
    ([("q_fall", 2.0), ("q_rise", 3.0)], ("q_rise", 3.0)),
    ([("q_rise", 2.0), ("q_fall", 3.0)], ("q_fall", 3.0)),
    ([("q_fall", 3.0), ("q_rise", 2.0)], ("q_fall", 3.0)),
    ([("q_rise", 2.0), ("q_fall", 2.0)], ("q_rise", 2.0)),   # a tie keeps the first
    ([("q_fall", 2.0), ("q_rise", 2.0)], ("q_fall", 2.0)),
])
def test_worst_picks_the_greatest_and_keeps_the_first_on_a_tie(values, expected):
    assert speed.worst(values) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(SpeedError):
        speed.worst([])


# LEVEL SWING

# single-ended level S[k] from k x 10 to k x 10 + 9 ps, 1 ps ramps between
S = [2.375, 2.25, 2.4375, 2.3125, 2.5, 2.25, 2.5, 2.25, 2.5, 2.25, 2.5]
V = [S[int(x // 10)] for x in GRID]


def test_level_swing_samples_before_upward_crossings():
    # Samples at 8.5 to 38.5 ps read S[0..3] around a mean of 2.34375 V. The swing is the
    # lowest high level less the highest low level (2.375 - 2.3125 V).
    assert speed.level_swing(GRID, V, CLOCK, 5.0, 45.0, 1, 2.0) == 0.0625


def test_level_swing_at_the_crossing_itself():
    # S[1..4] around 2.375 V, swing 2.4375 - 2.3125 V
    assert speed.level_swing(GRID, V, CLOCK, 5.0, 45.0, 1, 0.0) == 0.125


def test_level_swing_samples_before_downward_crossings():
    # S[1..3] around 2.3333 V, swing 2.4375 - 2.3125 V
    assert speed.level_swing(GRID, V, CLOCK, 5.0, 45.0, -1, 2.0) == 0.125


def test_level_swing_of_a_vector_that_never_changes_raises():
    with pytest.raises(SpeedError, match="never changes"):
        speed.level_swing(GRID, [2.4] * len(GRID), CLOCK, 5.0, 45.0, 1, 2.0)


def test_level_swing_with_a_negative_before_raises():
    with pytest.raises(SpeedError):
        speed.level_swing(GRID, V, CLOCK, 5.0, 45.0, 1, -1.0)


def test_level_swing_with_one_sample_raises():
    # one upward edge in 5 to 15 ps
    with pytest.raises(SpeedError):
        speed.level_swing(GRID, V, CLOCK, 5.0, 15.0, 1, 2.0)


# MEAN

def test_mean_of_a_constant():
    assert speed.mean(GRID, [2.5] * len(GRID), 10.25, 70.75) == 2.5


def test_mean_of_a_ramp_over_a_window_between_points():
    # v = 2t + 1, mean 2 x (10.25 + 20.75) / 2 + 1
    v = [2 * x + 1 for x in GRID]
    assert speed.mean(GRID, v, 10.25, 20.75) == 32.0


def test_mean_of_a_ramp_then_flat():
    # ramp area 144.875 plus flat area 210, over 20 ps
    v = [min(x, 20.0) for x in GRID]
    assert speed.mean(GRID, v, 10.5, 30.5) == pytest.approx(17.74375, rel=1e-15)


@pytest.mark.parametrize("t0, t1", [(-1.0, 10.0), (90.0, 100.5), (20.0, 20.0)])
def test_mean_window_outside_or_empty_raises(t0, t1):
    with pytest.raises(SpeedError):
        speed.mean(GRID, V, t0, t1)


# DIVIDE-BY-TWO CHECK

def divider(extra=(), swing=0.125):
    """Q and QN toggling 3 ps after each upward clock crossing, plus `extra` toggles."""
    toggles = sorted([u + 3 for u in CLOCK_UP] + list(extra))
    s = [-1 * (-1) ** sum(1 for c in toggles if c < x) for x in GRID]
    q = [2.25 + swing * (v + 1) / 2 for v in s]
    qn = [2.25 + swing * (1 - v) / 2 for v in s]
    return (q, qn), [q, qn]


def test_divide_by_two_over_an_even_window_divides():
    # 10 to 50 ps, output up at 13.5 and 33.5 ps
    out, single = divider()
    assert speed.divides(GRID, CLOCK, out, single, 10.0, 10.0, 4, 0.25, 0.5) == (True, 4, 2, 0.125)
    # 10 to 90 ps
    assert speed.divides(GRID, CLOCK, out, single, 10.0, 10.0, 8, 0.25, 0.5) == (True, 8, 4, 0.125)


def test_one_extra_output_toggle_does_not_divide():
    # extra output rise at 45.5 ps
    out, single = divider(extra=[45.5])
    assert speed.divides(GRID, CLOCK, out, single, 10.0, 10.0, 4, 0.25, 0.5) == (False, 4, 3, 0.125)


def test_swing_just_below_the_fraction_does_not_divide():
    # 0.124 V (0.12399999999999989 in binary) against 0.125 V
    out, single = divider(swing=0.124)
    ok, n_clock, n_out, swing = speed.divides(GRID, CLOCK, out, single, 10.0, 10.0, 4, 0.25, 0.5)
    assert (ok, n_clock, n_out) == (False, 4, 2)
    assert swing == pytest.approx(0.124)


def test_swing_exactly_at_the_fraction_divides():
    # 0.125 V, exact in binary
    out, single = divider(swing=0.125)
    assert speed.divides(GRID, CLOCK, out, single, 10.0, 10.0, 4, 0.25, 0.5)[0] is True


def test_fraction_of_one_is_inside_the_range():
    # fraction 1 of a 0.125 V DC swing
    out, single = divider(swing=0.125)
    assert speed.divides(GRID, CLOCK, out, single, 10.0, 10.0, 4, 0.125, 1.0)[0] is True


@pytest.mark.parametrize("period, periods, dc_swing, fraction", [
    (10.0, 3, 0.25, 0.5),     # odd period count
    (10.0, 0, 0.25, 0.5),     # no period
    (10.0, 4, 0.25, 0.0),     # fraction outside (0, 1]
    (10.0, 4, 0.25, 1.5),
    (10.0, 4, 0.25, float("nan")),
    (10.0, 4, 0.0, 0.5),      # DC swing not positive
    (10.0, 4, -0.25, 0.5),
    (12.0, 4, 0.25, 0.5),     # 5 upward edges in 10 to 58 ps
    (10.0, 10, 0.25, 0.5),    # past the simulated 100 ps
])
def test_divides_refuses_bad_inputs(period, periods, dc_swing, fraction):
    out, single = divider()
    with pytest.raises(SpeedError):
        speed.divides(GRID, CLOCK, out, single, 10.0, period, periods, dc_swing, fraction)


# HIGHEST PASSING VALUE

@pytest.mark.parametrize("tried, expected", [
    ([(10, True), (20, True), (30, True)], 30),                 # all pass
    ([(10, True), (20, True), (30, False), (40, False)], 20),   # failure midway
    ([(10, False), (20, True), (30, True)], None),              # lowest fails
    ([(10, True), (20, False), (30, True), (40, True)], 10),    # passes above a miss
    ([(10, True), (10, True), (20, False)], 10),                # tried twice, same verdict
])
def test_highest(tried, expected):
    assert speed.highest(tried) == expected
    # reversed and shuffled
    assert speed.highest(tried[::-1]) == expected
    shuffled = tried[1::2] + tried[0::2]
    assert speed.highest(shuffled) == expected


def test_highest_of_one_value_with_two_verdicts_raises():
    with pytest.raises(SpeedError, match="twice"):
        speed.highest([(10, True), (20, True), (10, False)])


def test_highest_of_nothing_raises():
    with pytest.raises(SpeedError):
        speed.highest([])


# WRDATA AND COMMAND LINE

def wrdata(columns):
    """wrdata text from columns, time first."""
    names = list(columns)
    rows = zip(*columns.values())
    return " ".join(names) + "\n" + "".join(" ".join(repr(x) for x in r) + "\n" for r in rows)


def run(capsys, argv):
    rc = speed.main(argv)
    out, err = capsys.readouterr()
    return rc, out, err


def figures(out):
    return {m[1]: m[2] for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


def test_parse_wrdata_reads_columns():
    cols = speed.parse_wrdata("time v(a) v(b)\n0 1.5 2\n1e-12 1.25 -3e-3\n\n")
    assert cols == {"time": [0.0, 1e-12], "v(a)": [1.5, 1.25], "v(b)": [2.0, -0.003]}


GOOD = "time v(a)\n0 2.5\n1e-12 2.5\n"
MEAN = ["--from", "0", "--to", "1e-12", "--vec", "v(a)", "--name", "tail_ma"]


def test_mean_on_the_command_line(tmp_path, capsys):
    # control case for the refusals below
    f = tmp_path / "good.txt"
    f.write_text(GOOD)
    rc, out, _ = run(capsys, ["mean", str(f), *MEAN])
    assert rc == 0
    assert figures(out) == {"tail_ma": "2.5000"}


@pytest.mark.parametrize("text, vec, message", [
    (None, "v(a)", "cannot read"),                                  # missing file
    ("time v(a)\n0 2.5\n1e-12 2.5x\n", "v(a)", "not a number"),    # garbled number
    (GOOD, "v(b)", "lacks vector v(b)"),                            # missing vector
    ("time v(a)\n0 2.5\n1e-12 nan\n", "v(a)", "is nan"),           # NaN
    ("time v(a)\n0 2.5\n1e-12 -inf\n", "v(a)", "is -inf"),         # infinity
    ("v(a) time\n2.5 0\n2.5 1e-12\n", "v(a)", "time column"),      # time not first
    ("time v(a)\n0 2.5\n0 2.5\n", "v(a)", "two distinct times"),   # one time, twice
    ("time v(a)\n1e-12 2.5\n0 2.5\n", "v(a)", "runs backwards"),    # time decreasing
    ("time v(a)\n0 2.5\n", "v(a)", "fewer than two"),              # one row
    ("time v(a)\n", "v(a)", "fewer than two"),                     # no row
    ("time v(a)\n0 2.5\n1e-12\n", "v(a)", "1 values for 2 names"), # short row
])
def test_bad_input_exits_1_without_a_figure(tmp_path, capsys, text, vec, message):
    f = tmp_path / "data.txt"
    if text is not None:
        f.write_text(text)
    argv = ["mean", str(f), "--from", "0", "--to", "1e-12", "--vec", vec, "--name", "tail_ma"]
    rc, out, err = run(capsys, argv)
    assert rc == 1
    assert figures(out) == {}
    assert message in err


def test_a_time_written_twice_keeps_the_later_point():
    # ngspice can write two points at one printed time at a breakpoint. The later point
    # must be kept.
    cols = speed.parse_wrdata("time v(a)\n0 0\n1e-12 1\n1e-12 3\n2e-12 3\n")
    assert cols["time"] == [0.0, 1e-12, 2e-12]
    assert cols["v(a)"] == [0.0, 3.0, 3.0]


def test_bad_input_exit_status_from_python_m(tmp_path):
    # exit status of `python3 -m itrim.speed`, as the benches run it
    proc = subprocess.run([sys.executable, "-m", "itrim.speed", "mean", str(tmp_path / "none.txt"),
                           *MEAN], cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert proc.stderr.startswith("speed mean: cannot read")


def seconds_file(tmp_path, columns):
    """wrdata file on GRID with time in seconds, as the benches write it."""
    cols = {"time": [x * 1e-12 for x in GRID]}
    cols.update(columns)
    f = tmp_path / "data.txt"
    f.write_text(wrdata(cols))
    return str(f)


def test_delay_on_the_command_line(tmp_path, capsys):
    # Q 3 and 2 ps, QE 1 and 4 ps (rise, fall)
    (ck, ckn), (q, qn), (qe, qen) = CLOCK, follower(3, 2), follower(1, 4)
    f = seconds_file(tmp_path, {"v(ck)": ck, "v(ckn)": ckn, "v(q)": q, "v(qn)": qn,
                                "v(qe)": qe, "v(qen)": qen})
    rc, out, _ = run(capsys, ["delay", f, "--from", "5e-12", "--to", "55e-12", "--ref", "v(ck)",
                              "v(ckn)", "--sense", "rise", "--out", "q", "v(q)", "v(qn)", "--out",
                              "qe", "v(qe)", "v(qen)", "--prefix", "clk_", "--worst", "clk_q"])
    assert rc == 0
    assert figures(out) == {"clk_q_rise_ps": "3.000", "clk_q_fall_ps": "2.000",
                            "clk_qe_rise_ps": "1.000", "clk_qe_fall_ps": "4.000",
                            "clk_q_ps": "4.000"}


def test_mean_names_the_greatest_vector(tmp_path, capsys):
    # 1.5 and 2 mA, scaled to mA
    f = seconds_file(tmp_path, {"v(a)": [1.5e-3] * len(GRID), "v(b)": [2e-3] * len(GRID)})
    rc, out, _ = run(capsys, ["mean", f, "--from", "10e-12", "--to", "90e-12", "--vec", "v(a)",
                              "v(b)", "--scale", "1000", "--name", "tail_ma"])
    assert rc == 0
    assert figures(out) == {"tail_ma": "2.0000"}
    assert "# tail_ma set by v(b)" in out


def test_divides_on_the_command_line(tmp_path, capsys):
    # divider over 10 to 50 ps
    (ck, ckn), ((q, qn), _) = CLOCK, divider()
    f = seconds_file(tmp_path, {"v(ck)": ck, "v(ckn)": ckn, "v(q)": q, "v(qn)": qn})
    rc, out, _ = run(capsys, ["divides", f, "--from", "10e-12", "--period", "10e-12", "--periods",
                              "4", "--clock", "v(ck)", "v(ckn)", "--out", "v(q)", "v(qn)",
                              "--single", "v(q)", "v(qn)", "--dc-swing", "0.25",
                              "--fraction", "0.5"])
    assert rc == 0
    assert figures(out) == {"divides": "1", "clock_periods": "4", "output_periods": "2",
                            "swing_mv": "125.000"}


@pytest.mark.parametrize("items, value", [
    (["10:1", "20:1", "30:0"], "20"),
    (["30:0", "10:1", "20:1"], "20"),
    (["2.5:1", "3.5:1"], "3.5"),
])
def test_highest_on_the_command_line(capsys, items, value):
    rc, out, _ = run(capsys, ["highest", "--name", "fmax_ghz", *items])
    assert rc == 0
    assert figures(out) == {"fmax_ghz": value}


@pytest.mark.parametrize("item", ["x:1", "20:2", "20", "20:", ":1", "nan:1", "inf:1", "20:yes"])
def test_highest_garbled_item_exits_1(capsys, item):
    rc, out, err = run(capsys, ["highest", "--name", "fmax_ghz", "10:1", item])
    assert rc == 1
    assert figures(out) == {}
    assert err.startswith("speed highest:")


def test_highest_lowest_failing_prints_zero(capsys):
    rc, out, _ = run(capsys, ["highest", "--name", "fmax_ghz", "20:1", "10:0", "30:1"])
    assert rc == 0
    assert figures(out) == {"fmax_ghz": "0"}
    assert "# the lowest tried value, 10, failed" in out


def test_highest_two_verdicts_exits_1(capsys):
    rc, out, _ = run(capsys, ["highest", "--name", "fmax_ghz", "10:1", "10:0"])
    assert rc == 1
    assert figures(out) == {}


# TRAPEZOID CLOCK

PULSE = re.compile(r"^(\S+) (\S+) vee PULSE\((\S+) (\S+) (\S+)p (\S+)p (\S+)p (\S+)p (\S+)p\)$")


def trapezoid(tmp_path, edge, period, lo="2.1", hi="2.4"):
    script = tmp_path / "trapezoid.tcl"
    script.write_text("set bench t\nsource benches/lib.tcl\n"
                      f"puts [trapezoid ck ck ckn {lo} {hi} {edge} {period}]\n")
    return subprocess.run(["tclsh", str(script)], cwd=ROOT, capture_output=True, text=True,
                          timeout=30)


@pytest.mark.parametrize("edge, period, full, high", [
    ("3", "10", "5", "0"),                  # exactly 0.3 of the period
    # 2.1 / 0.6 is 3.5000000000000004 in binary, which leaves -4.4e-16 ps high. This is
    # within the generator's 1e-9 ps allowance and is written as 0.
    ("2.1", "7", "3.5", "0"),
    ("1.5", "10", "2.5", "2.5"),            # below the limit
    ("14", "200", "23.3333", "76.6667"),    # clock of benches/speed.tcl
])
def test_trapezoid_accepts_an_edge_up_to_0_3_of_the_period(tmp_path, edge, period, full, high):
    proc = trapezoid(tmp_path, edge, period)
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.split("\n")
    p, n = PULSE.match(lines[0]), PULSE.match(lines[1])
    assert p and n, proc.stdout
    # antiphase, same times
    assert p.groups() == ("Vck", "ck", "2.1", "2.4", "0", full, full, high, period)
    assert n.groups() == ("Vck_n", "ckn", "2.4", "2.1", "0", full, full, high, period)
    # full = edge / 0.6, high = period / 2 - full, to the %.6g written
    assert float(full) == pytest.approx(float(edge) / 0.6, rel=1e-5)
    assert float(high) == pytest.approx(max(0.0, float(period) / 2 - float(full)), abs=1e-3)


@pytest.mark.parametrize("edge, period", [("3.001", "10"), ("30.01", "100"), ("5", "10")])
def test_trapezoid_refuses_an_edge_past_0_3_of_the_period(tmp_path, edge, period):
    # 3.001 ps at 10 ps leaves -0.00167 ps high
    proc = trapezoid(tmp_path, edge, period)
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert proc.stderr.startswith("t: trapezoid ck:")
    assert f"a {period} ps period" in proc.stderr
    assert f"a {edge} ps edge" in proc.stderr


@pytest.mark.parametrize("edge, period, lo", [("abc", "10", "2.1"), ("3", "10ps", "2.1"),
                                              ("3", "10", "low"), ("", "10", "2.1")])
def test_trapezoid_refuses_a_non_numeric_value(tmp_path, edge, period, lo):
    proc = trapezoid(tmp_path, f"{{{edge}}}", period, lo=lo)
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert proc.stderr.startswith("t: trapezoid ck: not a finite number:")


@pytest.mark.parametrize("edge, period", [("0", "10"), ("3", "0"), ("-3", "10"), ("3", "-10")])
def test_trapezoid_refuses_a_non_positive_edge_or_period(tmp_path, edge, period):
    proc = trapezoid(tmp_path, edge, period)
    assert proc.returncode == 1
    assert "must be positive" in proc.stderr


def test_trapezoid_refuses_nan(tmp_path):
    # Tcl's `string is double` accepts NaN, so the generator must check for it.
    proc = trapezoid(tmp_path, "NaN", "10")
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "not a finite number" in proc.stderr


def test_trapezoid_refuses_an_infinite_period(tmp_path):
    # Tcl's doubles accept Inf, which would be written as PULSE(... Infp).
    proc = trapezoid(tmp_path, "3", "Inf")
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "not a finite number" in proc.stderr


# NGSPICE FAILURE DETECTION

@pytest.mark.parametrize("log, failed", [
    ("Note: Simulation executed from .control section\n", False),
    ("doAnalyses: TRAN:  Timestep too small; time = 4.08e-10\n", True),
    ("Error: measure  qe20  when(WHEN) : no such vector\n", True),
    ("tran simulation(s) aborted\n", True),
    # A singular matrix during dynamic gmin stepping is no failure once true gmin stepping
    # completes and finds the operating point.
    ("Warning: singular matrix:  check node x.dt\nWarning: Dynamic gmin stepping failed\n"
     "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", False),
    # no completed gmin stepping after it
    ("Warning: singular matrix:  check node x.dt\n", True),
    ("Note: True gmin stepping completed\nWarning: singular matrix:  check node x.dt\n", True),
])
def test_spice_failure(tmp_path, log, failed):
    (tmp_path / "log.txt").write_text(log)
    script = tmp_path / "t.tcl"
    script.write_text("set bench t\nsource benches/lib.tcl\n"
                      f"set f [open {tmp_path / 'log.txt'}]\nputs [spice_failure [read $f]]\n")
    proc = subprocess.run(["tclsh", str(script)], cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert proc.returncode == 0, proc.stderr
    assert (proc.stdout.strip() != "") == failed
