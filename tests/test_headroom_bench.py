import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from benchrun import fake_ngspice, figures, run, typical_header as header
from itrim import headroom as h

ROOT = Path(__file__).resolve().parents[1]
LATCH = ROOT / "cells/itrim_latch/itrim_latch.spice"
DFF = ROOT / "cells/itrim_dff/itrim_dff.spice"
BIAS = ROOT / "cells/itrim_bias/itrim_bias.spice"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
BENCH = (ROOT / "benches/headroom.tcl").read_text()
STATES = [tuple(int(x) for x in s.split())
          for s in re.findall(r"\{(\d \d)\}", re.search(r"^set states \{(.*)\}$", BENCH, re.M)[1])]


def run_bench(tmp_path, netlist, mode="op", states=None, path=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    extra = {"ITRIM_HEADROOM_MODE": mode}
    if states is not None:
        extra["ITRIM_HEADROOM_STATES"] = str(states)
    return run(["benches/headroom.tcl"], tmp_path, netlist, header(tmp_path), path=path, extra=extra)


def cells(tmp_path, *texts, bias=True):
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "cells.spice"
    path.write_text("".join(texts) + (BIAS.read_text() if bias else ""))
    return path


def both_cells(tmp_path):
    return cells(tmp_path, LATCH.read_text(), DFF.read_text())


@pytest.fixture(scope="module")
def state1(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("state1")
    proc = run_bench(tmp, cells(tmp, LATCH.read_text()), states=1)
    assert proc.returncode == 0, proc.stderr
    return tmp, figures(proc.stdout)


def test_tail_vce_against_hand_calculation(state1):
    # State 1 (D = 1, CK = 1) at its operating point. The tail's collector is a clock-pair VBE
    # below CK, and CK a follower VBE below VCC. The tail's emitter is a VBE below VBIAS.
    #   VCE = VCC - VBE(follower, 1 mA) - VBE(clock, 2 mA) - (VBIAS - VBE(tail, 2 mA))
    # VBE is 0.89 V at 1 mA and 27 C, about 0.894 V at 25 C, and VT ln 2 (18 mV) more at 2 mA.
    # VBIAS is the bias cell's, read from the same run.
    tmp, figs = state1
    _, cols = h.parse_wrdata((tmp / "run/itrim_latch.op1.txt").read_text())
    vbias = cols["v(vbias)"][-1]
    assert 1.3 < vbias < 1.7
    vbe1 = 0.894
    vbe2 = vbe1 + 0.0257 * 0.693
    hand = 3.3 - vbe1 - vbe2 - (vbias - vbe2)
    assert figs["vce_tail_v"] == pytest.approx(hand, abs=0.04)


def test_tail_vce_is_its_collector_less_its_emitter(state1):
    # tail nodes at the last point of the state's run
    tmp, figs = state1
    names, cols = h.parse_wrdata((tmp / "run/itrim_latch.op1.txt").read_text())
    assert figs["vce_tail_v"] == pytest.approx(cols["v(xdut.nt)"][-1] - cols["v(xdut.ne)"][-1], abs=2e-3)


def test_every_role_is_reported_overall_and_for_the_cell(state1):
    _, figs = state1
    for key in ["vce_max_v", "veb_rev_max_v", "vce_data_v", "vce_hold_v", "vce_clock_v",
                "vce_tail_v", "vce_follower_v"]:
        assert key in figs and f"itrim_latch_{key}" in figs
    for key in ["vce_max_v", "veb_rev_max_v", "vce_bias_v"]:
        assert f"itrim_bias_{key}" in figs
    assert "vce_bias_v" in figs and "itrim_latch_vce_bias_v" not in figs
    assert figs["vce_max_v"] == max(v for k, v in figs.items()
                                     if k.startswith("vce_") and k != "vce_max_v")
    # tail about 3.0 mA, two followers about 1.3 mA
    assert figs["itrim_latch_i_ma"] == pytest.approx(5.6, abs=0.3)


def highest_vce(devices, paths):
    out = []
    for path in paths:
        _, cols = h.parse_wrdata(path.read_text())
        out.append(max(max(c - e for c, e in zip(cols[d.c], cols[d.e])) for d in devices))
    return max(out)


def test_bias_cell_is_judged_in_the_states_and_the_switching_case(tmp_path):
    proc = run_bench(tmp_path, cells(tmp_path, LATCH.read_text()), mode="full", states=1)
    assert proc.returncode == 0, proc.stderr
    figs = figures(proc.stdout)
    run = tmp_path / "run"
    devs = h.parse_devices((run / "itrim_bias.devices.tsv").read_text())
    # every npn13G2 of the bias cell, as instance xbias of the bench
    hbts = re.findall(r"^(X\w+) .* npn13G2 ", BIAS.read_text(), re.M)
    assert hbts
    assert sorted(d.name for d in devs) == sorted(f"xbias.{q.lower()}" for q in hbts)
    assert {d.role for d in devs} == {"bias"}
    # The transients must count, and here they set the figure.
    op = highest_vce(devs, [run / "itrim_latch.op1.txt"])
    switching = highest_vce(devs, [run / "itrim_latch.tr.txt", run / "itrim_latch.sw.txt"])
    assert switching > op
    assert figs["itrim_bias_vce_bias_v"] == pytest.approx(switching, abs=1e-4)
    assert figs["itrim_bias_vce_max_v"] == figs["itrim_bias_vce_bias_v"] == figs["vce_bias_v"]
    assert figs["vce_max_v"] >= figs["vce_bias_v"]


def test_operating_point_agrees_with_a_20_ns_hold(tmp_path):
    # State 2 (D = 0, CK = 1), reached from state 1, as an operating point and as a 20 ns hold
    # in a transient (the bench's earlier form). The npn13G2 thermal time constant is about
    # 4.9 ns (rth 11.3 kK/W, cth 0.43 pJ/K at Nx = 1 in the kit's model card), so 20 ns
    # settles it. The highest VCE must agree within 5 mV.
    latch = LATCH.read_text()
    op = run_bench(tmp_path / "op", cells(tmp_path / "op", latch), mode="op", states=2)
    hold = run_bench(tmp_path / "hold", cells(tmp_path / "hold", latch), mode="hold", states=2)
    assert op.returncode == 0, op.stderr
    assert hold.returncode == 0, hold.stderr
    devs = h.parse_devices((tmp_path / "op/run/itrim_latch.devices.tsv").read_text())

    def highest(cols, i):
        return max(cols[d.c][i] - cols[d.e][i] for d in devs)

    _, cols = h.parse_wrdata((tmp_path / "op/run/itrim_latch.op2.txt").read_text())
    v_op = highest(cols, -1)
    _, cols = h.parse_wrdata((tmp_path / "hold/run/itrim_latch.hold.txt").read_text())
    t = cols["time"]
    i = min(range(len(t)), key=lambda j: abs(t[j] - 39.9e-9))
    v_hold = highest(cols, i)
    print(f"state 2, highest VCE: operating point {v_op:.4f} V, 20 ns hold {v_hold:.4f} V")
    assert abs(v_op - v_hold) < 0.005


def latch_model(states, q0):
    """Latch Q per state, transparent while the clock is high."""
    out, q = [], q0
    for d, ck in states:
        if ck:
            q = d
        out.append(q)
    return out


def dff_model(states, q0, inverted_clock=False):
    """Master-slave DFF Q per state, taking D on the rising clock edge."""
    out, m, q, prev = [], None, q0, None
    for d, ck in states:
        ck = 1 - ck if inverted_clock else ck
        if not ck:
            m = d
        elif prev == 0 and m is not None:
            q = m
        prev = ck
        out.append(q)
    return out


def test_the_state_sequence_visits_every_input_with_every_stored_value():
    q = latch_model(STATES, None)
    seen = {(d, ck, q[k - 1]) for k, (d, ck) in enumerate(STATES) if k and q[k - 1] is not None and not ck}
    assert seen == {(d, 0, s) for d in (0, 1) for s in (0, 1)}
    q = dff_model(STATES, None)
    seen = {(d, ck, q[k]) for k, (d, ck) in enumerate(STATES) if q[k] is not None}
    # every (D, Q) pair with CK low and with CK high
    for clock in (0, 1):
        assert {(d, s) for d, ck, s in seen if ck == clock} == {(d, s) for d in (0, 1) for s in (0, 1)}


def test_operating_points_hold_the_states_of_a_latch_and_a_dff(tmp_path):
    # both cells, the latch and the DFF with its own itrim_latch_m and itrim_latch_s
    proc = run_bench(tmp_path, both_cells(tmp_path))
    assert proc.returncode == 0, proc.stderr
    run = tmp_path / "run"

    def logic(cell, pos, neg):
        out = []
        for k in range(1, len(STATES) + 1):
            _, cols = h.parse_wrdata((run / f"{cell}.op{k}.txt").read_text())
            out.append(int(cols[f"v({pos})"][-1] > cols[f"v({neg})"][-1]))
        return out

    def agree(got, want):
        return all(w is None or g == w for g, w in zip(got, want))

    # cell Q against the models
    assert agree(logic("itrim_latch", "q", "qn"), latch_model(STATES, None))
    assert agree(logic("itrim_dff", "q", "qn"), dff_model(STATES, None))
    # antiphase slave copy takes the cell's Q
    dut_latch = logic("itrim_latch", "q", "qn")
    slave_states = [(q, 1 - ck) for q, (d, ck) in zip(dut_latch, STATES)]
    assert agree(logic("itrim_latch", "sq", "sqn"), latch_model(slave_states, None))
    dut_dff = logic("itrim_dff", "q", "qn")
    slave_states = [(q, ck) for q, (d, ck) in zip(dut_dff, STATES)]
    assert agree(logic("itrim_dff", "sq", "sqn"), dff_model(slave_states, None, inverted_clock=True))
    # The models must know most states, or agree() would pass on anything.
    assert sum(x is not None for x in dff_model(STATES, None)) >= 10


def test_roles_of_the_dff_through_its_latches(tmp_path):
    proc = run_bench(tmp_path, both_cells(tmp_path), states=1)
    assert proc.returncode == 0, proc.stderr
    devs = h.parse_devices((tmp_path / "run/itrim_dff.devices.tsv").read_text())
    roles = [d.role for d in devs if d.name.startswith("xdut.")]
    # master itrim_latch_m has no followers
    assert {r: roles.count(r) for r in set(roles)} == {"data": 4, "hold": 4, "clock": 4,
                                                      "tail": 2, "follower": 2}
    assert "xdut.xmaster.xq1 data v(xdut.mqn) v(d) v(xdut.xmaster.nd)" in \
        (tmp_path / "run/itrim_dff.devices.tsv").read_text()


def test_itrim_bias_is_the_fixture_of_every_cell_and_of_the_benches():
    with open(ROOT / "signoff/itrim.toml", "rb") as f:
        cfg = tomllib.load(f)
    ports = re.search(r"^\.subckt itrim_bias (.*)$", BIAS.read_text(), re.M)[1].split()
    assert ports == ["VBIAS", "VCC", "VEE"]
    fixtures = {c["name"]: c.get("fixture", cfg["library"]["fixture"]) for c in cfg["cell"]}
    assert set(fixtures) == set(cfg["library"]["cells"])
    assert fixtures.pop("itrim_bias") == ""
    assert fixtures
    for cell, fixture in fixtures.items():
        assert re.fullmatch(r"X\S+ VBIAS VCC VEE itrim_bias", fixture), cell

    # The benches place it through bias_cell in benches/lib.tcl, and no VBIAS source is left.
    lib = (ROOT / "benches/lib.tcl").read_text()
    assert re.search(r"^\s*return \[instance xbias itrim_bias \{VBIAS vbias VCC vcc VEE vee\}\]$", lib, re.M)
    for bench in ("lib", "headroom", "toggle", "speed"):
        text = (ROOT / f"benches/{bench}.tcl").read_text()
        assert not re.search(r"^\s*set vbias ", text, re.M), bench
        assert not re.search(r'(?:^|\\n|")V\w* vbias ', text, re.M), bench
        if bench != "lib":
            assert "[bias_cell]" in text, bench


def test_deck_biases_every_copy_from_one_itrim_bias_on_vcc(state1):
    tmp, _ = state1
    deck = (tmp / "run/itrim_latch_op1.cir").read_text().lower()
    assert re.findall(r"^x\S+ .* itrim_bias$", deck, re.M) == ["xbias vbias vcc vee itrim_bias"]
    assert not re.search(r"^v\S* vbias ", deck, re.M)
    copies = re.findall(r"^(x\S+) (.*) itrim_latch$", deck, re.M)
    assert [name for name, _ in copies] == ["xdut", "xslave", "xload1", "xload2"]
    # VBIAS is the ninth port of itrim_latch
    assert {nodes.split()[8] for _, nodes in copies} == {"vbias"}


def test_netlist_without_itrim_bias_fails(tmp_path):
    proc = run_bench(tmp_path, cells(tmp_path, LATCH.read_text(), bias=False), states=1)
    assert proc.returncode != 0
    assert "no itrim_bias" in proc.stderr and figures(proc.stdout) == {}


def test_second_copy_of_a_subcircuit_must_match_the_first(tmp_path):
    # an equal copy, as signoff gives the latch with the DFF, is taken
    latch = LATCH.read_text()
    same = run_bench(tmp_path / "same", cells(tmp_path / "same", latch, latch), states=1)
    assert same.returncode == 0, same.stderr
    assert "itrim_latch_vce_max_v" in figures(same.stdout)
    # a copy with another RE is refused
    other = latch.replace("XRE ne VEE VEE rppd w=2.8e-6", "XRE ne VEE VEE rppd w=1.4e-6")
    assert other != latch
    proc = run_bench(tmp_path / "other", cells(tmp_path / "other", latch, other), states=1)
    assert proc.returncode != 0 and "defined twice" in proc.stderr


def test_missing_netlist_fails(tmp_path):
    proc = run_bench(tmp_path, tmp_path / "absent.spice")
    assert proc.returncode != 0 and "vce_max_v" not in proc.stdout


def test_device_without_a_role_fails(tmp_path):
    # clock device XQ5 off the tail's collector
    bad = cells(tmp_path, LATCH.read_text().replace("XQ5 nd CK nt VEE", "XQ5 nd CK nx VEE"))
    proc = run_bench(tmp_path, bad, states=1)
    assert proc.returncode != 0 and "no role" in proc.stderr


def test_port_the_bench_cannot_wire_fails(tmp_path):
    bad = cells(tmp_path, LATCH.read_text().replace("QE QEN VBIAS VCC VEE\n", "QE QEN VBIAS VCC VEE Z\n", 1))
    proc = run_bench(tmp_path, bad, states=1)
    assert proc.returncode != 0 and "port Z" in proc.stderr


@pytest.mark.parametrize("env", [{"ITRIM_HEADROOM_MODE": "nokit"}, {"ITRIM_HEADROOM_STATES": "0"},
                                 {"ITRIM_HEADROOM_STATES": "16"}, {"SIGNOFF_VDD": "high"}])
def test_bad_settings_fail(tmp_path, env):
    base = dict(os.environ, SIGNOFF_HEADER=str(header(tmp_path)),
                SIGNOFF_NETLIST=str(cells(tmp_path, LATCH.read_text())),
                SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="3.3")
    proc = subprocess.run(["tclsh", "benches/headroom.tcl"], cwd=ROOT, env={**base, **env},
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode != 0 and "vce_max_v" not in proc.stdout


@pytest.mark.parametrize("body", [
    "exit 0",                                                    # no output file
    "exit 1",                                                    # simulator fails
    "printf 'time v(vcc)\\n0 3.3\\n' > itrim_latch.tr.txt",      # vectors missing
    "printf 'time v(vcc)\\n0 abc\\n' > itrim_latch.tr.txt",      # garbled number
])
def test_missing_or_garbled_simulator_output_fails(tmp_path, body):
    proc = run_bench(tmp_path, cells(tmp_path, LATCH.read_text()), mode="full", states=1,
                     path=fake_ngspice(tmp_path, body))
    assert proc.returncode != 0 and "vce_max_v" not in proc.stdout
