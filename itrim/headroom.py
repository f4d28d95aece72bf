"""Headroom figures of the HBTs of the cells, from ngspice runs."""
import argparse
import math
import sys
from dataclasses import dataclass


class HeadroomError(Exception):
    """The inputs cannot give a figure."""


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    c: str
    b: str
    e: str


# INPUTS

def parse_devices(text):
    """Devices from lines of instance, role, collector, base and emitter vector names."""
    devices = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise HeadroomError(f"devices line {n}: want 5 fields, got {len(fields)}: {line!r}")
        devices.append(Device(*fields))
    if not devices:
        raise HeadroomError("no devices")
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise HeadroomError("a device is listed twice")
    return devices


def parse_wrdata(text):
    """Vector names and columns of a wrdata file written with wr_vecnames set."""
    lines = [l for l in text.splitlines() if l.strip()]
    if len(lines) < 2:
        raise HeadroomError("simulator output has no data rows")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise HeadroomError("simulator output names a vector twice")
    columns = {name: [] for name in names}
    for n, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise HeadroomError(f"simulator output line {n}: {len(fields)} values for {len(names)} names")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise HeadroomError(f"simulator output line {n}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise HeadroomError(f"simulator output line {n}: {name} is {field}")
            columns[name].append(value)
    return names, columns


# FIGURES

def figures(devices, columns):
    """Worst figures over devices and points, with the device that set each."""
    def col(name):
        if name not in columns:
            raise HeadroomError(f"simulator output lacks vector {name}")
        return columns[name]

    out, worst = {}, {}

    def keep(key, value, device):
        if key not in out or value > out[key]:
            out[key] = value
            worst[key] = device.name

    for d in devices:
        vc, vb, ve = col(d.c), col(d.b), col(d.e)
        vce = max(c - e for c, e in zip(vc, ve))
        veb = max(e - b for b, e in zip(vb, ve))
        keep("vce_max_v", vce, d)
        keep(f"vce_{d.role}_v", vce, d)
        keep("veb_rev_max_v", max(veb, 0.0), d)
    return out, worst


def merge(results):
    """The worst of several (figures, worst) pairs, figure by figure."""
    out, worst = {}, {}
    for figs, names in results:
        for key, value in figs.items():
            if key not in out or value > out[key]:
                out[key] = value
                worst[key] = names[key]
    return out, worst


def cell_figures(devices, data_texts):
    if not data_texts:
        raise HeadroomError("no data file")
    return merge(figures(devices, parse_wrdata(text)[1]) for text in data_texts)


# Signoff's limits read the figures by these names.
def report(figs, worst, prefix=""):
    lines = []
    for key in ["vce_max_v", "veb_rev_max_v"] + sorted(k for k in figs if k not in ("vce_max_v", "veb_rev_max_v")):
        lines.append(f"{prefix}{key} = {figs[key]:.4f}")
        lines.append(f"# {prefix}{key} set by {worst[key]}")
    return "\n".join(lines)


def run(cases):
    """Report over (cell, devices text, [data texts]) cases, all cells and then each."""
    if not cases:
        raise HeadroomError("no cell")
    cells = [c for c, _, _ in cases]
    if len(set(cells)) != len(cells):
        raise HeadroomError("a cell is given twice")
    per_cell = []
    for cell, devices_text, data_texts in cases:
        figs, worst = cell_figures(parse_devices(devices_text), data_texts)
        per_cell.append((cell, figs, {k: f"{cell} {v}" for k, v in worst.items()}))
    total = merge((figs, worst) for _, figs, worst in per_cell)
    parts = [report(*total)] + [report(figs, worst, f"{cell}_") for cell, figs, worst in per_cell]
    return "\n".join(parts)


# COMMAND LINE

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--case", nargs="+", action="append", required=True,
                    metavar="CELL DEVICES DATA", help="a cell, its device list and its data files")
    args = ap.parse_args(argv)
    try:
        cases = []
        for case in args.case:
            if len(case) < 3:
                raise HeadroomError(f"--case {' '.join(case)}: want a cell, a device list and data files")
            cell, devices, *data = case
            with open(devices) as f:
                devices_text = f.read()
            texts = []
            for path in data:
                with open(path) as f:
                    texts.append(f.read())
            cases.append((cell, devices_text, texts))
        text = run(cases)
    except (OSError, HeadroomError) as err:
        print(f"headroom: {err}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
