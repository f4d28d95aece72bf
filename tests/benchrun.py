"""Running the project's Tcl benches as signoff runs them, for the bench tests."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"


def typical_header(tmp):
    """The tt models at 25 C, as signoff's header gives them to a bench."""
    path = tmp / "header.spice"
    path.write_text(f"* tt\n.lib {MODELS}/cornerRES.lib res_typ\n.lib {MODELS}/cornerHBT.lib hbt_typ\n"
                    ".temp 25\n.param vdd=3.3\n")
    return path


def run(args, tmp, net, head, vdd="3.3", temp=None, path=None, extra=None, timeout=900):
    """Run `tclsh ARGS` from the project's root with signoff's environment."""
    tmp.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_HEADER=str(head), SIGNOFF_NETLIST=str(net),
               SIGNOFF_DIR=str(tmp / "run"), SIGNOFF_VDD=str(vdd))
    if temp is not None:
        env["SIGNOFF_TEMP"] = str(temp)
    env.update(extra or {})
    if path:
        env["PATH"] = f"{path}:{env['PATH']}"
    return subprocess.run(["tclsh", *args], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=timeout)


def figures(out):
    """The `name = number` lines that signoff judges."""
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


# Bodies of a fake ngspice that a bench with a temperature probe must refuse
BROKEN_SIMULATORS = [
    "exit 1",                                          # simulator fails
    "echo 'Error: no such vector' ; exit 0",           # error reported, exit 0
    "echo 'v(probe) = 2.5x' ; exit 0",                 # garbled output
    "exit 0",                                          # no output
    "sed -n 's/^print \\(.*\\)$/\\1 = nan/p' \"$2\"",  # every value nan
    "sed -n 's/^print \\(.*\\)$/\\1 = 1/p' \"$2\"",    # every value 1, so the probe reads 1 C
]


def fake_ngspice(tmp, body):
    """A folder holding an executable `ngspice` that runs BODY as a shell script."""
    folder = tmp / "bin"
    folder.mkdir()
    exe = folder / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(0o755)
    return folder
