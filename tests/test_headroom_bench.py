"""The headroom bench (benches/headroom.tcl) on itrim_latch's schematic netlist at tt.

The tail source's VCE is compared with a hand calculation, and missing or garbled inputs
must make the bench fail."""
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/itrim_latch/itrim_latch.spice"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"


def header(tmp_path):
    models = KIT / "libs.tech/ngspice/models"
    text = (f"* tt\n.lib {models}/cornerRES.lib res_typ\n.lib {models}/cornerHBT.lib hbt_typ\n"
            ".temp 25\n.param vdd=3.3\n")
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


def run_bench(tmp_path, netlist, mode="dc", path=None):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(tmp_path)), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="3.3", ITRIM_HEADROOM_MODE=mode)
    if path:
        env["PATH"] = f"{path}:{env['PATH']}"
    return subprocess.run(["tclsh", "benches/headroom.tcl"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def figures(out):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


@pytest.fixture(scope="module")
def dc_run(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("dc")
    proc = run_bench(tmp, SCHEMATIC)
    assert proc.returncode == 0, proc.stderr
    return tmp, figures(proc.stdout)


def test_tail_vce_against_hand_calculation(dc_run):
    # State D = 1, CK = 1, DC. The tail's collector is one clock-pair VBE below CK, which is
    # one follower VBE below VCC; its emitter sits at VBIAS less its own VBE:
    #   VCE = VCC - VBE(follower, 1 mA) - VBE(clock, 2 mA) - (VBIAS - VBE(tail, 2 mA))
    # VBE at 1 mA, 27 C: 0.89 V (architecture, kit facts); at 25 C about 0.894 V;
    # at 2 mA, VT ln 2 = 18 mV more.
    vbe1 = 0.894
    vbe2 = vbe1 + 0.0257 * 0.693
    hand = 3.3 - vbe1 - vbe2 - (1.5 - vbe2)
    _, figs = dc_run
    assert figs["vce_tail_v"] == pytest.approx(hand, abs=0.04)


def test_tail_vce_is_its_collector_less_its_emitter(dc_run):
    # The same figure from the bench's own waveform file, by node names.
    tmp, figs = dc_run
    lines = (tmp / "run/tran.txt").read_text().split("\n")
    names = lines[0].split()
    last = [float(x) for x in lines[-2].split()]
    v = dict(zip(names, last))
    assert figs["vce_tail_v"] == pytest.approx(v["v(xdut.nt)"] - v["v(xdut.ne)"], abs=2e-3)


def test_every_role_is_reported(dc_run):
    _, figs = dc_run
    for key in ["vce_max_v", "veb_rev_max_v", "vce_data_v", "vce_hold_v", "vce_clock_v",
                "vce_tail_v", "vce_follower_v"]:
        assert key in figs
    assert figs["vce_max_v"] == max(v for k, v in figs.items() if k.startswith("vce_") and k != "vce_max_v")


def test_vbias_equals_the_fixture_of_the_configuration():
    bench = (ROOT / "benches/headroom.tcl").read_text()
    config = (ROOT / "signoff/itrim.toml").read_text()
    vb_bench = float(re.search(r"^set vbias (\S+)$", bench, re.M)[1])
    vb_config = float(re.search(r'^fixture = "\S+ VBIAS VEE (\S+)"$', config, re.M)[1])
    assert vb_bench == vb_config


def test_missing_netlist_fails(tmp_path):
    proc = run_bench(tmp_path, tmp_path / "absent.spice")
    assert proc.returncode != 0 and "vce_max_v" not in proc.stdout


def test_emitter_net_without_a_role_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(SCHEMATIC.read_text().replace("XQ7 nt VBIAS ne VEE", "XQ7 nt VBIAS nx VEE")
                   .replace("XRE ne VEE", "XRE nx VEE"))
    proc = run_bench(tmp_path, bad)
    assert proc.returncode != 0 and "no role" in proc.stderr


def fake_ngspice(tmp_path, body):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return bindir


@pytest.mark.parametrize("body", [
    "exit 0",                                            # no waveform file at all
    "exit 1",                                            # the simulator fails
    "printf 'time v(vcc)\\n0 3.3\\n' > tran.txt",         # vectors missing
    "printf 'time v(vcc)\\n0 abc\\n' > tran.txt",         # garbled number
])
def test_missing_or_garbled_simulator_output_fails(tmp_path, body):
    proc = run_bench(tmp_path, SCHEMATIC, path=fake_ngspice(tmp_path, body))
    assert proc.returncode != 0 and "vce_max_v" not in proc.stdout
