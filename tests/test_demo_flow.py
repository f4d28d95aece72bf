import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def copy_project(dst):
    for d in ("demo", "lef"):
        shutil.copytree(ROOT / d, dst / d)


def run_flow(cwd):
    env = dict(os.environ, OUT="out", JOBS="1")
    cmds = [["openroad", "-exit", "-no_init", "demo/place.tcl"],
            ["openroad", "-exit", "-no_init", "demo/route.tcl"]]
    out = ""
    for cmd in cmds:
        p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=300)
        out += p.stdout + p.stderr
        if p.returncode != 0:
            return p.returncode, out
    return 0, out


def def_components(text):
    return {name: (cell, int(x), int(y)) for name, cell, x, y in
            re.findall(r"^\s*- (\w+) (\w+) \+ \w+ \( (-?\d+) (-?\d+) \)", text, re.M)}


def def_pins(text):
    section = text[text.index("\nPINS"):text.index("END PINS")]
    return re.findall(r"^\s*- (\w+) \+ NET", section, re.M)


def def_pin_x(text):
    section = text[text.index("\nPINS"):text.index("END PINS")]
    return {name: int(x) for name, x in
            re.findall(r"^\s*- (\w+) \+ NET.*?\+ PLACED \( (-?\d+) -?\d+ \)", section, re.M | re.S)}


def lef_width(cell):
    # dbu, 1000 a um as in the DEF
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    return round(float(re.search(r"SIZE ([\d.]+) BY", text).group(1)) * 1000)


def lef_pin_x(cell, pin):
    # Centre of the pin's Metal2 stripe, cell frame, in dbu
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    body = text[text.index(f"PIN {pin}\n"):text.index(f"END {pin}\n")]
    x1, x2 = re.search(r"LAYER Metal2 ;\s*RECT ([\d.]+) [\d.]+ ([\d.]+)", body).groups()
    return round((float(x1) + float(x2)) * 500)


def net_pins(text):
    section = text[text.index("\nNETS"):text.index("END NETS")]
    return {name: re.findall(r"\( (\w+) (\w+) \)", body) for name, body in
            re.findall(r"^\s*- (\w+) ((?:\( \w+ \w+ \) ?)+)", section, re.M)}


def vbias_nets(text):
    # Net name and the instances whose VBIAS pin it reaches
    nets = {}
    for name, body in re.findall(r"^\s*- (\w+) ((?:\( \w+ \w+ \) ?)+)", text, re.M):
        insts = re.findall(r"\( (\w+) VBIAS \)", body)
        if insts:
            nets[name] = set(insts)
    return nets


@pytest.fixture(scope="module")
def openroad():
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")


def test_route_refuses_a_dff_whose_clock_runs_are_not_pins(tmp_path, openroad):
    # With the clock runs as obstruction, a Metal3 landing on the DFF's slave clock stripes
    # would touch them, so route.tcl must stop (doc/design_review.rst, P2).
    copy_project(tmp_path)
    patch = ROOT / "tests" / "faults" / "dff_clock_runs_unpinned.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    rc, out = run_flow(tmp_path)
    assert rc != 0
    assert "no room for a Metal3 landing on the stripe" in out
    assert not (tmp_path / "out" / "2_route.def").exists()


def test_the_same_copy_unpatched_routes(tmp_path, openroad):
    copy_project(tmp_path)
    rc, out = run_flow(tmp_path)
    assert rc == 0, out[-2000:]
    assert "itrim_demo routed" in out and "no violation" in out
    assert (tmp_path / "out" / "2_route.def").exists()
    text = (tmp_path / "out" / "2_route.def").read_text()
    assert "VBIAS" not in def_pins(text)
    comps = def_components(text)
    nets = vbias_nets(text)
    assert len(nets) == 2
    for insts in nets.values():
        # One bias cell a net, at the left end of a row that holds the whole net
        bias = [i for i in insts if comps[i][0] == "itrim_bias"]
        assert len(bias) == 1, insts
        assert len({comps[i][2] for i in insts}) == 1, insts
        row = [c for c in comps.values() if c[2] == comps[bias[0]][2]]
        assert len(row) == len(insts)
        assert comps[bias[0]][1] == min(c[1] for c in row)
    assert {comps["u_bias0"][2], comps["u_bias1"][2]} == {comps["u_trig_m"][2], comps["u_trig_s"][2]}
    assert comps["u_bias0"][2] == comps["u_trig_m"][2]


