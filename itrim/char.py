"""Measurements of the characteriser's ngspice runs (char/char.tcl), in seconds, coulombs and joules."""
import argparse
import json
import math
import sys

from itrim.speed import SpeedError, crossings, interpolate, mean, parse_wrdata, worst


class CharError(Exception):
    """A run cannot give a figure."""


def load(path):
    """Columns of one wrdata file."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as err:
        raise CharError(f"cannot read {path}: {err.strerror}") from None
    try:
        return parse_wrdata(text)
    except SpeedError as err:
        raise CharError(f"{path}: {err}") from None


def vector(cols, name):
    if name not in cols:
        raise CharError(f"simulator output lacks vector {name}")
    return cols[name]


def pair(cols, p, n):
    return vector(cols, p), vector(cols, n)


# CROSSINGS AND DELAYS

def edge(t, ref, t0, t1, sense):
    """Time of the one crossing of the pair ref of this sense in [t0, t1)."""
    try:
        found = [tc for tc, s in crossings(t, *ref, t0, t1) if s == sense]
    except SpeedError as err:
        raise CharError(str(err)) from None
    if len(found) != 1:
        raise CharError(f"the input pair crosses {'up' if sense > 0 else 'down'} {len(found)} times "
                        f"between {t0:g} and {t1:g} s, want once")
    return found[0]


def delay(t, ref, out, t0, t1, ref_sense, out_sense):
    """(input crossing, delay) from the input pair's one crossing in [t0, t1) to the output
    pair's one crossing in the same window, which must have out_sense. With a slow input
    edge the output can cross first, so the delay may be negative."""
    tr = edge(t, ref, t0, t1, ref_sense)
    try:
        found = crossings(t, *out, t0, t1)
    except SpeedError as err:
        raise CharError(str(err)) from None
    if not found:
        raise CharError(f"the output pair does not cross between {t0:g} and {t1:g} s")
    if len(found) > 1:
        raise CharError(f"the output pair crosses {len(found)} times between {t0:g} and {t1:g} s, want once")
    to, so = found[0]
    if so != out_sense:
        raise CharError(f"the output pair crosses {'up' if so > 0 else 'down'} at {to:g} s, "
                        f"want {'up' if out_sense > 0 else 'down'}")
    return tr, to - tr


def level_crossing(t, v, level, t0, t1):
    """First time in [t0, t1) at which v passes level."""
    d = [x - level for x in v]
    for i in range(1, len(t)):
        if t[i] <= t0 or t[i - 1] >= t1:
            continue
        if d[i - 1] == 0 and t[i - 1] >= t0:
            return t[i - 1]
        if (d[i - 1] < 0) != (d[i] < 0) or d[i] == 0:
            tc = t[i - 1] + (t[i] - t[i - 1]) * d[i - 1] / (d[i - 1] - d[i]) if d[i] != d[i - 1] else t[i]
            if t0 <= tc < t1:
                return tc
    raise CharError(f"the pin does not pass {level:.4f} V between {t0:g} and {t1:g} s")


def transition(t, v, t0, tr, t1, least_swing):
    """(20 to 80 % time, delay of the 50 % point after tr) of one pin that rests at v(t0)
    before the input crossing tr and settles at v(t1). Its swing must be at least least_swing."""
    v0 = interpolate(t, v, t0)
    v1 = interpolate(t, v, t1)
    if abs(v1 - v0) < least_swing:
        raise CharError(f"the pin moves {abs(v1 - v0) * 1e3:.1f} mV, less than {least_swing * 1e3:.1f} mV")
    # A fast output starts before the input pair crosses, so the search starts at t0.
    t20 = level_crossing(t, v, v0 + 0.2 * (v1 - v0), t0, t1)
    t80 = level_crossing(t, v, v0 + 0.8 * (v1 - v0), t20, t1)
    t50 = level_crossing(t, v, v0 + 0.5 * (v1 - v0), t20, t1)
    return t80 - t20, t50 - tr


def table_point(cols, spec):
    """Delays and transitions of one table run.

    spec: {"ref": [p, n], "events": [[t0, t1, ref_sense], ...],
           "outputs": {pin: [p, n]}, "least_swing": volts, "pins": {pin: vector}}
    For each event and output: the output pair's sense decides rise or fall of the P pin.
    Returns {pin: {"rise": delay, "fall": delay, "rise_tr": s, "fall_tr": s, "se_rise":
    single-ended 50 % delay, ...}} with the N pin entered under its own name too.
    """
    t = vector(cols, "time")
    ref = pair(cols, *spec["ref"])
    out = {}
    for t0, t1, ref_sense in spec["events"]:
        for name, (p, n) in spec["outputs"].items():
            sense = _first_sense(t, cols, p, n, t0, t1)
            tr, d = delay(t, ref, pair(cols, p, n), t0, t1, ref_sense, sense)
            names = spec["pins"][name]
            # The P pin goes the pair's way and the N pin the other.
            for pin, vec, s in ((names[0], p, sense), (names[1], n, -sense)):
                label = "rise" if s > 0 else "fall"
                tr_time, se = transition(t, vector(cols, vec), t0, tr, t1, spec["least_swing"])
                rec = out.setdefault(pin, {})
                if label in rec:
                    raise CharError(f"pin {pin} {label}s twice in one run")
                rec[label] = d
                rec[label + "_tr"] = tr_time
                rec["se_" + label] = se
    return out


def _first_sense(t, cols, p, n, t0, t1):
    try:
        found = crossings(t, *pair(cols, p, n), t0, t1)
    except SpeedError as err:
        raise CharError(str(err)) from None
    if not found:
        raise CharError(f"the output pair {p} {n} does not cross between {t0:g} and {t1:g} s")
    return found[0][1]


# CHARGE, SUPPLY AND ENERGY

def integral(t, v, t0, t1):
    """Trapezoidal integral of v over [t0, t1] on the simulator's points."""
    try:
        return mean(t, v, t0, t1) * (t1 - t0)
    except SpeedError as err:
        raise CharError(str(err)) from None


