from pathlib import Path

import pytest

from itrim import pairs

CASE = Path(__file__).parent / "cases" / "route_excerpt.def"


def figs_of(text):
    dbu, signals = pairs.parse_def(text)
    return {f.p: f for f in pairs.figures(dbu, signals)}


def test_hand_measurement_of_tm_tmn():
    # Segments read off the excerpt (1000 dbu per um):
    #   tm   Metal3 93840 to 114960 at y 36330     21.12 um
    #        Metal4 36330 to 50610 at x 93840      14.28 um
    #        Metal2 31290 to 36330 at x 114960      5.04 um, total 40.44 um
    #   tmn  Metal3 94320 to 115440 at y 51030     21.12 um
    #        Metal4 27930 to 51030 at x 115440     23.10 um, total 44.22 um
    f = figs_of(CASE.read_text())["tm"]
    assert f.n == "tmn"
    assert f.p_um == pytest.approx(21.12 + 14.28 + 5.04)
    assert f.n_um == pytest.approx(21.12 + 23.10)
    assert f.diff_um == pytest.approx(-3.78)
    assert f.p_layers == ("Metal2", "Metal3", "Metal4")
    assert f.n_layers == ("Metal3", "Metal4")


def test_d0_pair_from_the_run():
    # D0 has 21.00 um and DN0 21.42 um of Metal4. Vias and RECT patches add no length.
    f = figs_of(CASE.read_text())["D0"]
    assert (f.p_um, f.n_um) == (pytest.approx(21.0), pytest.approx(21.42))


def def_text(p_len, n_len, p="A0", n="AN0", extra=""):
    """Two-net DEF with P on Metal3 and N on Metal4, lengths in dbu."""
    return f"""VERSION 5.8 ;
DESIGN t ;
UNITS DISTANCE MICRONS 1000 ;
NETS 2 ;
    - {p} ( PIN {p} ) ( u1 D ) + USE SIGNAL
      + ROUTED Metal3 ( 0 0 ) ( {p_len} * ) ;
    - {n} ( PIN {n} ) ( u1 DN ) + USE SIGNAL
      + ROUTED Metal4 ( 0 0 ) ( * {n_len} ){extra} ;
END NETS
END DESIGN
"""


def test_just_past_the_bound_fails_and_at_it_passes(tmp_path):
    # 20.001 um apart is past a 20 um bound, 20.000 um is not
    past = tmp_path / "past.def"
    past.write_text(def_text(50001, 30000))
    at = tmp_path / "at.def"
    at.write_text(def_text(50000, 30000))
    assert pairs.main([str(past), "--bound", "20"]) == 1
    assert pairs.main([str(at), "--bound", "20"]) == 0


@pytest.mark.parametrize("p_len,n_len,sign", [(40000, 10000, 1), (10000, 40000, -1)])
def test_p_longer_and_n_longer(p_len, n_len, sign, tmp_path):
    f = figs_of(def_text(p_len, n_len))["A0"]
    assert f.diff_um == pytest.approx(sign * 30.0)
    bad = pairs.past_bound([f], 20.0)
    assert bad == [f]
    case = tmp_path / "c.def"
    case.write_text(def_text(p_len, n_len))
    assert pairs.main([str(case), "--bound", "20"]) == 1
    assert pairs.main([str(case), "--bound", "30"]) == 0


def test_the_table_names_the_pair_past_the_bound():
    f = figs_of(def_text(50001, 30000))["A0"]
    row = pairs.table([f], 20.0).splitlines()[2]
    assert row.startswith("| A0 AN0 | 50.00 | 30.00 | +20.00 |")
    assert row.endswith("| NO |")


def test_a_missing_net_fails(tmp_path):
    # Excerpt without DN0
    text = CASE.read_text()
    start = text.index("    - DN0 (")
    end = text.index(";", start) + 1
    text = text[:start] + text[end:].lstrip("\n")
    text = text.replace("NETS 4 ;", "NETS 3 ;")
    with pytest.raises(pairs.PairsError, match="no partner.*D0"):
        figs_of(text)
    case = tmp_path / "m.def"
    case.write_text(text)
    assert pairs.main([str(case), "--bound", "20"]) == 2


