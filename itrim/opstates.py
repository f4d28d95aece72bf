"""Operating points of a cell's DC states, held in their state from a transient"""
import argparse
import math
import sys

from itrim.headroom import HeadroomError, parse_wrdata


def drop_repeated_scale(text):
    """Drops the second `time` column of a linearized node dump."""
    # After `linearize`, ngspice also keeps the scale as a vector of the plot, and
    # `wrdata all` with `wr_singlescale` then writes `time` twice.
    lines = text.splitlines()
    if not lines:
        return text
    names = lines[0].split()
    again = [i for i, n in enumerate(names) if i > 0 and n == names[0]]
    if not again:
        return text
    if len(again) > 1:
        raise HeadroomError(f"node dump names {names[0]} three times")
    i = again[0]
    out = []
    for n, line in enumerate(lines):
        fields = line.split()
        if n > 0 and fields and len(fields) == len(names) and fields[i] != fields[0]:
            raise HeadroomError(f"node dump line {n + 1}: the second {names[0]} differs from the first")
        if len(fields) > i:
            del fields[i]
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"


def nodes_at(text, times, tol=1e-13):
    """Node voltages at each of the times, as {node: volts} rows."""
    names, cols = parse_wrdata(drop_repeated_scale(text))
    scale = names[0]
    if scale != "time":
        raise HeadroomError(f"node dump: the first vector is {scale}, not time")
    t = cols[scale]
    out = []
    for want in times:
        idx = min(range(len(t)), key=lambda i: abs(t[i] - want))
        if abs(t[idx] - want) > tol:
            raise HeadroomError(f"node dump: no row at {want:g} s (nearest {t[idx]:g} s)")

        # node voltages only, v(x) or bare x
        row = {}
        for n in names[1:]:
            if "#" in n:
                continue
            node = n[2:-1] if n.startswith("v(") and n.endswith(")") else n
            if node.startswith("i(") or node.endswith("branch"):
                continue
            row[node.lower()] = cols[n][idx]
        if not row:
            raise HeadroomError("node dump: no node voltages")
        out.append(row)
    return out


# SEED
# A latch in hold has two stable operating points, and `.nodeset` does not keep the
# stored one (doc/design_review.rst, B3). The storage nodes, the collectors of the
# cross-coupled pairs, are therefore held with `.ic` at the transient's levels, and every
# other node is solved in DC.

def held_rows(rows, nodes):
    """The rows cut to the nodes to hold, which must all be in the dump."""
    keep = {n.lower() for n in nodes}
    if not keep:
        raise HeadroomError("no node to hold")
    out = []
    for row in rows:
        missing = sorted(keep - row.keys())
        if missing:
            raise HeadroomError(f"node dump lacks {len(missing)} listed node(s), first {missing[0]}")
        out.append({n: row[n] for n in sorted(keep)})
    return out


def ic_text(row, per_line=6):
    """`.ic` lines for one row, continued with '+'."""
    items = [f"v({n})={v:.6g}" for n, v in sorted(row.items())]
    lines = [".ic " + " ".join(items[:per_line])]
    for i in range(per_line, len(items), per_line):
        lines.append("+ " + " ".join(items[i:i + per_line]))
    return "\n".join(lines) + "\n"


# CHECK
# Only the storage nodes decide whether a state was kept. A floating node, such as the
# emitter node of the master's data pair while it holds, settles at its own operating
# point and not at the transient's level (doc/design_review.rst, S6).

def departures(op_text, seed_row, limit, nodes=None):
    """(node, run volts, sample volts) more than `limit` apart at the run's end, worst first."""
    names, cols = parse_wrdata(op_text)
    wanted = None if nodes is None else {n.lower() for n in nodes}
    out = []
    judged = 0
    for n in names[1:]:
        node = (n[2:-1] if n.startswith("v(") and n.endswith(")") else n).lower()
        if wanted is not None and node not in wanted:
            continue
        if node not in seed_row:
            raise HeadroomError(f"node {node} of the state's run is not in the node dump")
        judged += 1
        op = cols[n][-1]
        if abs(op - seed_row[node]) > limit:
            out.append((node, op, seed_row[node]))
    if wanted is not None and not judged:
        raise HeadroomError("the state's run holds none of the storage nodes")
    out.sort(key=lambda x: -abs(x[1] - x[2]))
    return out


# COMMAND LINE

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("seed", help="write one .ic file a sample time")
    s.add_argument("dump")
    s.add_argument("--at", type=float, nargs="+", required=True, help="sample times, s")
    s.add_argument("--out", nargs="+", required=True, help="one file a sample time")
    s.add_argument("--hold", required=True, help="a file of the nodes to hold, one a line")
    c = sub.add_parser("check", help="compare the end of a state's run with the transient")
    c.add_argument("dump")
    c.add_argument("--at", type=float, nargs="+", required=True, help="the sample times, s")
    c.add_argument("--op", nargs="+", required=True, help="wrdata of each state's run, in order")
    c.add_argument("--limit", type=float, required=True, help="volts")
    c.add_argument("--hold", required=True, help="a file of the storage nodes, one a line")
    args = ap.parse_args(argv)
    try:
        with open(args.dump) as f:
            dump = f.read()

        # one .ic file a sample time
        if args.cmd == "seed":
            if len(args.out) != len(args.at):
                raise HeadroomError("want one output file a sample time")
            with open(args.hold) as f:
                nodes = f.read().split()
            for row, path in zip(held_rows(nodes_at(dump, args.at), nodes), args.out):
                with open(path, "w") as f:
                    f.write(ic_text(row))
            return 0

        # each state's run against its sample
        if not (math.isfinite(args.limit) and args.limit > 0):
            raise HeadroomError(f"limit must be a positive number: {args.limit}")
        if len(args.op) != len(args.at):
            raise HeadroomError("want one state's run a sample time")
        with open(args.hold) as f:
            held = f.read().split()
        if not held:
            raise HeadroomError("no storage node to judge")
        for k, (path, row) in enumerate(zip(args.op, nodes_at(dump, args.at)), 1):
            with open(path) as f:
                bad = departures(f.read(), row, args.limit, held)
            if bad:
                node, v_op, v_seed = bad[0]
                raise HeadroomError(f"state {k}: {len(bad)} node(s) left the state, worst {node}: "
                                    f"{v_op:.4f} V against {v_seed:.4f} V in the transient")
        return 0
    except (OSError, HeadroomError) as err:
        print(f"opstates: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
