"""Speed figures of the cells from ngspice transients: delays, swing, currents and the divider."""
import argparse
import math
import sys

from itrim.headroom import HeadroomError, parse_wrdata as parse_table


class SpeedError(Exception):
    """The inputs cannot give a figure."""


def parse_wrdata(text):
    """Columns of a transient's wrdata file, time first and never running backwards."""
    lines = [l for l in text.splitlines() if l.strip()]
    if len(lines) < 3:
        raise SpeedError("simulator output has fewer than two data rows")
    if lines[0].split()[0] != "time":
        raise SpeedError(f"simulator output does not start with a time column: {lines[0][:60]!r}")
    try:
        _, columns = parse_table(text)
    except HeadroomError as err:
        raise SpeedError(str(err)) from None
    t = columns["time"]
    if any(b < a for a, b in zip(t, t[1:])):
        raise SpeedError("simulator output's time runs backwards")

    # ngspice can write two points at one printed time (steps of a few 1e-18 s at a
    # breakpoint, printed to nine digits). The later one is kept.
    keep = [i for i in range(len(t)) if i + 1 == len(t) or t[i + 1] != t[i]]
    if len(keep) < len(t):
        columns = {name: [col[i] for i in keep] for name, col in columns.items()}
    if len(keep) < 2:
        raise SpeedError("simulator output has fewer than two distinct times")
    return columns


def column(columns, name):
    if name not in columns:
        raise SpeedError(f"simulator output lacks vector {name}")
    return columns[name]


