"""Figures of the itrim_bias bench from the operating points that benches/bias.tcl writes."""
import json
import math
import sys

# Decimals of each printed figure
DECIMALS = {
    "tail_ma": 4, "vbias_v": 4, "tail_nx2_ratio": 4, "tail_nx4_ratio": 4,
    "tails_max": 0, "tail_load_pct": 3, "ibase_ua": 3, "vbias_load_mv": 3,
    "tail_min_ma": 4, "tail_max_ma": 4, "tail_supply_pct": 3, "tail_temp_pct": 3, "tail_spread_pct": 3,
    "swing_mv": 2, "swing_min_mv": 2, "swing_max_mv": 2, "swing_spread_pct": 3,
    "vbias_drop_mv": 4, "tail_far_pct": 4,
    "supply_ma": 4, "power_mw": 3,
}

# A point's simulator temperature and supply must match its nominal ones to these.
TEMP_TOL_C = 1e-3
VDD_TOL_V = 1e-6
# The load deck and the grid's own corner point are the same circuit at the same corner.
SAME_REL = 1e-3


class BiasError(Exception):
    """The operating points cannot give a figure."""


def number(record, key, where):
    if key not in record:
        raise BiasError(f"{where} lacks {key}")
    x = record[key]
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise BiasError(f"{where}: {key} is not a finite number: {x!r}")
    return float(x)


def positive(record, key, where):
    x = number(record, key, where)
    if x <= 0:
        raise BiasError(f"{where}: {key} is not positive: {x:g}")
    return x


def records(data, key):
    items = data.get(key)
    if not isinstance(items, list) or not all(isinstance(r, dict) for r in items):
        raise BiasError(f"{key} is not a list of records")
    return items


def record(data, key):
    item = data.get(key)
    if not isinstance(item, dict):
        raise BiasError(f"{key} is not a record")
    return item


def same_point(a, b):
    return abs(a[0] - b[0]) <= VDD_TOL_V and abs(a[1] - b[1]) <= TEMP_TOL_C


def check_seen(seen, vdd, temp, where):
    """The simulator ran at TEMP and VDD."""
    t = number(seen, "temp_seen", where)
    v = number(seen, "vdd_seen", where)
    if abs(t - temp) > TEMP_TOL_C:
        raise BiasError(f"{where} ran at {t:g} C, not {temp:g} C")
    if abs(v - vdd) > VDD_TOL_V:
        raise BiasError(f"{where} ran at vdd {v:g} V, not {vdd:g} V")


def largest_change(values, ref):
    """Largest |value - ref| of VALUES."""
    return max(abs(x - ref) for x in values)