@pytest.mark.parametrize("mangle,msg", [
    (lambda t: t.replace("END NETS", ""), "no END NETS"),
    (lambda t: t.replace("UNITS DISTANCE MICRONS 1000 ;", ""), "no UNITS"),
    (lambda t: t.replace("( 50000 * )", "( 5x000 * )"), "not a number"),
    (lambda t: t.replace("( 50000 * )", "( 50000 70 )"), "diagonal"),
    (lambda t: t.replace("NETS 2 ;", "NETS 3 ;"), "says 3 nets"),
    (lambda t: t.replace("+ ROUTED Metal3 ( 0 0 ) ( 50000 * )", ""), "no wire"),
    (lambda t: t.replace("+ USE SIGNAL\n      + ROUTED Metal4", "+ USE SIGNAL\n      + BOGUS Metal4"),
     "unknown keyword"),
    (lambda t: t[: t.index("NETS 2")], "no NETS"),
    (lambda t: t.replace("( * 30000 ) ;", "( * 30000 ;"), "no '\\)'"),
    (lambda t: t.replace("( * 30000 ) ;", "( * 30000 ) RECT ( 0 0 10 10 ;"), "RECT"),
])
def test_garbled_def_fails(mangle, msg, tmp_path):
    text = mangle(def_text(50000, 30000))
    with pytest.raises(pairs.PairsError, match=msg):
        figs_of(text)
    case = tmp_path / "g.def"
    case.write_text(text)
    assert pairs.main([str(case), "--bound", "20"]) == 2


def test_missing_file_fails(tmp_path):
    assert pairs.main([str(tmp_path / "none.def"), "--bound", "20"]) == 2


def test_partner_names():
    assert pairs.partner("CK") == "CKN"
    assert pairs.partner("D0") == "DN0"
    assert pairs.partner("QE3") == "QEN3"
    assert pairs.partner("tm") == "tmn"
    # XN would be both P and N
    with pytest.raises(pairs.PairsError, match="P of one pair and N of another"):
        pairs.pair_up(["X", "XN", "XNN"])


def test_analog_and_supply_nets_are_left_out():
    text = def_text(50000, 30000).replace(
        "NETS 2 ;",
        "SPECIALNETS 2 ;\n"
        "    - VB ( PIN VB ) + USE ANALOG\n      + ROUTED Metal4 1000 ( 0 0 ) ( 0 900 ) ;\n"
        "    - VCC ( PIN VCC ) ( * VCC ) + USE POWER\n      + ROUTED TopMetal1 2200 ( 0 0 ) ( 0 900 ) ;\n"
        "END SPECIALNETS\nNETS 3 ;\n    - VB ( PIN VB ) ( u1 VBIAS ) ( u2 VBIAS ) + USE ANALOG ;")
    assert set(figs_of(text)) == {"A0"}


def test_special_wiring_counts_with_its_net():
    # demo/route.tcl writes the clock pair as special wiring. Here A0 has 2.0 um of Metal5
    # and a via in SPECIALNETS on top of its 50.0 um of Metal3 in NETS.
    text = def_text(50000, 30000).replace(
        "NETS 2 ;",
        "SPECIALNETS 1 ;\n    - A0 ( PIN A0 ) + USE SIGNAL\n"
        "      + ROUTED Metal5 200 + SHAPE STRIPE ( 0 500 ) ( 2000 500 )\n"
        "      NEW Metal4 0 + SHAPE STRIPE ( 0 500 ) Via4_YX ;\nEND SPECIALNETS\nNETS 2 ;")
    f = figs_of(text)["A0"]
    assert f.p_um == pytest.approx(52.0)
    assert f.p_layers == ("Metal3", "Metal5")


def test_special_net_with_another_use_fails():
    text = def_text(50000, 30000).replace(
        "NETS 2 ;",
        "SPECIALNETS 1 ;\n    - A0 ( PIN A0 ) + USE CLOCK\n"
        "      + ROUTED Metal5 200 ( 0 500 ) ( 2000 500 ) ;\nEND SPECIALNETS\nNETS 2 ;")
    with pytest.raises(pairs.PairsError, match="USE SIGNAL in NETS and CLOCK"):
        figs_of(text)
