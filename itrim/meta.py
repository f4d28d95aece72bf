"""Setup, hold and the metastability constants of a flip-flop from the meta bench's runs."""
import argparse
import json
import math
import sys

from itrim import char
from itrim.char import CharError, bisect, edge, pair, vector
from itrim.speed import SpeedError, interpolate, worst


class MetaError(CharError):
    """The runs cannot give a figure."""


# Least points of a straight fit
FIT_POINTS = 4
GROWTH_POINTS = 8


# RUNS

def side(cols, spec):
    """Side on which the output pair ends: {"out": [p, n], "at": t, "least": volts}."""
    t = vector(cols, "time")
    p, n = pair(cols, *spec["out"])
    d = interpolate(t, p, spec["at"]) - interpolate(t, n, spec["at"])
    if abs(d) < spec["least"]:
        raise MetaError(f"the output pair is {d * 1e3:.3f} mV apart at {spec['at']:g} s: undecided")
    return {"side": 1 if d > 0 else -1, "diff": d}


def resolve(cols, spec):
    """Delay from the reference pair's rising crossing to the last time the output pair
    passes half its final difference, and the side it ends on:
    {"ref": [p, n], "from": t, "out": [p, n], "to": t, "least": volts}. The delay is None
    where the output pair never comes within half its final difference after the edge."""
    t = vector(cols, "time")
    t0, t1 = spec["from"], spec["to"]
    tc = edge(t, pair(cols, *spec["ref"]), t0, t1, 1)
    p, n = pair(cols, *spec["out"])
    end = interpolate(t, p, t1) - interpolate(t, n, t1)
    if abs(end) < spec["least"]:
        raise MetaError(f"the output pair is {end * 1e3:.3f} mV apart at {t1:g} s: undecided")
    half = end / 2
    last = None
    # the last sample at or short of half, after the clock edge
    for i in range(len(t)):
        if tc <= t[i] <= t1 and (p[i] - n[i] - half) * end <= 0:
            last = i
    if last is None:
        # Far from the balance on the late side the output only dips, and has no such time.
        return {"delay": None, "side": 1 if end > 0 else -1}
    if t[last] >= t1 or last + 1 >= len(t):
        raise MetaError("the output pair passes half its final difference only at the end of the run")
    a = p[last] - n[last] - half
    b = p[last + 1] - n[last + 1] - half
    th = t[last] + (t[last + 1] - t[last]) * a / (a - b) if a != b else t[last]
    return {"delay": th - tc, "side": 1 if end > 0 else -1}