def figures(data):
    """(figures as an ordered dict, comment lines) from the bench's operating points."""
    vdd = number(data, "vdd", "bench")
    temp = number(data, "temp", "bench")
    tails_max = data.get("tails_max")
    if isinstance(tails_max, bool) or not isinstance(tails_max, int) or tails_max < 2:
        raise BiasError(f"tails_max must be a whole number of at least 2: {tails_max!r}")

    # TAILS FED
    check_seen(record(data, "load_seen"), vdd, temp, "the load deck")
    load = {}
    for rec in records(data, "load"):
        n = rec.get("tails")
        if isinstance(n, bool) or not isinstance(n, int):
            raise BiasError(f"a load record's count of tails is not a whole number: {n!r}")
        if n in load:
            raise BiasError(f"the load deck has {n} tails twice")
        load[n] = rec
    if set(load) != set(range(1, tails_max + 1)):
        raise BiasError(f"the load deck must have 1 to {tails_max} tails, has {sorted(load)}")
    one, full = load[1], load[tails_max]
    one_a = positive(one, "tail_a", "1 tail")
    full_a = positive(full, "tail_a", f"{tails_max} tails")

    # GRID
    grid = {}
    for rec in records(data, "grid"):
        where = f"grid point {rec.get('vdd')!r} V {rec.get('temp')!r} C"
        key = (number(rec, "vdd", where), number(rec, "temp", where))
        if any(same_point(key, k) for k in grid):
            raise BiasError(f"{where} is there twice")
        check_seen(rec, *key, where)
        for name in ("tail_a", "nx2_a", "nx4_a", "supply_a"):
            positive(rec, name, where)
        for name in ("vbias_v", "base_a", "q_v", "qn_v"):
            number(rec, name, where)
        grid[key] = rec
    vdds = sorted({k[0] for k in grid})
    temps = sorted({k[1] for k in grid})
    if len(vdds) < 2 or len(temps) < 2 or len(grid) != len(vdds) * len(temps):
        raise BiasError(f"the grid is not a full table of supplies by temperatures: {sorted(grid)}")
    own = [k for k in grid if same_point(k, (vdd, temp))]
    if not own:
        raise BiasError(f"the grid has no point at the corner's {vdd:g} V {temp:g} C")
    corner = grid[own[0]]
    tail_a = corner["tail_a"]
    if abs(full_a / tail_a - 1) > SAME_REL:
        raise BiasError(f"{tails_max} tails give {full_a:g} A in the load deck but {tail_a:g} A at the "
                        "grid's corner point, so one of them did not run at the corner")

    def swing(rec):
        return abs(rec["q_v"] - rec["qn_v"])

    at_temp = [rec["tail_a"] for k, rec in grid.items() if abs(k[1] - temp) <= TEMP_TOL_C]
    at_vdd = [rec["tail_a"] for k, rec in grid.items() if abs(k[0] - vdd) <= VDD_TOL_V]
    tails = [rec["tail_a"] for rec in grid.values()]
    swings = [swing(rec) for rec in grid.values()]
    swing_v = swing(corner)
    if swing_v <= 0:
        raise BiasError("the latch has no swing at the corner's point")

    # ROW
    row = record(data, "row")
    near_a = positive(row, "near_a", "the row")
    far_a = positive(row, "far_a", "the row")

    f = {}
    f["tail_ma"] = tail_a * 1e3
    f["vbias_v"] = corner["vbias_v"]
    f["tail_nx2_ratio"] = corner["nx2_a"] / (2 * tail_a)
    f["tail_nx4_ratio"] = corner["nx4_a"] / (4 * tail_a)
    f["tails_max"] = tails_max
    f["tail_load_pct"] = (full_a / one_a - 1) * 100
    f["ibase_ua"] = number(full, "base_a", f"{tails_max} tails") * 1e6
    f["vbias_load_mv"] = (number(one, "vbias_v", "1 tail") - number(full, "vbias_v", f"{tails_max} tails")) * 1e3
    f["tail_min_ma"] = min(tails) * 1e3
    f["tail_max_ma"] = max(tails) * 1e3
    f["tail_supply_pct"] = largest_change(at_temp, tail_a) / tail_a * 100
    f["tail_temp_pct"] = largest_change(at_vdd, tail_a) / tail_a * 100
    f["tail_spread_pct"] = (max(tails) - min(tails)) / tail_a * 100
    f["swing_mv"] = swing_v * 1e3
    f["swing_min_mv"] = min(swings) * 1e3
    f["swing_max_mv"] = max(swings) * 1e3
    f["swing_spread_pct"] = (max(swings) - min(swings)) / swing_v * 100
    f["vbias_drop_mv"] = (number(row, "cell_v", "the row") - number(row, "far_v", "the row")) * 1e3
    f["tail_far_pct"] = (far_a / near_a - 1) * 100
    f["supply_ma"] = corner["supply_a"] * 1e3
    f["power_mw"] = f["supply_ma"] * vdd

    notes = []
    for n in range(1, tails_max + 1):
        rec = load[n]
        notes.append(f"# {n} {'tail' if n == 1 else 'tails'}: tail {positive(rec, 'tail_a', f'{n} tails') * 1e3:.4f} mA, "
                     f"VBIAS {number(rec, 'vbias_v', f'{n} tails'):.4f} V, "
                     f"base current {number(rec, 'base_a', f'{n} tails') * 1e6:.3f} uA")
    for k in sorted(grid, key=lambda k: (k[1], k[0])):
        rec = grid[k]
        notes.append(f"# {k[0]:g} V {k[1]:g} C: tail {rec['tail_a'] * 1e3:.4f} mA, "
                     f"VBIAS {rec['vbias_v']:.4f} V, swing {swing(rec) * 1e3:.2f} mV, "
                     f"supply {rec['supply_a'] * 1e3:.4f} mA")
    return f, notes


def lines(figs):
    return [f"{name} = {value:.{DECIMALS[name]}f}" for name, value in figs.items()]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m itrim.bias FILE", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as f:
            data = json.load(f)
        if not isinstance(data, dict):
            raise BiasError("the file does not hold one object")
        figs, notes = figures(data)
    except (OSError, ValueError, BiasError) as err:
        print(f"bias: {err}", file=sys.stderr)
        return 1
    print("\n".join(notes + lines(figs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
