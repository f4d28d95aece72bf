"""Stored values of the flip-flop at a slow falling clock edge, and the clock edge its Liberty allows."""
import argparse
import sys
from pathlib import Path

from itrim.specify import SpecifyError, number, parse_liberty, units
from itrim.speed import SpeedError, column, dispatch, load


class RaceError(Exception):
    """The inputs cannot give a figure."""


# CLOCK EDGE

def clock_edge(text, cell, pins):
    """The greatest max_transition of the pins, in ps, and the pin that gives it."""
    try:
        library = parse_liberty(text)
        scale = units(library)[0]
    except SpecifyError as err:
        raise RaceError(f"Liberty: {err}") from None
    groups = library.find("cell", cell)
    if len(groups) != 1:
        raise RaceError(f"Liberty: want one cell {cell}, found {len(groups)}")
    found = []
    for pin in pins:
        group = groups[0].find("pin", pin)
        if len(group) != 1:
            raise RaceError(f"Liberty: want one pin {pin} in {cell}, found {len(group)}")
        if "max_transition" not in group[0].simple:
            raise RaceError(f"Liberty: pin {pin} of {cell} has no max_transition")
        try:
            value = number(group[0].simple["max_transition"], f"max_transition of {cell}/{pin}") * scale
        except SpecifyError as err:
            raise RaceError(f"Liberty: {err}") from None
        if value <= 0:
            raise RaceError(f"Liberty: max_transition of {cell}/{pin} is {value:g} ps")
        found.append((value, pin))
    if not found:
        raise RaceError("no pin was named")
    return max(found)


# STORED VALUES

def held(t, p, n, t0, t1, expect):
    """(right, margin) of one held period: the sign of p - n at t1 against expect (+1 or -1),
    and the least of expect * (p - n) over [t0, t1], in V."""
    if expect not in (1, -1):
        raise RaceError(f"expected value {expect!r} is not +1 or -1")
    if t1 <= t0:
        raise RaceError(f"empty window {t0:g} to {t1:g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise RaceError(f"window {t0:g} to {t1:g} s is outside the simulated {t[0]:g} to {t[-1]:g} s")
    inside = [expect * (a - b) for x, a, b in zip(t, p, n) if t0 <= x <= t1]
    if not inside:
        raise RaceError(f"no simulated point in {t0:g} to {t1:g} s")
    last = max(i for i, x in enumerate(t) if x <= t1)
    end = expect * (p[last] - n[last])
    if end == 0:
        raise RaceError(f"the output pair is exactly balanced at {t[last]:g} s: undecided")
    return end > 0, min(inside)


def judge(columns, out, periods):
    """Figures of the held periods, each (t0, t1, expect)."""
    if not periods:
        raise RaceError("no held period was named")
    t = column(columns, "time")
    p, n = column(columns, out[0]), column(columns, out[1])
    results = [held(t, p, n, *period) for period in periods]
    wrong = sum(1 for right, _ in results if not right)
    return {"wrong_values": wrong, "wrong_samples": int(wrong > 0),
            "held_margin_mv": min(margin for _, margin in results) * 1e3}


# COMMAND LINE

def cmd_edge(a):
    try:
        text = Path(a.lib).read_text()
    except OSError as err:
        raise RaceError(f"cannot read {a.lib}: {err.strerror}") from None
    value, pin = clock_edge(text, a.cell, a.pins)
    return [f"# max_transition of {a.cell}/{pin}", f"clock_edge_ps = {value:g}"]


def period(text):
    words = text.split(":")
    if len(words) != 3:
        raise argparse.ArgumentTypeError(f"want T0:T1:EXPECT, got {text!r}")
    try:
        t0, t1, expect = float(words[0]), float(words[1]), int(words[2])
    except ValueError:
        raise argparse.ArgumentTypeError(f"want T0:T1:EXPECT, got {text!r}") from None
    return t0, t1, expect


def cmd_judge(a):
    figures = judge(load(a.file), a.out, a.held)
    return [f"wrong_values = {figures['wrong_values']}", f"wrong_samples = {figures['wrong_samples']}",
            f"held_margin_mv = {figures['held_margin_mv']:.3f}"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)

    p = sub.add_parser("edge")
    p.add_argument("lib")
    p.add_argument("--cell", required=True)
    p.add_argument("--pins", nargs="+", required=True)
    p.set_defaults(run=cmd_edge)

    # times in seconds, expect +1 where P must stay above N
    p = sub.add_parser("judge")
    p.add_argument("file")
    p.add_argument("--out", nargs=2, required=True, metavar=("P", "N"))
    p.add_argument("--held", nargs="+", type=period, required=True, metavar="T0:T1:EXPECT")
    p.set_defaults(run=cmd_judge)

    return dispatch(ap, argv, "race", (RaceError, SpeedError))


if __name__ == "__main__":
    sys.exit(main())
