"""Headroom figures of the HBTs of a cell, from an ngspice transient.

The bench (benches/headroom.tcl) writes two files:
  devices.tsv  one line a DUT HBT: instance, role, collector, base and emitter vector names
  tran.txt     ngspice `wrdata` output with `wr_singlescale` and `wr_vecnames` set:
               a header line of vector names, then one row of numbers a time point.

This module picks the worst values over every device and time point and prints them as
`name = value` lines, the contract with signoff's spec rows:
  vce_max_v        highest collector-emitter voltage of any device
  veb_rev_max_v    largest reverse emitter-base voltage (emitter above base), 0 if none
  vce_<role>_v     highest collector-emitter voltage of the devices of one role
Any missing or unreadable input raises HeadroomError; the command exits 1.
"""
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


def parse_devices(text):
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
    """Returns (names, columns): columns[name] is the list of values over time."""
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


def figures(devices, columns):
    """Worst values over devices and time. Returns (figures, worst) where figures maps the
    printed names to values and worst maps each figure to the device that set it."""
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


def report(figs, worst):
    lines = []
    for key in ["vce_max_v", "veb_rev_max_v"] + sorted(k for k in figs if k not in ("vce_max_v", "veb_rev_max_v")):
        lines.append(f"{key} = {figs[key]:.4f}")
        lines.append(f"# {key} set by {worst[key]}")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--devices", required=True)
    ap.add_argument("--data", required=True)
    args = ap.parse_args(argv)
    try:
        with open(args.devices) as f:
            devices = parse_devices(f.read())
        with open(args.data) as f:
            _, columns = parse_wrdata(f.read())
        figs, worst = figures(devices, columns)
    except (OSError, HeadroomError) as err:
        print(f"headroom: {err}", file=sys.stderr)
        return 1
    print(report(figs, worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
