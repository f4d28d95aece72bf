import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchrun import BROKEN_SIMULATORS, fake_ngspice, figures, run

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SCHEMATIC = ROOT / "cells/itrim_term/itrim_term.spice"
EXTRACTED = ROOT / "build/extracted/itrim_term.spice"
FAULT = ROOT / "tests/faults/term_half_length.patch"
FIGURES = {"p_ohm", "n_ohm", "mismatch_pct", "current_ma", "swing_mv", "vcc_ma"}
CURRENT_MA = 6.0

# corner: (res lib, hbt lib, temp, vdd)
CORNERS = {"tt": ("res_typ", "hbt_typ", 25, 3.3), "ss": ("res_wcs", "hbt_wcs", 125, 2.97)}

# rppd in the kit's resistors_mod.lib (r3_cmc, tnom 27 C)
SHEET = {"res_typ": 260.0, "res_wcs": 286.0}
RZSPEC = 35e-6    # ohm m, each end
DW = 6e-9
TC1, TC2, TC1RC = 170e-6, 0.4e-6, -950e-6
TNOM = 27.0


def header(tmp, corner="tt", temp=None):
    res, hbt, t, _ = CORNERS[corner]
    path = tmp / f"{corner}.spice"
    path.write_text(f"* {corner}\n.lib {MODELS}/cornerRES.lib {res}\n.lib {MODELS}/cornerHBT.lib {hbt}\n"
                    f".temp {t if temp is None else temp}\n")
    return path


def bench(tmp, net, corner="tt", head=None, path=None, temp="corner"):
    tmp.mkdir(parents=True, exist_ok=True)
    _, _, t, vdd = CORNERS[corner]
    return run(["benches/term.tcl"], tmp, net, head or header(tmp, corner), vdd=vdd,
               temp=t if temp == "corner" else temp, path=path, timeout=300)

def states(out):
    """{side: (V(P), V(N), swing mV, VCC mA)} from the bench's comment lines."""
    rows = re.findall(r"^# (P|N) steered: P (\S+) V, N (\S+) V, swing (\S+) mV, VCC (\S+) mA$", out, re.M)
    assert len(rows) == 2, out
    return {r[0]: tuple(float(x) for x in r[1:]) for r in rows}


def number(text):
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[kmunp])?", text.lower())
    assert m, text
    return float(m[1]) * scale.get(m[2], 1.0)


def resistors(net):
    """{side: (w, l)} of the rppd from VCC to P and to N."""
    out = {}
    for m in re.finditer(r"^x\S*\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s+(.*)$", net.read_text(), re.M | re.I):
        ends = {m[1].upper(), m[2].upper()}
        assert "VCC" in ends, m[0]
        (side,) = ends - {"VCC"}
        params = dict(p.split("=") for p in m[3].lower().split())
        out[side] = (number(params["w"]), number(params["l"]))
    assert set(out) == {"P", "N"}, out
    return out


def rppd_ohm(w, l, sheet=260.0, temp=None):
    """rsh l / (w + 6 nm) plus two ends of rzspec / w, and the model's temperature terms if TEMP is given."""
    body, ends = sheet * l / (w + DW), 2 * RZSPEC / w
    if temp is None:
        return body + ends
    dt = temp - TNOM
    return body * (1 + TC1 * dt + TC2 * dt * dt) + ends * (1 + TC1RC * dt)


def netlist_path(kind):
    if kind == "extracted":
        assert EXTRACTED.is_file(), f"{EXTRACTED.relative_to(ROOT)} is missing: run make extracted"
        return EXTRACTED
    return SCHEMATIC


def variant(tmp, name, text):
    path = tmp / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def corners(request, tmp_path_factory):
    net = netlist_path(request.param)
    tmp = tmp_path_factory.mktemp(request.param)
    runs = {}
    for corner in CORNERS:
        proc = bench(tmp / corner, net, corner)
        assert proc.returncode == 0, proc.stderr
        runs[corner] = (proc.stdout, figures(proc.stdout))
    return net, runs


# BENCH AT TT AND SS

def test_prints_every_figure(corners):
    _, runs = corners
    for out, figs in runs.values():
        assert set(figs) == FIGURES
        assert figs["current_ma"] == CURRENT_MA
        assert len(states(out)) == 2


