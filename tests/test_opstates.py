import pytest

from itrim import opstates as o
from itrim.headroom import HeadroomError

# After `linearize` ngspice writes the time column twice and includes device-internal
# vectors.
DUMP = """\
 time  time  q  qn  xdut.nd  q.xdut.xq1.qnpn13g2#collCI  xdut.xq1.t
 0.0e+00  0.0e+00  3.30  3.00  2.40  3.10  20.0
 5.0e-12  5.0e-12  3.29  3.01  2.41  3.11  20.1
 1.0e-11  1.0e-11  3.00  3.30  2.40  3.12  20.2
"""


def test_the_repeated_time_column_is_dropped():
    text = o.drop_repeated_scale(DUMP)
    assert text.splitlines()[0].split() == ["time", "q", "qn", "xdut.nd",
                                            "q.xdut.xq1.qnpn13g2#collCI", "xdut.xq1.t"]


def test_a_repeated_time_column_that_differs_fails():
    bad = DUMP.replace("5.0e-12  5.0e-12", "5.0e-12  6.0e-12")
    with pytest.raises(HeadroomError):
        o.drop_repeated_scale(bad)


def test_rows_at_times_leave_out_device_internal_vectors():
    rows = o.nodes_at(DUMP, [5e-12, 0.0])
    assert rows[0]["q"] == 3.29 and rows[1]["q"] == 3.30
    assert not any("#" in n for n in rows[0]) and "xdut.xq1.t" in rows[0]
    assert rows[0]["xdut.nd"] == 2.41


def test_a_time_with_no_row_fails():
    with pytest.raises(HeadroomError):
        o.nodes_at(DUMP, [7e-12])


@pytest.mark.parametrize("text", ["", "time q\n", " v-sweep q\n 0 3.3\n",
                                  " time q\n 0 abc\n", " time q qn\n 0 3.3\n"])
def test_missing_or_garbled_dump_fails(text):
    with pytest.raises(HeadroomError):
        o.nodes_at(text, [0.0])


def test_held_rows_keep_only_the_listed_nodes():
    rows = o.held_rows(o.nodes_at(DUMP, [1e-11]), ["QN", "q"])
    assert rows == [{"q": 3.00, "qn": 3.30}]
    assert o.ic_text(rows[0]) == ".ic v(q)=3 v(qn)=3.3\n"


@pytest.mark.parametrize("nodes", [[], ["sq"]])
def test_no_node_or_a_missing_node_to_hold_fails(nodes):
    with pytest.raises(HeadroomError):
        o.held_rows(o.nodes_at(DUMP, [0.0]), nodes)


def test_long_ic_lines_are_continued():
    text = o.ic_text({f"n{i}": 1.0 for i in range(8)}, per_line=3)
    assert text.splitlines()[0].startswith(".ic ") and len(text.splitlines()) == 3
    assert all(line.startswith("+ ") for line in text.splitlines()[1:])


def op_run(q, qn):
    # ngspice writes the first vector (vcc) as the scale column.
    return f" vcc  v(q)  v(qn)\n 3.3  3.3  3.0\n 3.3  {q}  {qn}\n"


def test_just_past_the_limit_departs_and_just_inside_does_not():
    seed = {"q": 3.0, "qn": 3.3}
    assert o.departures(op_run(3.1499, 3.3), seed, 0.15) == []
    bad = o.departures(op_run(3.1501, 3.3), seed, 0.15)
    assert [b[0] for b in bad] == ["q"]


@pytest.mark.parametrize("order", [0, 1])
def test_departures_are_worst_first_in_both_orders(order):
    seed = {"q": 3.0, "qn": 3.3}
    text = op_run(3.2, 3.0) if order == 0 else " vcc  v(qn)  v(q)\n 3.3  3.0  3.2\n"
    bad = o.departures(text, seed, 0.15)
    assert [b[0] for b in bad] == ["qn", "q"]