def crossings(t, p, n, t0, t1):
    """(time, sense) of each zero crossing of p - n in [t0, t1), sense +1 where p rises."""
    if t1 <= t0:
        raise SpeedError(f"empty window {t0:g} to {t1:g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise SpeedError(f"window {t0:g} to {t1:g} s is outside the simulated {t[0]:g} to {t[-1]:g} s")
    d = [a - b for a, b in zip(p, n)]
    out = []
    j = None  # the last point with a nonzero difference
    for i in range(len(t)):
        if d[i] == 0:
            continue
        if j is not None and (d[i] > 0) != (d[j] > 0):
            # points exactly at zero count once, with the sense around them
            if i - j > 1:
                tc = t[j + 1]  # the first of the points at zero between them
            else:
                tc = t[j] + (t[i] - t[j]) * d[j] / (d[j] - d[i])
            if t0 <= tc < t1:
                out.append((tc, 1 if d[i] > 0 else -1))
        j = i
    return out


def delays(t, ref, out, t0, t1, sense):
    """(reference time, delay, output sense) from each reference crossing in [t0, t1)."""
    if t1 <= t0:
        raise SpeedError(f"empty window {t0:g} to {t1:g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise SpeedError(f"window {t0:g} to {t1:g} s is outside the simulated {t[0]:g} to {t[-1]:g} s")
    refs = [c for c in crossings(t, *ref, t0, t[-1]) if sense == 0 or c[1] == sense]
    outs = crossings(t, *out, t0, t[-1])
    inside = [r for r in refs if r[0] < t1]
    if not inside:
        raise SpeedError(f"no reference crossing between {t0:g} and {t1:g} s")

    # The output must cross before the next reference crossing of that sense, or before
    # the end of the run for the last one. An output that does not switch is an error.
    result = []
    for k, (tr, _) in enumerate(inside):
        nxt = refs[k + 1][0] if k + 1 < len(refs) else t[-1]
        after = [o for o in outs if tr <= o[0] < nxt]
        if not after:
            raise SpeedError(f"the output does not cross after the reference crossing at {tr:g} s")
        to, so = after[0]
        result.append((tr, to - tr, so))
    return result


def worst(values):
    """The (name, value) pair of greatest value, the first on a tie."""
    values = list(values)
    if not values:
        raise SpeedError("nothing to pick a worst from")
    best = values[0]
    for v in values[1:]:
        if v[1] > best[1]:
            best = v
    return best


def delay_figures(t, ref, outs, t0, t1, sense, worst_name):
    """NAME_rise and NAME_fall of each (name, (p, n)) output, and worst_name, in seconds."""
    figs = {}
    for name, pair in outs:
        ds = delays(t, ref, pair, t0, t1, sense)
        for label, s in (("rise", 1), ("fall", -1)):
            own = [d for _, d, so in ds if so == s]
            if not own:
                raise SpeedError(f"output {name} has no {label} crossing in the window")
            figs[f"{name}_{label}"] = max(own)
    figs[worst_name] = worst(figs.items())[1]
    return figs


def level_swing(t, v, ref, t0, t1, sense, before):
    """Swing of v sampled `before` seconds ahead of each reference crossing in [t0, t1)."""
    if before < 0:
        raise SpeedError(f"a sample must lie before its crossing: {before:g} s")
    samples = []
    for tc, s in crossings(t, *ref, t0, t1):
        if sense == 0 or s == sense:
            samples.append(interpolate(t, v, tc - before))
    if len(samples) < 2:
        raise SpeedError("fewer than two samples for a swing")

    # least high sample less greatest low sample, split at the mean
    mid = sum(samples) / len(samples)
    high = [s for s in samples if s > mid]
    low = [s for s in samples if s <= mid]
    if not high or not low:
        raise SpeedError("the sampled vector never changes: no swing")
    return min(high) - max(low)


def interpolate(t, v, tc):
    if not t[0] <= tc <= t[-1]:
        raise SpeedError(f"time {tc:g} s is outside the simulated {t[0]:g} to {t[-1]:g} s")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tc:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (tc - t[lo]) / (t[hi] - t[lo])


def mean(t, v, t0, t1):
    """Time average of v over [t0, t1], trapezoidal on the simulator's points."""
    if t1 <= t0:
        raise SpeedError(f"empty window {t0:g} to {t1:g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise SpeedError(f"window {t0:g} to {t1:g} s is outside the simulated {t[0]:g} to {t[-1]:g} s")
    pts = [(t0, interpolate(t, v, t0))]
    pts += [(a, b) for a, b in zip(t, v) if t0 < a < t1]
    pts.append((t1, interpolate(t, v, t1)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def divides(t, clock, out, single, t0, period, periods, dc_swing, fraction):
    """(verdict, clock periods, output periods, least single-ended swing) of a divider."""
    if periods < 2 or periods % 2:
        raise SpeedError(f"the counted window must hold an even number of clock periods: {periods}")
    if not 0 < fraction <= 1:
        raise SpeedError(f"the swing fraction must lie in (0, 1]: {fraction}")
    if not dc_swing > 0:
        raise SpeedError(f"the DC swing must be positive: {dc_swing}")
    t1 = t0 + periods * period
    n_clock = sum(1 for _, s in crossings(t, *clock, t0, t1) if s > 0)
    if n_clock != periods:
        raise SpeedError(f"the clock crosses upward {n_clock} times in a window of {periods} periods")

    # one output period for two clock periods, and enough single-ended swing
    n_out = sum(1 for _, s in crossings(t, *out, t0, t1) if s > 0)
    swings = []
    for v in single:
        inside = [x for a, x in zip(t, v) if t0 <= a < t1]
        if not inside:
            raise SpeedError("no simulated point in the counted window")
        swings.append(max(inside) - min(inside))
    swing = min(swings)
    ok = 2 * n_out == periods and swing >= fraction * dc_swing
    return ok, n_clock, n_out, swing


def highest(tried):
    """Highest tried value at and below which every (value, passed) pair passed, or None."""
    seen = {}
    for value, passed in tried:
        if value in seen and seen[value] != passed:
            raise SpeedError(f"{value:g} was tried twice with two verdicts")
        seen[value] = passed
    if not seen:
        raise SpeedError("nothing was tried")
    best = None
    for value in sorted(seen):
        if not seen[value]:
            break
        best = value
    return best


# COMMAND LINE
# Signoff's limits read the printed figures by name.

def load(path):
    try:
        with open(path) as f:
            return parse_wrdata(f.read())
    except OSError as err:
        raise SpeedError(f"cannot read {path}: {err.strerror}") from None


def pair(columns, names):
    return column(columns, names[0]), column(columns, names[1])


def cmd_delay(a):
    cols = load(a.file)
    t = cols["time"]
    sense = {"rise": 1, "fall": -1, "both": 0}[a.sense]
    outs = [(o[0], pair(cols, o[1:])) for o in a.out]
    figs = delay_figures(t, pair(cols, a.ref), outs, a.t0, a.t1, sense, a.worst)
    lines = [f"{a.prefix}{k}_ps = {v * 1e12:.3f}" for k, v in figs.items() if k != a.worst]
    lines.append(f"{a.worst}_ps = {figs[a.worst] * 1e12:.3f}")
    return lines


def cmd_level(a):
    cols = load(a.file)
    t = cols["time"]
    sense = {"rise": 1, "fall": -1, "both": 0}[a.sense]
    swing = level_swing(t, column(cols, a.vec), pair(cols, a.ref), a.t0, a.t1, sense, a.before)
    return [f"{a.name} = {swing * a.scale:.3f}"]


def cmd_mean(a):
    cols = load(a.file)
    t = cols["time"]
    values = [(v, mean(t, column(cols, v), a.t0, a.t1) * a.scale) for v in a.vec]
    lines = [f"# mean of {v} = {x:.4f}" for v, x in values]
    name, value = worst(values)
    lines.append(f"# {a.name} set by {name}")
    lines.append(f"{a.name} = {value:.4f}")
    return lines


def cmd_divides(a):
    cols = load(a.file)
    t = cols["time"]
    ok, n_clock, n_out, swing = divides(t, pair(cols, a.clock), pair(cols, a.out),
                                        [column(cols, v) for v in a.single], a.t0, a.period,
                                        a.periods, a.dc_swing, a.fraction)
    return [f"divides = {int(ok)}", f"clock_periods = {n_clock}", f"output_periods = {n_out}",
            f"swing_mv = {swing * 1e3:.3f}"]


def cmd_highest(a):
    tried = []
    for item in a.tried:
        value, _, verdict = item.partition(":")
        try:
            x = float(value)
        except ValueError:
            raise SpeedError(f"not a number: {item!r}") from None
        if verdict not in ("0", "1") or not math.isfinite(x):
            raise SpeedError(f"want VALUE:0 or VALUE:1, got {item!r}")
        tried.append((x, verdict == "1"))
    best = highest(tried)
    if best is None:
        return [f"# the lowest tried value, {min(x for x, _ in tried):g}, failed", f"{a.name} = 0"]
    return [f"{a.name} = {best:g}"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)

    # file and window, times in seconds
    window = argparse.ArgumentParser(add_help=False)
    window.add_argument("file")
    window.add_argument("--from", dest="t0", type=float, required=True)
    window.add_argument("--to", dest="t1", type=float, required=True)

    p = sub.add_parser("delay", parents=[window])
    p.add_argument("--ref", nargs=2, required=True, metavar=("P", "N"))
    p.add_argument("--sense", choices=["rise", "fall", "both"], required=True)
    p.add_argument("--out", nargs=3, action="append", required=True, metavar=("NAME", "P", "N"))
    p.add_argument("--prefix", default="")
    p.add_argument("--worst", required=True)
    p.set_defaults(run=cmd_delay)

    p = sub.add_parser("level", parents=[window])
    p.add_argument("--ref", nargs=2, required=True, metavar=("P", "N"))
    p.add_argument("--sense", choices=["rise", "fall", "both"], required=True)
    p.add_argument("--before", type=float, required=True)
    p.add_argument("--vec", required=True)
    p.add_argument("--scale", type=float, default=1.0)
    p.add_argument("--name", required=True)
    p.set_defaults(run=cmd_level)

    p = sub.add_parser("mean", parents=[window])
    p.add_argument("--vec", nargs="+", required=True)
    p.add_argument("--scale", type=float, default=1.0)
    p.add_argument("--name", required=True)
    p.set_defaults(run=cmd_mean)

    p = sub.add_parser("divides")
    p.add_argument("file")
    p.add_argument("--from", dest="t0", type=float, required=True)
    p.add_argument("--period", type=float, required=True)
    p.add_argument("--periods", type=int, required=True)
    p.add_argument("--clock", nargs=2, required=True, metavar=("P", "N"))
    p.add_argument("--out", nargs=2, required=True, metavar=("P", "N"))
    p.add_argument("--single", nargs="+", required=True)
    p.add_argument("--dc-swing", type=float, required=True)
    p.add_argument("--fraction", type=float, required=True)
    p.set_defaults(run=cmd_divides)

    p = sub.add_parser("highest")
    p.add_argument("--name", required=True)
    p.add_argument("tried", nargs="+", metavar="VALUE:VERDICT")
    p.set_defaults(run=cmd_highest)

    return dispatch(ap, argv, "speed", SpeedError)


def dispatch(ap, argv, name, errors):
    """Run the parsed command and print its lines. An error of the given kinds is printed as
    "NAME CMD: error" and exits 1."""
    a = ap.parse_args(argv)
    try:
        lines = a.run(a)
    except errors as err:
        print(f"{name} {a.cmd}: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