def line(xs, ys):
    """Least-squares (intercept, slope, largest residual) of ys against xs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MetaError("a line needs two points or more")
    mx = sum(xs) / len(xs)
    my = sum(ys) / len(ys)
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise MetaError("the points share one abscissa")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    a = my - slope * mx
    return a, slope, max(abs(y - a - slope * x) for x, y in zip(xs, ys))


def growth(cols, spec):
    """Time constant of the exponential growth of the pair's difference between lo and hi
    volts, after `from`: {"out": [p, n], "from": t, "lo": volts, "hi": volts, "bend": ln}.
    The fit of ln|difference| against time must stay within `bend` of a line."""
    t = vector(cols, "time")
    p, n = pair(cols, *spec["out"])
    lo, hi = spec["lo"], spec["hi"]
    if not 0 < lo < hi:
        raise MetaError(f"the growth window {lo:g} to {hi:g} V is empty")
    idx = [i for i in range(len(t)) if t[i] >= spec["from"]]
    if not idx:
        raise MetaError(f"the run ends before {spec['from']:g} s")
    d = [p[i] - n[i] for i in idx]
    if abs(d[0]) >= lo:
        raise MetaError(f"the pair starts {abs(d[0]) * 1e3:.3f} mV apart, not under the window's {lo * 1e3:g} mV")
    first = next((k for k, v in enumerate(d) if abs(v) >= lo), None)
    if first is None:
        raise MetaError(f"the pair never grows to {lo * 1e3:g} mV")
    stop = next((k for k in range(first, len(d)) if abs(d[k]) >= hi), None)
    if stop is None:
        raise MetaError(f"the pair never grows to {hi * 1e3:g} mV")
    window = list(range(first, stop + 1))
    sign = 1 if d[first] > 0 else -1
    if any(d[k] * sign <= 0 for k in window):
        raise MetaError("the pair changes sign inside the growth window")
    if len(window) < GROWTH_POINTS:
        raise MetaError(f"{len(window)} points in the growth window, fewer than {GROWTH_POINTS}")
    xs = [t[idx[k]] for k in window]
    ys = [math.log(abs(d[k])) for k in window]
    _, slope, bend = line(xs, ys)
    if slope <= 0:
        raise MetaError("the pair does not grow")
    if bend > spec["bend"]:
        raise MetaError(f"ln of the difference bends by {bend:.3f} from a line, over {spec['bend']:g}")
    return {"tau": 1 / slope, "sign": sign, "points": len(window), "from": xs[0], "to": xs[-1]}


COMMANDS = {"side": side, "resolve": resolve, "growth": growth}


def run_all(cmd, items):
    return char.run_all(cmd, items, COMMANDS)


# FIGURES

def constraints(chains):
    """setup_ps and hold_ps lines: the least passing offset of each search (itrim.char.bisect),
    the greater of the two data edges."""
    found = {}
    for ch in chains:
        try:
            lo_pass, _ = bisect([(float(x), bool(ok)) for x, ok in ch["tried"]])
        except CharError as err:
            raise MetaError(f"{ch['type']} of D {edge_name(ch['dsense'])}: {err}") from None
        key = (ch["type"], ch["dsense"])
        if key in found:
            raise MetaError(f"two searches of {ch['type']} for D {edge_name(ch['dsense'])}")
        found[key] = lo_pass
    lines = []
    for ctype in ("setup", "hold"):
        for s in (1, -1):
            if (ctype, s) not in found:
                raise MetaError(f"no {ctype} search for D {edge_name(s)}")
        named = [(f"D {edge_name(s)}", found[(ctype, s)]) for s in (1, -1)]
        for name, v in named:
            lines.append(f"# {ctype} {name}: {v:.4f} ps")
        lines.append(f"{ctype}_ps = {pick(named)[1]:.4f}")
    return lines


def balance(tried):
    """(middle, width) of the bracket that the balance search's runs [(offset, took the new
    value)] leave, checked by itrim.char.bisect: the new value above one boundary, the old
    below it."""
    try:
        lo_pass, hi_fail = bisect([(float(x), bool(ok)) for x, ok in tried])
    except CharError as err:
        raise MetaError(f"balance: {err}") from None
    return (lo_pass + hi_fail) / 2, lo_pass - hi_fail


def edge_name(dsense):
    return "rising" if dsense > 0 else "falling"


def pick(named):
    """(name, value) of the greatest value, the first on a tie."""
    try:
        return worst(named)
    except SpeedError as err:
        raise MetaError(str(err)) from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cmd", choices=sorted(COMMANDS) + ["balance", "constraints", "fit", "grown"])
    ap.add_argument("path", help="JSON input")
    a = ap.parse_args(argv)
    try:
        with open(a.path) as f:
            data = json.load(f)
        if a.cmd == "constraints":
            print("\n".join(constraints(data)))
        elif a.cmd == "fit":
            print("\n".join(fit_lines(data)))
        elif a.cmd == "balance":
            print("%.17g %.6g" % balance(data))
        elif a.cmd == "grown":
            print("\n".join(growth_lines(data)[0]))
        else:
            print(json.dumps(run_all(a.cmd, data)))
    except OSError as err:
        print(f"meta {a.cmd}: cannot read {a.path}: {err.strerror}", file=sys.stderr)
        return 1
    except json.JSONDecodeError as err:
        print(f"meta {a.cmd}: {a.path} is not JSON: {err}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, ValueError) as err:
        print(f"meta {a.cmd}: malformed input: {type(err).__name__} {err}", file=sys.stderr)
        return 1
    except CharError as err:
        print(f"meta {a.cmd}: {err}", file=sys.stderr)
        return 1
    return 0


# Each decade's slope must lie within this share of the window's fitted slope.
STRAIGHT = 0.05


def straight(points):
    """(tau, intercept) of delay = intercept - tau ln(offset) over points [(offset, delay)],
    or None where a decade's slope strays more than STRAIGHT from the fitted one."""
    xs = [math.log(o) for o, _ in points]
    ys = [d for _, d in points]
    a, slope, _ = line(xs, ys)
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        local = (y1 - y0) / (x1 - x0)
        if abs(local - slope) > STRAIGHT * abs(slope):
            return None
    return -slope, a