def test_the_last_row_of_a_run_is_judged():
    # Starts away from the sample, ends at it
    seed = {"q": 3.3, "qn": 3.0}
    assert o.departures(op_run(3.3, 3.0), seed, 0.15) == []


def test_only_the_storage_nodes_are_judged():
    # A floating emitter node (nd) settles in the operating point away from the transient's
    # unsettled sample. That is not a lost state, so only q and qn are judged.
    seed = {"q": 3.3, "qn": 3.0, "nd": 2.85}
    text = " vcc  v(q)  v(qn)  v(nd)\n 3.3  3.3  3.0  3.01\n"
    assert [b[0] for b in o.departures(text, seed, 0.15)] == ["nd"]
    assert o.departures(text, seed, 0.15, ["q", "qn"]) == []
    lost = " vcc  v(q)  v(qn)  v(nd)\n 3.3  3.0  3.3  2.85\n"
    assert [b[0] for b in o.departures(lost, seed, 0.15, ["Q", "qn"])] == ["q", "qn"]


def test_a_run_with_no_storage_node_fails():
    with pytest.raises(HeadroomError):
        o.departures(op_run(3.3, 3.0), {"q": 3.3, "qn": 3.0}, 0.15, ["xdut.mq"])


GOOD_RUN = " vcc  v(q)  v(qn)\n 3.3  3.30  3.00\n"


def check(tmp_path, runs, hold, at=("0",), limit="0.15"):
    """Exit status of `opstates check` on DUMP (a run of None is a missing file)."""
    dump = tmp_path / "nodes.txt"
    dump.write_text(DUMP)
    hold_file = tmp_path / "hold.txt"
    hold_file.write_text(hold)
    ops = []
    for k, text in enumerate(runs, 1):
        op = tmp_path / f"op{k}.txt"
        if text is not None:
            op.write_text(text)
        ops.append(str(op))
    return o.main(["check", str(dump), "--at", *at, "--limit", limit, "--hold", str(hold_file),
                   "--op", *ops])


def test_check_command_refuses_an_empty_storage_list(tmp_path):
    assert check(tmp_path, [GOOD_RUN], "") == 1


def test_a_node_missing_from_the_dump_fails():
    with pytest.raises(HeadroomError):
        o.departures(op_run(3.3, 3.0), {"q": 3.3}, 0.15)


def test_check_command_fails_on_a_lost_state(tmp_path, capsys):
    lost = " vcc  v(q)  v(qn)\n 3.3  3.00  3.30\n"
    assert check(tmp_path, [GOOD_RUN, GOOD_RUN], "q\nqn\n", at=("0", "5e-12")) == 0
    assert check(tmp_path, [GOOD_RUN, lost], "q\nqn\n", at=("0", "5e-12")) == 1
    assert "state 2" in capsys.readouterr().err


@pytest.mark.parametrize("limit", ["0", "-0.1", "nan"])
def test_check_command_refuses_a_limit_that_is_not_positive(tmp_path, limit):
    assert check(tmp_path, [GOOD_RUN], "q\n", limit=limit) == 1


def test_check_command_fails_on_a_missing_run(tmp_path):
    assert check(tmp_path, [None], "q\n") == 1


def test_seed_command_writes_one_file_a_time(tmp_path):
    dump = tmp_path / "nodes.txt"
    dump.write_text(DUMP)
    hold = tmp_path / "hold.txt"
    hold.write_text("q\nqn\n")
    outs = [tmp_path / "s1.inc", tmp_path / "s2.inc"]
    assert o.main(["seed", str(dump), "--at", "0", "1e-11", "--hold", str(hold),
                   "--out", *map(str, outs)]) == 0
    assert outs[0].read_text() == ".ic v(q)=3.3 v(qn)=3\n"
    assert outs[1].read_text() == ".ic v(q)=3 v(qn)=3.3\n"
    assert o.main(["seed", str(dump), "--at", "0", "1e-11", "--hold", str(hold),
                   "--out", str(outs[0])]) == 1
