import pytest

from itrim import headroom as h

DEVICES = """\
# instance role c b e
xq1 data v(c1) v(b1) v(e1)
xq2 tail v(c2) v(b2) v(e2)
"""


def data(rows, names="time v(c1) v(b1) v(e1) v(c2) v(b2) v(e2)"):
    return names + "\n" + "\n".join(" ".join(str(x) for x in r) for r in rows) + "\n"


def run(devices_text, data_text):
    _, cols = h.parse_wrdata(data_text)
    return h.figures(h.parse_devices(devices_text), cols)


def test_just_past_the_bar_is_reported_past_it():
    # xq2 reaches 1.4005 V at one time point. The report must not round it to 1.4.
    figs, worst = run(DEVICES, data([[0, 3.3, 3.0, 2.2, 1.5, 1.2, 0.3],
                                     [1e-12, 3.3, 3.0, 2.2, 1.7005, 1.2, 0.3]]))
    assert figs["vce_max_v"] == pytest.approx(1.4005)
    assert worst["vce_max_v"] == "xq2"
    assert "vce_max_v = 1.4005" in h.report(figs, worst)


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_devices_in_both_orders(order):
    lines = DEVICES.splitlines()[1:]
    text = "\n".join(lines if order == 0 else lines[::-1]) + "\n"
    # VCE 1.1 V on xq1, 1.25 V on xq2
    figs, worst = run(text, data([[0, 3.3, 3.0, 2.2, 1.55, 1.2, 0.3]]))
    assert figs["vce_max_v"] == pytest.approx(1.25)
    assert worst["vce_max_v"] == "xq2"
    assert figs["vce_data_v"] == pytest.approx(1.1)
    assert figs["vce_tail_v"] == pytest.approx(1.25)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_time_point_in_both_orders(order):
    rows = [[0, 3.3, 3.0, 2.2, 1.5, 1.2, 0.3], [1e-12, 3.3, 3.0, 2.0, 1.5, 1.2, 0.3]]
    figs, _ = run(DEVICES, data(rows if order == 0 else rows[::-1]))
    assert figs["vce_data_v"] == pytest.approx(1.3)


def test_reverse_emitter_base_is_emitter_above_base():
    # xq1 emitter 0.9 V above its base, xq2 forward
    figs, worst = run(DEVICES, data([[0, 3.3, 2.0, 2.9, 1.5, 1.2, 0.3]]))
    assert figs["veb_rev_max_v"] == pytest.approx(0.9)
    assert worst["veb_rev_max_v"] == "xq1"


def test_no_reverse_bias_gives_zero_not_a_negative():
    figs, _ = run(DEVICES, data([[0, 3.3, 3.0, 2.2, 1.5, 1.2, 0.3]]))
    assert figs["veb_rev_max_v"] == 0.0


@pytest.mark.parametrize("text", [
    "",                                                        # empty output
    "time v(c1) v(b1) v(e1) v(c2) v(b2) v(e2)\n",               # names, no rows
    "time v(c1) v(b1) v(e1) v(c2) v(b2) v(e2)\n0 3.3 3.0\n",    # short row
    "time v(c1) v(b1) v(e1) v(c2) v(b2) v(e2)\n0 3.3 3.0 2.2 1.5 1.2 abc\n",
    "time v(c1) v(b1) v(e1) v(c2) v(b2) v(e2)\n0 3.3 3.0 2.2 1.5 1.2 nan\n",
])
def test_garbled_simulator_output_fails(text):
    with pytest.raises(h.HeadroomError):
        run(DEVICES, text)


def test_missing_vector_fails():
    with pytest.raises(h.HeadroomError):
        run(DEVICES, data([[0, 3.3, 3.0, 2.2, 1.5, 1.2]], names="time v(c1) v(b1) v(e1) v(c2) v(b2)"))


@pytest.mark.parametrize("text", ["", "# only a comment\n", "xq1 data v(c1) v(b1)\n",
                                  "xq1 data a b c\nxq1 tail a b c\n"])
def test_garbled_device_list_fails(text):
    with pytest.raises(h.HeadroomError):
        h.parse_devices(text)


def test_command_fails_on_missing_file(tmp_path, capsys):
    dev = tmp_path / "devices.tsv"
    dev.write_text(DEVICES)
    assert h.main(["--case", "c1", str(dev), str(tmp_path / "absent.txt")]) == 1
    assert "vce_max_v" not in capsys.readouterr().out


def test_command_fails_without_a_data_file(tmp_path, capsys):
    dev = tmp_path / "devices.tsv"
    dev.write_text(DEVICES)
    assert h.main(["--case", "c1", str(dev)]) == 1
    assert "vce_max_v" not in capsys.readouterr().out


def test_command_prints_figures(tmp_path, capsys):
    dev = tmp_path / "devices.tsv"
    dev.write_text(DEVICES)
    tran = tmp_path / "tran.txt"
    tran.write_text(data([[0, 3.3, 3.0, 2.2, 1.5, 1.2, 0.3]]))
    assert h.main(["--case", "c1", str(dev), str(tran)]) == 0
    out = capsys.readouterr().out
    assert "vce_max_v = 1.2000" in out and "vce_data_v = 1.1000" in out
    assert "c1_vce_max_v = 1.2000" in out and "c1_vce_tail_v = 1.2000" in out


# SEVERAL DATA FILES AND CELLS
OP = data([[3.3, 3.3, 3.0, 2.2, 1.5, 1.2, 0.3]], names="vcc v(c1) v(b1) v(e1) v(c2) v(b2) v(e2)")
TRAN = data([[0, 3.3, 3.0, 2.0, 1.5, 1.2, 0.3], [1e-12, 3.3, 3.0, 2.2, 1.5, 1.2, 0.4]])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_data_files_in_both_orders(order):
    # VCE of xq1 and xq2 is 1.1 and 1.2 V in OP, at most 1.3 and 1.2 V in TRAN
    texts = [OP, TRAN] if order == 0 else [TRAN, OP]
    figs, worst = h.cell_figures(h.parse_devices(DEVICES), texts)
    assert figs["vce_data_v"] == pytest.approx(1.3)
    assert figs["vce_max_v"] == pytest.approx(1.3) and worst["vce_max_v"] == "xq1"
    assert figs["vce_tail_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_cell_in_both_orders(order):
    # Highest VCE 1.2 V in cell a (xq2), 1.3 V in cell b (xq1)
    cases = [("a", DEVICES, [OP]), ("b", DEVICES, [TRAN])]
    text = h.run(cases if order == 0 else cases[::-1])
    assert "vce_max_v = 1.3000" in text.splitlines()[0]
    assert "# vce_max_v set by b xq1" in text
    assert "a_vce_max_v = 1.2000" in text and "b_vce_max_v = 1.3000" in text
    assert "a_vce_data_v = 1.1000" in text and "b_vce_data_v = 1.3000" in text


def test_a_cell_given_twice_fails():
    with pytest.raises(h.HeadroomError):
        h.run([("a", DEVICES, [OP]), ("a", DEVICES, [TRAN])])


def test_no_cell_fails():
    with pytest.raises(h.HeadroomError):
        h.run([])