def charge(t, i, t0, tm, t1):
    """Charge of a pin's edge at tm, over the window [t0, t1]: the pin's current less its
    settled value at t0 before the edge and at t1 after it. An input pair's base current
    starts or stops at the edge, and a single background would count it as charge."""
    if not t0 < tm < t1:
        raise CharError(f"the edge {tm:g} s is not inside its window {t0:g} to {t1:g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise CharError(f"window {t0:g} to {t1:g} s is outside the simulated {t[0]:g} to {t[-1]:g} s")
    i0 = interpolate(t, i, t0)
    i1 = interpolate(t, i, t1)
    return integral(t, i, t0, tm) - i0 * (tm - t0) + integral(t, i, tm, t1) - i1 * (t1 - tm)


def capacitance(charges, swing):
    """Mean |charge| over swing of a pin's edges."""
    if not charges:
        raise CharError("no edge to take a capacitance from")
    if not swing > 0:
        raise CharError(f"the swing must be positive: {swing}")
    return sum(abs(q) for q in charges) / len(charges) / swing


def greatest(named):
    """(name, value) of the greatest value, the first on a tie."""
    try:
        return worst(named)
    except SpeedError as err:
        raise CharError(str(err)) from None


# CONSTRAINTS

def judge(cols, spec):
    """Whether one constraint run stores correctly.

    spec: {"out": [p, n], "from": t, "to": t, "final": +1 or -1, "crossings": 0 or 1,
           "ref_time": t, "ref_delay": s, "pushout": s, "least_swing": volts}
    The output pair must end on the side `final`, cross exactly `crossings` times after
    `from`; with one crossing, no later than ref_time + ref_delay + pushout; with none,
    its difference must keep at least half its settled value.
    """
    t = vector(cols, "time")
    p, n = pair(cols, *spec["out"])
    t0, t1 = spec["from"], spec["to"]
    try:
        found = crossings(t, p, n, t0, t1)
    except SpeedError as err:
        raise CharError(str(err)) from None
    end = interpolate(t, p, t1) - interpolate(t, n, t1)
    if abs(end) < spec["least_swing"]:
        return False, f"the output pair ends {end * 1e3:.1f} mV apart, unsettled"
    if (end > 0) != (spec["final"] > 0):
        return False, "the output pair ends on the wrong side"
    if len(found) != spec["crossings"]:
        return False, f"the output pair crosses {len(found)} times"
    if found:
        d = found[0][0] - spec["ref_time"]
        # The push-out is a time, because a slow clock edge makes the delay itself near zero.
        bound = spec["ref_delay"] + spec["pushout"]
        if d > bound:
            return False, f"delay {d * 1e12:.3f} ps over {bound * 1e12:.3f} ps"
        return True, f"delay {d * 1e12:.3f} ps"
    least = min(abs(a - b) for a, b, x in zip(p, n, t) if t0 <= x <= t1)
    if least < 0.5 * abs(end):
        return False, f"the output pair closes to {least * 1e3:.1f} mV"
    return True, f"closes to {least * 1e3:.1f} mV at least"


def bisect(tried):
    """Least passing offset of (offset, passed) runs, which must pass above a boundary and
    fail below it: (least passing, greatest failing)."""
    if not tried:
        raise CharError("no constraint run")
    seen = {}
    for x, ok in tried:
        if seen.setdefault(x, ok) != ok:
            raise CharError(f"offset {x:g} both passed and failed")
    ordered = sorted(tried)
    passing = [x for x, ok in ordered if ok]
    failing = [x for x, ok in ordered if not ok]
    if not passing:
        raise CharError("no offset stores correctly")
    if not failing:
        raise CharError("no offset fails: the bracket does not hold the boundary")
    lo_pass = min(passing)
    hi_fail = max(failing)
    if hi_fail > lo_pass:
        raise CharError(f"the runs pass at {lo_pass:g} and fail at {hi_fail:g} above it: not one boundary")
    return lo_pass, hi_fail


# COMMAND LINE
# char.tcl writes a JSON list of {"file": wrdata file, "spec": {...}} and each command
# prints a JSON list of results in the same order.

def run_point(cols, spec):
    return table_point(cols, spec)


def run_judge(cols, spec):
    ok, why = judge(cols, spec)
    return {"pass": ok, "why": why}


def run_charge(cols, spec):
    """Charge of each listed pin edge: {pin: [source vector, [[t0, edge, t1], ...]]}."""
    t = vector(cols, "time")
    return {name: [charge(t, vector(cols, vec), *w) for w in windows]
            for name, (vec, windows) in spec["charges"].items()}


def run_supply(cols, spec):
    """Mean of a current over windows {name: [vector, t0, t1]}, and integrals likewise."""
    t = vector(cols, "time")
    out = {"mean": {}, "integral": {}, "swing": {}}
    for name, (vec, t0, t1) in spec.get("mean", {}).items():
        out["mean"][name] = integral(t, vector(cols, vec), t0, t1) / (t1 - t0)
    for name, (vec, t0, t1) in spec.get("integral", {}).items():
        out["integral"][name] = integral(t, vector(cols, vec), t0, t1)
    for name, (vec, t0, t1) in spec.get("swing", {}).items():
        v = vector(cols, vec)
        out["swing"][name] = interpolate(t, v, t1) - interpolate(t, v, t0)
    return out


def run_cross(cols, spec):
    """Delay of the output pair's one crossing in [from, to) after ref_time:
    {"out": [p, n], "from": t, "to": t, "ref_time": t, "sense": +1 or -1}."""
    t = vector(cols, "time")
    try:
        found = crossings(t, *pair(cols, *spec["out"]), spec["from"], spec["to"])
    except SpeedError as err:
        raise CharError(str(err)) from None
    if len(found) != 1:
        raise CharError(f"the output pair crosses {len(found)} times, want once")
    tc, sense = found[0]
    if sense != spec["sense"]:
        raise CharError("the output pair crosses the wrong way")
    if tc <= spec["ref_time"]:
        raise CharError("the output pair crosses before its reference")
    return {"delay": tc - spec["ref_time"]}


COMMANDS = {"point": run_point, "judge": run_judge, "charge": run_charge, "supply": run_supply,
            "cross": run_cross}


def run_all(cmd, items, commands=COMMANDS):
    if not isinstance(items, list) or not items:
        raise CharError("want a non-empty list of runs")
    out = []
    for k, item in enumerate(items):
        try:
            out.append(commands[cmd](load(item["file"]), item["spec"]))
        except (KeyError, TypeError, ValueError) as err:
            raise CharError(f"run {k}: malformed spec: {type(err).__name__} {err}") from None
        except (CharError, SpeedError) as err:
            raise CharError(f"{item.get('file', f'run {k}')}: {err}") from None
    for v in _floats(out):
        if not math.isfinite(v):
            raise CharError("a figure is not finite")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=sorted(COMMANDS))
    ap.add_argument("runs", help="JSON list of {file, spec}")
    a = ap.parse_args(argv)
    try:
        with open(a.runs) as f:
            items = json.load(f)
        out = run_all(a.cmd, items)
    except OSError as err:
        print(f"char {a.cmd}: cannot read {a.runs}: {err.strerror}", file=sys.stderr)
        return 1
    except json.JSONDecodeError as err:
        print(f"char {a.cmd}: {a.runs} is not JSON: {err}", file=sys.stderr)
        return 1
    except CharError as err:
        print(f"char {a.cmd}: {err}", file=sys.stderr)
        return 1
    print(json.dumps(out))
    return 0


def _floats(x):
    if isinstance(x, bool):
        return
    if isinstance(x, (int, float)):
        yield float(x)
    elif isinstance(x, dict):
        for v in x.values():
            yield from _floats(v)
    elif isinstance(x, (list, tuple)):
        for v in x:
            yield from _floats(v)


if __name__ == "__main__":
    sys.exit(main())