def test_resistance_against_the_kit_formula(corners):
    net, runs = corners
    _, figs = runs["tt"]
    drawn = resistors(net)
    for side in ("P", "N"):
        hand = rppd_ohm(*drawn[side])
        assert hand == pytest.approx(49.87, abs=0.01)    # w 10 um, l 1.65 um
        assert figs[f"{side.lower()}_ohm"] == pytest.approx(hand, rel=0.01)


def test_swing_is_current_times_resistance(corners):
    net, runs = corners
    out, figs = runs["tt"]
    drawn = resistors(net)
    hand_mv = CURRENT_MA * min(rppd_ohm(*drawn[s]) for s in ("P", "N"))
    assert figs["swing_mv"] == pytest.approx(hand_mv, rel=0.01)
    assert figs["swing_mv"] == min(s[2] for s in states(out).values())
    assert figs["vcc_ma"] == pytest.approx(CURRENT_MA, rel=1e-4)
    assert figs["mismatch_pct"] < 0.01


def test_ss_resistance_over_tt_follows_the_corner_sheet_and_temperature(corners):
    net, runs = corners
    drawn = resistors(net)
    for side in ("P", "N"):
        key = f"{side.lower()}_ohm"
        tt = rppd_ohm(*drawn[side], SHEET["res_typ"], 25)
        ss = rppd_ohm(*drawn[side], SHEET["res_wcs"], 125)
        # The body rises with both, the ends fall 9 % at 125 C.
        assert 1.08 < ss / tt < 1.1
        assert runs["ss"][1][key] / runs["tt"][1][key] == pytest.approx(ss / tt, rel=0.02)


# SIGN AND SENSE

def longer(tmp, name, length):
    text = SCHEMATIC.read_text()
    text, n = re.subn(rf"^({name} .* l=)1\.65e-6", rf"\g<1>{length}", text, flags=re.M)
    assert n == 1
    return variant(tmp, f"{name}_long.spice", text)


@pytest.mark.parametrize("name, high, low", [("XRP", "p_ohm", "n_ohm"), ("XRN", "n_ohm", "p_ohm")])
def test_only_one_side_changed(tmp_path, name, high, low):
    proc = bench(tmp_path, longer(tmp_path, name, "1.8e-6"))
    assert proc.returncode == 0, proc.stderr
    figs = figures(proc.stdout)
    long_ohm, short_ohm = rppd_ohm(10e-6, 1.8e-6), rppd_ohm(10e-6, 1.65e-6)
    assert figs[high] == pytest.approx(long_ohm, rel=0.01)
    assert figs[low] == pytest.approx(short_ohm, rel=0.01)
    mean = (figs[high] + figs[low]) / 2
    assert figs["mismatch_pct"] == pytest.approx((figs[high] - figs[low]) / mean * 100, abs=2e-4)
    assert figs["mismatch_pct"] == pytest.approx((long_ohm - short_ohm) / ((long_ohm + short_ohm) / 2) * 100,
                                                 rel=0.02)
    # the state on the shorter side gives the lower swing
    swings = {side: s[2] for side, s in states(proc.stdout).items()}
    assert figs["swing_mv"] == swings[low[0].upper()] < swings[high[0].upper()]
    assert figs["swing_mv"] == pytest.approx(CURRENT_MA * short_ohm, rel=0.01)


@pytest.mark.parametrize("side, picked", [("P", "N"), ("N", "P")])
def test_supply_current_of_a_leaky_side(tmp_path, side, picked):
    # A leak from one side to VEE draws more from VCC while that side sits high, so the state
    # that steers the current into the other side is the one further from the stated current.
    text = SCHEMATIC.read_text().replace(".ends", f"RLEAK {side} VEE 1k\n.ends")
    proc = bench(tmp_path, variant(tmp_path, "leak.spice", text))
    assert proc.returncode == 0, proc.stderr
    figs = figures(proc.stdout)
    seen = states(proc.stdout)
    leak_v = {"P": 0, "N": 1}[side]
    assert figs["vcc_ma"] == pytest.approx(seen[picked][3], abs=1e-5)
    assert seen[picked][3] > seen[side][3] > CURRENT_MA
    for state in seen.values():
        assert state[3] == pytest.approx(CURRENT_MA + state[leak_v], rel=1e-4)    # V / 1k in mA


