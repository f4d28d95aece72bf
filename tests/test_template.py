import re
from pathlib import Path

import pytest

from itrim import template as t

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DRAWN = ("itrim_latch", "itrim_latch_m", "itrim_latch_s", "itrim_dff")
MAGS = {cell: ROOT / f"cells/{cell}/{cell}.mag" for cell in DRAWN}
LATCH = MAGS["itrim_latch"].read_text()

# Tie origins of itrim_latch (transform 1 0 X 0 1 240)
ORIGINS = {"ptap0": 122, "ptap1": 1966, "ptap2": 3810, "ptap3": 5654, "ptap4": 7498}


@pytest.fixture(scope="module")
def numbers():
    return t.read_template()


@pytest.fixture(scope="module")
def tech():
    return t.read_tech()


def write(tmp_path, text, cell="itrim_latch"):
    path = tmp_path / f"{cell}.mag"
    path.write_text(text)
    return path


def swap(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def move_tie(text, tie, x, y=240):
    return swap(text, f"transform 1 0 {ORIGINS[tie]} 0 1 240\n", f"transform 1 0 {x} 0 1 {y}\n")


def add_metal2(text, rect):
    return swap(text, "<< metal2 >>\n", f"<< metal2 >>\nrect {rect}\n")


def failures(path, numbers, tech):
    return t.check_file(path, numbers, tech).failures


# COMMITTED CELLS

def test_the_drawn_cells_pass(capsys):
    assert t.main([str(MAGS[cell]) for cell in DRAWN]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == len(DRAWN)
    assert all(line.endswith(", pass") for line in out)


def test_latch_tie_centres(numbers, tech):
    # Each tie box is -26 -26 182 182, the Activ grown by 26 units, so the Activ spans
    # 0 to 156 from the use's origin and its centre is origin + 78 units (0.39 um):
    #   ptap0 122 + 78 = 200 units = 1.00 um      ptap1 1966 + 78 = 2044 = 10.22 um
    #   ptap2 3810 + 78 = 3888 = 19.44 um         ptap3 5654 + 78 = 5732 = 28.66 um
    #   ptap4 7498 + 78 = 7576 = 37.88 um
    # Gaps 1844 units = 9.22 um, margins 1.00 um and 38.88 - 37.88 = 1.00 um.
    r = t.check_file(MAGS["itrim_latch"], numbers, tech)
    assert [name for name, _ in r.centres_um] == list(ORIGINS)
    assert [c for _, c in r.centres_um] == pytest.approx([1.0, 10.22, 19.44, 28.66, 37.88])
    assert r.largest_gap_um == pytest.approx(9.22)
    assert r.margins_um == pytest.approx((1.0, 1.0))
    assert r.width_um == pytest.approx(38.88)


def test_dff_flattening_finds_the_ties_of_both_latches(numbers, tech):
    r = t.check_file(MAGS["itrim_dff"], numbers, tech)
    master = [1.0, 10.22, 19.44, 28.66, 37.88]
    # The slave is 47.52 um wide: six ties 45.52 / 5 = 9.104 um apart, each origin on
    # Magic's 5 nm grid.
    slave = [1.0, 10.105, 19.21, 28.31, 37.415, 46.52]
    assert len(r.centres_um) == 11
    assert [c for _, c in r.centres_um] == pytest.approx(master + [c + 38.88 for c in slave])
    assert r.centres_um[0][0] == "xmaster/ptap0" and r.centres_um[-1][0] == "xslave/ptap5"
    assert r.largest_gap_um == pytest.approx(9.22)
    assert not r.failures


def test_a_copied_dff_still_finds_its_latches(tmp_path, numbers, tech):
    # ../itrim_latch_m does not exist beside the copy, so the cells folder is used
    path = write(tmp_path, MAGS["itrim_dff"].read_text(), "itrim_dff")
    assert len(t.check_file(path, numbers, tech).centres_um) == 11


def test_contacts_count_as_the_metals_they_carry(tech):
    assert {"metal1", "via1"} <= tech.bearing["metal1"]
    assert "via2" not in tech.bearing["metal1"]
    assert {"metal3", "via2", "via3"} <= tech.bearing["metal3"]
    assert "via1" not in tech.bearing["metal3"]


# TIES

def test_the_gap_case_fails_on_its_gap(capsys):
    assert t.main([str(CASES / "itrim_latch_ptap_gap.mag")]) == 1
    captured = capsys.readouterr()
    assert "4 ties, largest gap 18.440 um" in captured.out
    assert "ties ptap1 and ptap3" in captured.err and "18.440 um apart" in captured.err


@pytest.mark.parametrize("tie,x,gap,ok", [
    # first gap the largest: ptap0 centre 200, ptap1 centre x + 78
    ("ptap1", 2122, 10.0, True),
    ("ptap1", 2123, 10.005, False),
    # last gap the largest: ptap4 centre 7576
    ("ptap3", 5498, 10.0, True),
    ("ptap3", 5497, 10.005, False),
])
def test_a_tie_gap_just_past_the_pitch_fails(tmp_path, numbers, tech, tie, x, gap, ok):
    r = t.check_file(write(tmp_path, move_tie(LATCH, tie, x)), numbers, tech)
    assert r.largest_gap_um == pytest.approx(gap)
    assert (not r.failures) == ok, r.failures
    if not ok:
        assert len(r.failures) == 1 and f"{gap:.3f} um apart" in r.failures[0]


@pytest.mark.parametrize("tie,x,margins,ok", [
    # A margin of 5.005 um next to one of 1.0 um still sums under 10 um, but a mirrored
    # neighbour would put 10.01 um across that edge.
    ("ptap0", 922, (5.0, 1.0), True),
    ("ptap0", 923, (5.005, 1.0), False),
    ("ptap4", 6698, (1.0, 5.0), True),
    ("ptap4", 6697, (1.0, 5.005), False),
])
def test_a_margin_just_past_half_the_pitch_fails(tmp_path, numbers, tech, tie, x, margins, ok):
    r = t.check_file(write(tmp_path, move_tie(LATCH, tie, x)), numbers, tech)
    assert r.margins_um == pytest.approx(margins)
    assert (not r.failures) == ok, r.failures
    if not ok:
        side = "left" if tie == "ptap0" else "right"
        assert len(r.failures) == 1 and r.failures[0].startswith(f"{side} margin 5.005 um")


def test_a_tie_off_ptap_y_fails(tmp_path, numbers, tech):
    fails = failures(write(tmp_path, move_tie(LATCH, "ptap2", 3810, 241)), numbers, tech)
    assert len(fails) == 1 and "ptap2 has its Activ from y = 1.205 um" in fails[0]


def test_a_tie_out_from_under_the_rail_fails(tmp_path, numbers, tech):
    # Activ still at ptap_y is impossible here, so both rules speak
    fails = failures(write(tmp_path, move_tie(LATCH, "ptap2", 3810, 500)), numbers, tech)
    assert any("ptap2" in f and "not under the VEE rail" in f for f in fails)


def test_a_cell_without_ties_fails(tmp_path, numbers, tech):
    text = re.sub(r"use ptap1_1x1 .*\n(?:.*\n){3}", "", LATCH)
    assert "ptap1_1x1" not in text
    assert failures(write(tmp_path, text), numbers, tech) == ["no ptap1 tie"]


# RAILS AND VBIAS TRACK

@pytest.mark.parametrize("old,new,name", [
    ("rect 0 0 7776 600\n", "rect 1 0 7776 600\n", "VEE rail"),
    ("rect 0 4692 7776 5292\n", "rect 0 4692 7775 5292\n", "VCC rail"),
    ("rect 0 672 7776 818\n", "rect 1 672 7776 818\n", "VBIAS track"),
    ("rect 0 858 7776 1092\n", "rect 0 858 7775 1092\n", "VBIAS track"),
])
def test_a_band_one_unit_short_of_an_edge_fails(tmp_path, numbers, tech, old, new, name):
    fails = failures(write(tmp_path, swap(LATCH, old, new)), numbers, tech)
    assert len(fails) == 1 and fails[0].startswith(f"{name}: no metal")


def test_a_missing_vbias_track_fails(tmp_path, numbers, tech):
    text = re.sub(r"(<< metal3 >>\n)(?:rect .*\n)+", r"\1", LATCH)
    fails = failures(write(tmp_path, text), numbers, tech)
    assert len(fails) == 1 and fails[0].startswith("VBIAS track: no metal3 at x = 0.000 to")


def test_a_rail_without_its_label_fails(tmp_path, numbers, tech):
    text = swap(LATCH, "rlabel metal1 0 0 7776 600 0 VEE\nport 1 nsew ground bidirectional\n", "")
    fails = failures(write(tmp_path, text), numbers, tech)
    assert len(fails) == 1 and "no VEE port label" in fails[0]


@pytest.mark.parametrize("bbox,message", [
    ("0 0 7777 5292", "width 38.885 um is not a whole number"),
    ("0 0 7776 5293", "height 26.465 um, not site_h = 26.460 um"),
])
def test_an_outline_one_unit_off_fails(tmp_path, numbers, tech, bbox, message):
    text = swap(LATCH, "string FIXED_BBOX 0 0 7776 5292", f"string FIXED_BBOX {bbox}")
    fails = failures(write(tmp_path, text), numbers, tech)
    assert any(message in f for f in fails), fails


def test_a_cell_without_an_outline_fails(tmp_path, numbers, tech):
    text = swap(LATCH, "string FIXED_BBOX 0 0 7776 5292\n", "")
    fails = failures(write(tmp_path, text), numbers, tech)
    assert fails == ["no FIXED_BBOX property, so no outline"]


# PINS

D_LABEL = "rlabel metal2 1179 2200 1221 2802 0 D\n"


@pytest.mark.parametrize("x1,x2,ok", [
    (1180, 1222, False),    # one unit right of track 12
    (1178, 1220, False),    # one unit left
    (1178, 1221, True),     # 0.215 um wide, centre half a unit off
    (1179, 1222, True),
    (1178, 1222, False),    # 0.22 um wide
])
def test_pin_stripe_width_and_grid(tmp_path, numbers, tech, x1, x2, ok):
    text = add_metal2(LATCH, "1177 2200 1223 2802")
    text = swap(text, D_LABEL, f"rlabel metal2 {x1} 2200 {x2} 2802 0 D\n")
    fails = failures(write(tmp_path, text), numbers, tech)
    assert (not fails) == ok, fails
    if not ok:
        assert len(fails) == 1 and fails[0].startswith("pin D is")


def test_a_pin_without_metal2_under_it_fails(tmp_path, numbers, tech):
    text = swap(LATCH, D_LABEL, "rlabel metal2 1083 2200 1125 2802 0 D\n")
    fails = failures(write(tmp_path, text), numbers, tech)
    assert any(f.startswith("pin D: no metal2") for f in fails)
    assert any(f.startswith("pair D, DN is on tracks 11, 13") for f in fails)


def test_a_pair_in_the_wrong_order_fails(tmp_path, numbers, tech):
    text = swap(LATCH, "0 D\nport 6", "0 DN\nport 6")
    text = swap(text, "0 DN\nport 7", "0 D\nport 7")
    fails = failures(write(tmp_path, text), numbers, tech)
    assert fails == ["pair D, DN is on tracks 13, 12, not on adjacent tracks with P first"]


# INPUTS THAT CANNOT BE READ

def test_a_missing_or_empty_layout_fails(tmp_path):
    assert t.main([str(tmp_path / "itrim_none.mag")]) == 2
    assert t.main([str(write(tmp_path, ""))]) == 2


@pytest.mark.parametrize("old,new", [
    ("rect 0 0 7776 600\n", "rect 0 0 7776\n"),
    ("rect 0 0 7776 600\n", "rect 0 0 77x6 600\n"),
    ("transform 1 0 122 0 1 240\n", "transform 1 0 122 0 1\n"),
    ("<< metal1 >>\n", "<< metal9 >>\nrect 0 0 1 1\n<< metal1 >>\n"),
    ("<< end >>", ""),
    ("magscale 1 2\n", "magscale 1 1\n"),
])
def test_a_garbled_layout_fails(tmp_path, capsys, old, new):
    assert t.main([str(write(tmp_path, swap(LATCH, old, new)))]) == 2
    assert "template: " in capsys.readouterr().err


def test_a_layer_that_carries_no_metal_is_ignored(tmp_path, numbers, tech):
    text = swap(LATCH, "<< metal1 >>\n", "<< pdiff >>\nrect 0 0 10 10\n<< metal1 >>\n")
    assert failures(write(tmp_path, text), numbers, tech) == []


def test_a_missing_subcell_fails(tmp_path):
    text = MAGS["itrim_dff"].read_text().replace("itrim_latch_m", "itrim_nolatch")
    assert t.main([str(write(tmp_path, text, "itrim_dff"))]) == 2


@pytest.mark.parametrize("edit", [
    lambda s: re.sub(r"\n\s*variable ptap_pitch .*", "", s),
    lambda s: s.replace("variable ptap_pitch 10.0", "variable ptap_pitch 10.0x"),
    lambda s: s.replace("variable pin_w 0.21", "variable pin_w"),
    lambda s: s.replace("variable rail_w 3.0", "variable rail_w 3.0012"),
])
def test_a_missing_or_garbled_template_number_fails(tmp_path, edit):
    text = (ROOT / "magic/template.tcl").read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / "template.tcl"
    path.write_text(changed)
    assert t.main([str(MAGS["itrim_latch"]), "--template", str(path)]) == 2


def test_a_missing_tech_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert t.main([str(MAGS["itrim_latch"])]) == 2
    monkeypatch.delenv("PDK_ROOT")
    assert t.main([str(MAGS["itrim_latch"])]) == 2


def test_a_tech_file_without_contacts_fails(tmp_path, monkeypatch):
    text = t.tech_path().read_text()
    text, n = re.subn(r"\ncontact\n.*?\nend\n", "\n", text, flags=re.S)
    assert n == 1
    tech = tmp_path / t.TECH
    tech.parent.mkdir(parents=True)
    tech.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert t.main([str(MAGS["itrim_latch"])]) == 2
