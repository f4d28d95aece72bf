import re
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run(args, path=None):
    env = None
    if path:
        import os
        env = dict(os.environ, PATH=f"{path}:{os.environ['PATH']}")
    return subprocess.run(["tclsh", "benches/reset_share.tcl", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def figures(out):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", out, re.M)}


@pytest.fixture(scope="module")
def tt():
    proc = run(["tt"])
    assert proc.returncode == 0, proc.stderr
    return figures(proc.stdout)


def test_equal_levels_share_the_tail_in_three(tt):
    # With R at the clock crossing level the three devices are alike, so each takes a third
    # of the tail.
    assert tt["r_share_equal_pct"] == pytest.approx(100 / 3, abs=1.5)


def test_released_reset_takes_more_than_a_third_and_the_fix_less_than_two_percent(tt):
    assert 34 < tt["r_share_released_pct"] < 90
    assert tt["r_share_released_fixed_pct"] < 2
    assert tt["tail_ma"] == pytest.approx(2.0, abs=0.2)


def test_unknown_corner_fails():
    proc = run(["nokit"])
    assert proc.returncode != 0 and "r_share" not in proc.stdout


@pytest.mark.parametrize("body", ["exit 1", "exit 0", "echo 'r_share_equal_pct = 33'"])
def test_failed_or_silent_simulator_fails(tmp_path, body):
    exe = tmp_path / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    proc = run(["tt"], path=tmp_path)
    assert proc.returncode != 0 and "r_share_released_pct" not in proc.stdout
