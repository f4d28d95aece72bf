import os
import subprocess
from pathlib import Path

import pytest

import klayout.db as pya

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "devices/make_devices.py"
METAL1 = (8, 0)


def build(tmp, names):
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", str(Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout"))
    return subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(SCRIPT), str(tmp), ",".join(names)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def metal1(path):
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = pya.Region(top.begin_shapes_rec(layout.layer(*METAL1))).merged()
    return sorted((round(b.left * layout.dbu, 3), round(b.bottom * layout.dbu, 3),
                   round(b.right * layout.dbu, 3), round(b.top * layout.dbu, 3))
                  for b in (p.bbox() for p in region.each()))


def namespace(tmp):
    # The script runs main() on import when `out` is set, so it is given one quick variant.
    ns = {"__name__": "make_devices", "out": str(tmp), "only": "ptap1_1x1"}
    exec(compile(SCRIPT.read_text(), str(SCRIPT), "exec"), ns)
    return ns


# THE HALF-LENGTH VARIANT OF THE PLANTED FAULT

def test_lead_puts_the_upper_contact_where_the_full_length_has_it(tmp_path):
    proc = build(tmp_path, ["rppd_w10_l1p65", "rppd_w10_l0p825_lead"])
    assert proc.returncode == 0, proc.stderr
    full = metal1(tmp_path / "rppd_w10_l1p65.gds")
    half = metal1(tmp_path / "rppd_w10_l0p825_lead.gds")
    # lower bar alike, upper bar of the full one inside the half one's lead
    assert full[0] == half[0] == (0.02, -0.43, 9.98, -0.13)
    x1, y1, x2, y2 = full[1]
    hx1, hy1, hx2, hy2 = half[1]
    assert (hx1, hx2, hy2) == (x1, x2, y2) and hy1 < y1


# EXTRA SHAPES

@pytest.mark.parametrize("extra, message", [([("Metal9", (0, 0, 1, 1))], "no GDS layer for Metal9"),
                                            ([("Metal1", (1, 0, 1, 1))], "empty Metal1 box"),
                                            ([("Metal1", (0, 1, 1, 0.5))], "empty Metal1 box")])
def test_a_bad_extra_shape_is_refused(tmp_path, extra, message):
    ns = namespace(tmp_path)
    lib = ns["_load_library"]()
    with pytest.raises(RuntimeError, match=message):
        ns["make_variant"](lib, "bad", "rppd", {"w": "1u", "l": "1u", "b": 0}, str(tmp_path), extra)
    assert not (tmp_path / "bad.gds").exists()