def test_each_row_has_a_termination_beside_its_dff(tmp_path, openroad):
    copy_project(tmp_path)
    rc, out = run_flow(tmp_path)
    assert rc == 0, out[-2000:]
    text = (tmp_path / "out" / "2_route.def").read_text()
    comps = def_components(text)
    nets = net_pins(text)
    pin_x = def_pin_x(text)
    terms = [name for name, c in comps.items() if c[0] == "itrim_term"]
    assert sorted(terms) == ["u_term0", "u_term1"]
    assert len({comps[t][2] for t in terms}) == 2
    term_w = lef_width("itrim_term")
    for term in terms:
        p = next(n for n, pins in nets.items() if (term, "P") in pins)
        n = next(n for n, pins in nets.items() if (term, "N") in pins)
        assert {p, n}.isdisjoint({"CK", "CKN"})
        dffs = [i for i, pin in nets[p] if pin == "D" and comps[i][0] == "itrim_dff"]
        assert len(dffs) == 1, (term, nets[p])
        dff = dffs[0]
        assert (dff, "DN") in nets[n]
        assert ("PIN", p) in nets[p] and ("PIN", n) in nets[n]
        # Just left of its DFF in the same row
        assert comps[term][2] == comps[dff][2]
        assert comps[term][1] + term_w == comps[dff][1]
        # The block pins stand at the DFF's D DN, not at the termination's P N.
        assert pin_x[p] == comps[dff][1] + lef_pin_x("itrim_dff", "D")
        assert pin_x[n] == comps[dff][1] + lef_pin_x("itrim_dff", "DN")
    # Equal rows, each a whole number of sites
    widths = {sum(lef_width(c[0]) for c in comps.values() if c[2] == y)
              for y in {c[2] for c in comps.values()}}
    assert len(widths) == 1 and widths.pop() % 480 == 0


# Netlist edits that place.tcl must refuse, with the message it gives
BIAS_FAULTS = {
    "bias_cells_share_a_net": (
        "itrim_bias u_bias1 (.VBIAS(vbias1));", "itrim_bias u_bias1 (.VBIAS(vbias0));",
        "VBIAS net vbias0 of row 0 has 2 bias cells, not one"),
    "row_without_bias_cell": (
        "  itrim_bias u_bias1 (.VBIAS(vbias1));\n", "",
        "the slice needs one itrim_bias a row; found 1 for 2 rows"),
    "third_bias_cell": (
        "  itrim_bias u_bias1 (.VBIAS(vbias1));\n",
        "  itrim_bias u_bias1 (.VBIAS(vbias1));\n  itrim_bias u_bias2 (.VBIAS(vbias1));\n",
        "the slice needs one itrim_bias a row; found 3 for 2 rows"),
    "dff_on_other_row_net": (
        ".QE(QE1), .QEN(QEN1), .VBIAS(vbias0));", ".QE(QE1), .QEN(QEN1), .VBIAS(vbias1));",
        "u_rt1 is in row 0 but not on its VBIAS net vbias0"),
    "dff_vbias_open": (
        ".QE(QE1), .QEN(QEN1), .VBIAS(vbias0));", ".QE(QE1), .QEN(QEN1), .VBIAS());",
        "u_rt1/VBIAS is not connected"),
}


TERM_FAULTS = {
    "term_on_clock": (
        "u_term0 (.P(D0), .N(DN0),", "u_term0 (.P(CK), .N(CKN),",
        "u_term0 is on CK CKN, not on one retiming DFF's D DN from block pins"),
    "term_twisted": (
        "u_term0 (.P(D0), .N(DN0),", "u_term0 (.P(DN0), .N(D0),",
        "u_term0 is on DN0 D0, not on one retiming DFF's D DN from block pins"),
    "term_across_two_dffs": (
        "u_term0 (.P(D0), .N(DN0),", "u_term0 (.P(D0), .N(DN1),",
        "u_term0 is on D0 DN1, not on one retiming DFF's D DN from block pins"),
    "term_on_trigger_pair": (
        "u_term0 (.P(D0), .N(DN0),", "u_term0 (.P(tm), .N(tmn),",
        "u_term0 is on tm tmn, not on one retiming DFF's D DN from block pins"),
    "two_terms_on_one_dff": (
        "  itrim_term u_term1 (.P(D2), .N(DN2), .VBIAS(vbias1));\n",
        "  itrim_term u_term1 (.P(D2), .N(DN2), .VBIAS(vbias1));\n"
        "  itrim_term u_term2 (.P(D2), .N(DN2), .VBIAS(vbias1));\n",
        "u_rt2 has two terminations, u_term1 and u_term2"),
    "term_on_other_row_net": (
        ".P(D2), .N(DN2), .VBIAS(vbias1));", ".P(D2), .N(DN2), .VBIAS(vbias0));",
        "u_term1 is in row 1 but not on its VBIAS net vbias1"),
    "row_without_term": (
        "  itrim_term u_term1 (.P(D2), .N(DN2), .VBIAS(vbias1));\n", "",
        "rows differ in width"),
    # Two DFF inputs on one block pin leave the pin rule no single load with gate area.
    "pin_with_two_gated_loads": (
        "u_rt3 (.D(D3), .DN(DN3),", "u_rt3 (.D(D1), .DN(DN1),",
        "block pin D1 feeds 2 cell pins, 2 of them with gate area, not one"),
}


@pytest.mark.parametrize("fault", sorted(BIAS_FAULTS) + sorted(TERM_FAULTS))
def test_place_refuses_a_wrong_netlist(tmp_path, openroad, fault):
    old, new, message = BIAS_FAULTS.get(fault) or TERM_FAULTS[fault]
    copy_project(tmp_path)
    netlist = tmp_path / "demo" / "itrim_demo.v"
    text = netlist.read_text()
    assert text.count(old) == 1
    netlist.write_text(text.replace(old, new))
    rc, out = run_flow(tmp_path)
    assert rc != 0
    assert message in out
    assert not (tmp_path / "out" / "1_place.odb").exists()