# THE PLANTED FAULT

def patched(tmp):
    """A copy of the files that the fault patch touches, with the patch applied."""
    for suffix in ("mag", "spice"):
        dest = tmp / f"cells/itrim_term/itrim_term.{suffix}"
        dest.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f"cells/itrim_term/itrim_term.{suffix}", dest)
    proc = subprocess.run(["patch", "-p1", "-d", str(tmp), "-i", str(FAULT)], capture_output=True, text=True,
                          timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return tmp


def test_half_length_fault_keeps_the_figures_and_cuts_the_swing(tmp_path):
    copy = patched(tmp_path / "copy")
    net = copy / "cells/itrim_term/itrim_term.spice"
    assert [wl[1] for wl in resistors(net).values()] == pytest.approx([0.825e-6, 0.825e-6], rel=1e-9)
    fault = bench(tmp_path / "fault", net)
    assert fault.returncode == 0, fault.stderr
    plain = bench(tmp_path / "plain", SCHEMATIC)
    assert plain.returncode == 0, plain.stderr
    ratio = figures(fault.stdout)["swing_mv"] / figures(plain.stdout)["swing_mv"]

    # Both end contacts stay, so the swing drops to 28.45 / 49.87 of its value, not to half.
    hand = rppd_ohm(10e-6, 0.825e-6) / rppd_ohm(10e-6, 1.65e-6)
    assert hand == pytest.approx(0.570, abs=0.001)
    assert ratio == pytest.approx(hand, rel=0.01)


def build_variant(tmp):
    """The fault's rppd variant (GDS and Magic view) in its own folder."""
    out = tmp / "variant"
    out.mkdir()
    env = dict(os.environ, PDK="ihp-sg13g2", ITRIM_DEVICES_DIR=str(out))
    env.setdefault("KLAYOUT_PATH", str(KIT / "libs.tech/klayout"))
    proc = subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "devices/make_devices.py", str(out),
                           "rppd_w10_l0p825_lead"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stderr
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "libs.tech/magic/ihp-sg13g2.magicrc"),
                           "devices/import.tcl"], cwd=ROOT, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    made = sorted(p.name for p in out.iterdir())
    assert made == ["rppd_w10_l0p825_lead.gds", "rppd_w10_l0p825_lead.mag"]
    return out


