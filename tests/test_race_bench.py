import re

import pytest

from benchrun import BROKEN_SIMULATORS, fake_ngspice, figures, run
from test_char_hand import corner, header, netlist, spice

# The race bench at tt on the nominal models, against two flip-flops whose stored values are
# known without a simulation: the drawn one, and one whose master is clocked as the slave is
# (both transparent while CK is high), which takes both changes of D while CK is high and keeps
# the last value, D = 1.


def race(tmp_path, net, extra=None, path=None):
    c = corner("tt")
    env = {"SIGNOFF_CORNER": "tt", **(extra or {})}
    return run(["benches/race.tcl"], tmp_path / "bench", net, header(tmp_path, c), vdd=c["vdd"],
               extra=env, path=path, timeout=600)


def straight_master(path):
    """The netlist with the master's clock pair on the slave's clock sense."""
    text = path.read_text()
    swapped = {"CK": "CKN", "CKN": "CK"}
    out, count = re.subn(r"^(Xmaster_XQ[56] \S+ )(CKN?)( )",
                         lambda m: m[1] + swapped[m[2]] + m[3], text, flags=re.M)
    assert count == 2, "itrim_dff's master clock devices XQ5 and XQ6 were not found"
    path.write_text(out)
    return path


def test_drawn_flip_flop_stores_every_value(tmp_path):
    proc = race(tmp_path, netlist(tmp_path))
    assert proc.returncode == 0, proc.stderr
    found = figures(proc.stdout)
    assert found["clock_edge_ps"] == 50
    assert found["wrong_values"] == 0 and found["wrong_samples"] == 0
    # Q QN hold about their 290 mV swing, less the dip at the falling clock edge
    assert 50 < found["held_margin_mv"] < 300

    # The same deck again, with ngspice's own measures of Q - QN over the three held
    # periods in place of the written vectors: 200 ps after each rising crossing to the start
    # of the next rising edge, 41.67 ps (half a 50 ps edge's full ramp) before its crossing.
    run = tmp_path / "bench/run"
    deck = (run / "race.cir").read_text()
    control = ("let dq = v(q) - v(qn)\nmeas tran held1 min dq from=700p to=1958.333p\n"
               "meas tran held2 max dq from=2200p to=3458.333p\nmeas tran held3 min dq from=3700p to=4000p\n"
               "quit\n.endc")
    deck, count = re.subn(r"^wrdata [^\n]*\nquit\n\.endc", control, deck, flags=re.M)
    assert count == 1
    out = spice(run / "again", "again.cir", deck)
    held = {m[1]: float(m[2]) for m in re.finditer(r"^(held\d)\s+=\s+(\S+) at=", out, re.M)}
    assert len(held) == 3, out[-2000:]
    least = min(held["held1"], -held["held2"], held["held3"]) * 1e3
    assert abs(least - found["held_margin_mv"]) < 1.0, (least, found["held_margin_mv"])


def test_transparent_master_takes_both_changes_of_d(tmp_path):
    proc = race(tmp_path, straight_master(netlist(tmp_path)))
    assert proc.returncode == 0, proc.stderr
    found = figures(proc.stdout)
    assert found["wrong_values"] == 2 and found["wrong_samples"] == 1
    assert found["held_margin_mv"] < -200


@pytest.mark.parametrize("body", BROKEN_SIMULATORS)
def test_race_bench_fails_on_a_broken_simulator(tmp_path, body):
    proc = race(tmp_path, netlist(tmp_path), path=fake_ngspice(tmp_path, body))
    assert proc.returncode != 0, proc.stdout
    assert "wrong_samples" not in figures(proc.stdout)


@pytest.mark.parametrize("name", ["", "nokit"])
def test_race_bench_needs_a_known_corner(tmp_path, name):
    proc = race(tmp_path, netlist(tmp_path), extra={"SIGNOFF_CORNER": name})
    assert proc.returncode == 1 and "names no corner" in proc.stderr


def test_race_bench_needs_the_load_latch_and_the_bias_cell(tmp_path):
    proc = race(tmp_path, netlist(tmp_path, ("itrim_dff", "itrim_latch")))
    assert proc.returncode == 1 and "no itrim_bias" in proc.stderr
