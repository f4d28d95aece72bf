import os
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
