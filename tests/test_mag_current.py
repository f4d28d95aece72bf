import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(p.parent.name for p in ROOT.glob("cells/*/draw.tcl"))
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def without_top_timestamp(text):
    lines = text.split("\n")
    stamps = [i for i, l in enumerate(lines[:6]) if re.match(r"timestamp \d+$", l)]
    assert stamps, "no top-cell timestamp in the first lines"
    del lines[stamps[0]]
    return lines


@pytest.mark.parametrize("cell", CELLS)
def test_committed_layout_is_the_draw_scripts(tmp_path, cell):
    # make mag rewrites a stale committed .mag
    assert (ROOT / "build/devices/.stamp").exists(), "run make devices first"
    for d in ("magic", "cells"):
        shutil.copytree(ROOT / d, tmp_path / d)
    (tmp_path / "build").mkdir()
    (tmp_path / "build/devices").symlink_to(ROOT / "build/devices")
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                           f"cells/{cell}/draw.tcl"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, CELL=cell, PDK="ihp-sg13g2"),
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout[-2000:]
    fresh = (tmp_path / f"cells/{cell}/{cell}.mag").read_text()
    committed = (ROOT / f"cells/{cell}/{cell}.mag").read_text()
    assert without_top_timestamp(fresh) == without_top_timestamp(committed)
