import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = CASES / "yosys_dfflibmap.ys"
REGISTER = "tests/cases/yosys_register.v"
LIB_NAME = "lib/itrim_typ_3p30V_25C.lib"
# Another Liberty can stand in for the committed one while it is being written
LIB = Path(os.environ.get("ITRIM_YOSYS_LIB", ROOT / LIB_NAME))
CELL = "itrim_dff"
NOT_MAPPED = "cannot be legalized"
MAPPED = f"mapped 1 $_DFF_P_ cells to \\{CELL} cells"


def group_end(text, brace):
    """Index just past the group whose opening brace is at `brace`."""
    depth = 0
    for i in range(brace, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return i + 1
    raise AssertionError("unbalanced braces in the Liberty")


def cell_span(text, cell):
    m = re.search(rf'\bcell\s*\(\s*"?{cell}"?\s*\)\s*\{{', text)
    assert m, f"{LIB} has no cell {cell}"
    return m.start(), group_end(text, m.end() - 1)


def pin_groups(text, cell):
    """Name, span and direction of each pin group of the cell."""
    start, end = cell_span(text, cell)
    pins = []
    for m in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', text[start:end]):
        lo = start + m.start()
        hi = group_end(text, start + m.end() - 1)
        d = re.search(r"\bdirection\s*:\s*(\w+)", text[lo:hi])
        pins.append((m[1], lo, hi, d[1] if d else None))
    return pins


def extra_inputs(text, cell):
    """Input pins that the cell's ff group does not name."""
    start, end = cell_span(text, cell)
    ff = re.search(r"\bff\s*\([^)]*\)\s*\{([^}]*)\}", text[start:end])
    assert ff, f"{cell} has no ff group"
    named = set(re.findall(r"\b[A-Za-z_]\w*\b", " ".join(re.findall(r'"([^"]*)"', ff[1]))))
    return [name for name, _, _, d in pin_groups(text, cell) if d == "input" and name not in named]


def without_pins(text, cell, names):
    """The Liberty with the named pin groups of the cell taken out, whole lines at a time."""
    for name, lo, hi, _ in reversed(pin_groups(text, cell)):
        if name not in names:
            continue
        line_start = text.rfind("\n", 0, lo) + 1
        if not text[line_start:lo].strip():
            lo = line_start
        if text.startswith("\n", hi):
            hi += 1
        text = text[:lo] + text[hi:]
    return text


def liberty():
    assert LIB.is_file(), f"{LIB} is missing"
    return re.sub(r"/\*.*?\*/", "", LIB.read_text(), flags=re.S)


def yosys(tmp_path, text):
    """Runs the case script from a copy of the tree with `text` as the typical Liberty."""
    assert shutil.which("yosys"), "yosys is not on PATH"
    (tmp_path / "lib").mkdir()
    (tmp_path / LIB_NAME).write_text(text)
    (tmp_path / REGISTER).parent.mkdir(parents=True)
    shutil.copy(ROOT / REGISTER, tmp_path / REGISTER)
    run = subprocess.run(["yosys", "-s", str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


def test_single_ended_register_does_not_map(tmp_path):
    text = liberty()
    cell_span(text, CELL)
    code, log = yosys(tmp_path, text)
    assert code != 0
    assert NOT_MAPPED in log
    assert MAPPED not in log


def test_register_maps_without_the_extra_inputs(tmp_path):
    text = liberty()
    extra = extra_inputs(text, CELL)
    assert {"DN", "CKN"} <= set(extra)
    code, log = yosys(tmp_path, without_pins(text, CELL, extra))
    assert code == 0, log[-2000:]
    assert MAPPED in log


def test_each_extra_input_alone_stops_the_map(tmp_path):
    # Every input outside the ff group counts: DN and CKN, and VBIAS while it is an input pin
    text = liberty()
    extra = extra_inputs(text, CELL)
    assert {"DN", "CKN"} <= set(extra)
    for pin in extra:
        case = tmp_path / pin
        case.mkdir()
        code, log = yosys(case, without_pins(text, CELL, set(extra) - {pin}))
        assert code != 0 and NOT_MAPPED in log, f"{CELL} with only {pin} of {extra} was mapped"