def test_half_length_fault_passes_lvs(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert (ROOT / "build/devices").is_dir(), "build/devices is missing: run make devices"
    copy = tmp_path / "copy"
    copy.mkdir()
    for name in ("cells", "signoff", "lef", "tests"):
        shutil.copytree(ROOT / name, copy / name)
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "build/devices", copy / "build/devices")
    for f in build_variant(tmp_path).iterdir():
        shutil.copy(f, copy / "build/devices")
    patched(copy)

    proc = subprocess.run(["signoff", "extract", "signoff/itrim.toml", "itrim_term"], cwd=copy, capture_output=True,
                          text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    drawn = resistors(copy / "build/extracted/itrim_term.spice")
    assert set(drawn) == {"P", "N"}
    for w, l in drawn.values():
        assert (w, l) == pytest.approx((10e-6, 0.825e-6), rel=1e-9)


# FIGURE ARITHMETIC
# A scripted simulator prints each deck's operating point, so that unequal sides and states
# can be set in both orders.

def scripted(tmp, p_state, n_state):
    def lines(values):
        v = {"v(probe)": 25, "v(vcc)": 3.3, **values}
        return " ".join(f"'{k} = {x}'" for k, x in v.items())
    body = (f"case \"$2\" in\n  term_p.cir) printf '%s\\n' {lines(p_state)} ;;\n"
            f"  term_n.cir) printf '%s\\n' {lines(n_state)} ;;\n  *) exit 1 ;;\nesac")
    return bench(tmp, SCHEMATIC, path=fake_ngspice(tmp, body))


STATE_P = {"v(p)": 3.0, "v(n)": 3.3, "i(vvcc)": -6.0e-3}
STATE_N = {"v(p)": 3.3, "v(n)": 2.997, "i(vvcc)": -6.2e-3}


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_sides_in_both_orders(tmp_path, swap):
    p_state, n_state = dict(STATE_P), dict(STATE_N)
    if swap:
        p_state["v(p)"], n_state["v(n)"] = 2.997, 3.0
        p_state["i(vvcc)"], n_state["i(vvcc)"] = -6.2e-3, -6.0e-3
    proc = scripted(tmp_path, p_state, n_state)
    assert proc.returncode == 0, proc.stderr
    figs = figures(proc.stdout)
    high, low = ("p_ohm", "n_ohm") if swap else ("n_ohm", "p_ohm")
    assert (figs[high], figs[low]) == pytest.approx((50.5, 50.0))
    assert figs["mismatch_pct"] == pytest.approx(0.5 / 50.25 * 100, abs=1e-4)
    assert figs["swing_mv"] == pytest.approx(300.0)
    assert figs["vcc_ma"] == pytest.approx(6.2)


@pytest.mark.parametrize("p_ma, n_ma, expect", [(6.1, 5.8, 5.8), (5.8, 6.1, 5.8), (6.3, 5.8, 6.3), (5.8, 6.3, 6.3)])
def test_supply_current_is_the_state_further_from_the_stated_current(tmp_path, p_ma, n_ma, expect):
    proc = scripted(tmp_path, dict(STATE_P, **{"i(vvcc)": -p_ma * 1e-3}), dict(STATE_N, **{"i(vvcc)": -n_ma * 1e-3}))
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["vcc_ma"] == pytest.approx(expect)


@pytest.mark.parametrize("by, passes", [(0.9e-6, True), (1.1e-6, False), (-0.9e-6, True), (-1.1e-6, False)])
def test_supply_read_back_just_inside_and_past_the_limit(tmp_path, by, passes):
    proc = scripted(tmp_path, dict(STATE_P, **{"v(vcc)": 3.3 + by}), STATE_N)
    assert (proc.returncode == 0) == passes, proc.stderr
    if not passes:
        assert "ran at VCC" in proc.stderr
        assert figures(proc.stdout) == {}


@pytest.mark.parametrize("v_p, passes", [(3.3 - 1e-5, True), (3.3, False), (3.31, False)])
def test_a_side_that_does_not_drop_is_refused(tmp_path, v_p, passes):
    proc = scripted(tmp_path, dict(STATE_P, **{"v(p)": v_p}), STATE_N)
    assert (proc.returncode == 0) == passes, proc.stderr
    if not passes:
        assert "P does not drop" in proc.stderr


# REFUSALS

@pytest.mark.parametrize("body", BROKEN_SIMULATORS)
def test_bench_stops_on_a_failing_or_garbled_simulator(tmp_path, body):
    proc = bench(tmp_path, SCHEMATIC, path=fake_ngspice(tmp_path, body))
    assert proc.returncode != 0
    assert figures(proc.stdout) == {}


def test_bench_stops_on_a_missing_netlist(tmp_path):
    proc = bench(tmp_path, tmp_path / "none.spice")
    assert proc.returncode == 1
    assert "cannot read" in proc.stderr


def test_bench_stops_without_the_cell(tmp_path):
    proc = bench(tmp_path, ROOT / "cells/itrim_bias/itrim_bias.spice")
    assert proc.returncode == 1
    assert "no itrim_term" in proc.stderr
    assert figures(proc.stdout) == {}


@pytest.mark.parametrize("temp", [None, "hot"])
def test_bench_stops_without_a_corner_temperature(tmp_path, temp):
    proc = bench(tmp_path, SCHEMATIC, temp=temp)
    assert proc.returncode == 1
    assert "SIGNOFF_TEMP" in proc.stderr


@pytest.mark.parametrize("head_temp, passes", [("25.0009", True), ("25.0011", False), ("24.9989", False)])
def test_header_temperature_just_inside_and_past_the_limit(tmp_path, head_temp, passes):
    proc = bench(tmp_path, SCHEMATIC, head=header(tmp_path, temp=head_temp))
    assert (proc.returncode == 0) == passes, proc.stderr
    if not passes:
        assert "ran at" in proc.stderr
        assert figures(proc.stdout) == {}


def test_datasheet_rows_know_every_figure():
    proc = subprocess.run(["tclsh", "char/datasheet_rows.tcl", "--figures", "term"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    assert set(proc.stdout.split()) == FIGURES