def fit(points):
    """Fit of one side's sweep [(offset s, delay s or None)]: the deepest FIT_POINTS
    offsets must lie on a line, and the window grows towards larger offsets while every
    decade's slope stays within STRAIGHT of the fit. Returns {"tau", "window", "points"}."""
    if len({o for o, _ in points}) != len(points):
        raise MetaError("an offset is swept twice")
    if any(not o > 0 for o, _ in points):
        raise MetaError("offsets must be positive")
    deep = sorted(points)
    defined = []
    for o, d in deep:
        if d is None:
            break
        defined.append((o, d))
    if len(defined) < FIT_POINTS:
        raise MetaError(f"{len(defined)} resolved offsets from the deepest on, fewer than {FIT_POINTS}")
    n = FIT_POINTS
    best = straight(defined[:n])
    if best is None:
        raise MetaError(f"the deepest {n} offsets do not lie on a line")
    while n < len(defined):
        wider = straight(defined[:n + 1])
        if wider is None:
            break
        best = wider
        n += 1
    tau, intercept = best
    if not tau > 0:
        raise MetaError("the delay does not grow as the offset shrinks")
    return {"tau": tau, "intercept": intercept, "window": [defined[n - 1][0], defined[0][0]],
            "points": defined[:n]}


def sweep_series(data):
    """{(dsense, side): [(offset, delay)]} of the sweep runs, each checked to end on its own
    side of the balance: {"runs": [{"dsense", "side", "offset"}], "delays": [{"delay", "side"}]}."""
    runs, delays = data["runs"], data["delays"]
    if len(runs) != len(delays) or not runs:
        raise MetaError(f"{len(runs)} sweep runs against {len(delays)} delays")
    series = {}
    for run, d in zip(runs, delays):
        if d["side"] != run["dsense"] * run["side"]:
            raise MetaError(f"D {edge_name(run['dsense'])} {run['offset']:g} s {side_name(run['side'])}: "
                            "the flip-flop ends on the other side of the balance")
        series.setdefault((run["dsense"], run["side"]), []).append((float(run["offset"]), d["delay"]))
    return series


def fit_lines(data):
    """tau_ps, tau_growth_ps and tau_ratio from the sweep and growth runs:
    {"runs": [{"dsense", "side", "offset"}], "delays": [{"delay", "side"}], "growth": [{"tau", "sign"}]}."""
    series = sweep_series(data)
    lines = []
    edges = []
    for dsense in (1, -1):
        sides = []
        for s in (1, -1):
            if (dsense, s) not in series:
                raise MetaError(f"no sweep of D {edge_name(dsense)} {side_name(s)}")
            pts = series[(dsense, s)]
            name = f"D {edge_name(dsense)} {side_name(s)}"
            for o, d in sorted(pts, reverse=True):
                lines.append(f"# {name} {o:g} s: " + ("not within half its swing" if d is None else f"{d * 1e12:.4f} ps"))
            try:
                f = fit(pts)
            except MetaError as err:
                raise MetaError(f"{name}: {err}") from None
            lines.append(f"# {name}: tau {f['tau'] * 1e12:.4f} ps over {f['window'][0]:g} to {f['window'][1]:g} s "
                         f"({len(f['points'])} points)")
            sides.append((name, f["tau"]))
        edges.append(pick(sides))
    worst_name, tau = pick(edges)
    lines.append(f"# worst: {worst_name}")
    lines.append(f"tau_ps = {tau * 1e12:.4f}")
    grown, tau_growth = growth_lines(data["growth"])
    lines += grown
    lines.append(f"tau_ratio = {tau / tau_growth:.4f}")
    return lines


def growth_lines(runs):
    """Lines of each growth run and tau_growth_ps, the greater of the two signs, and that value."""
    lines, grown = [], []
    for g in runs:
        name = f"master {'positive' if g['sign'] > 0 else 'negative'}"
        lines.append(f"# growth, {name}: {g['tau'] * 1e12:.4f} ps over {g['from'] * 1e12:.2f} to "
                     f"{g['to'] * 1e12:.2f} ps ({g['points']} points)")
        grown.append((name, g["tau"]))
    if sorted(g[0] for g in grown) != ["master negative", "master positive"]:
        raise MetaError("the growth needs one run of each sign")
    _, tau_growth = pick(grown)
    lines.append(f"tau_growth_ps = {tau_growth * 1e12:.4f}")
    return lines, tau_growth


def side_name(side):
    return "early" if side > 0 else "late"


if __name__ == "__main__":
    sys.exit(main())
