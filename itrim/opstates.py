"""Operating points of a cell's DC states, held in their state from a transient
(benches/headroom.tcl).

A latch in hold has two stable operating points, and ngspice's operating point does not keep
the one it is seeded near: with every net given by `.nodeset` from a transient, a slave latch
in hold came out in the other state (signoff sim, tt models, 3.63 V, 125 C). So the bench
drives the state sequence in a short transient first, which reaches each state through its
own history, and writes every node voltage on a fixed time grid (ngspice `linearize`, then
`wrdata ... all` with `wr_singlescale` and `wr_vecnames`). This module:
  seed   writes, for each sample time, an `.ic` file that holds the latches' storage nodes
         (the collectors of the cross-coupled pairs) at the transient's levels. The
         operating point that starts each state's run is then unique, with every other node
         and the npn13G2 self-heating nodes solved in DC; a short transient releases the hold;
  check  compares the end of that run with the transient's sample on the storage nodes
         that the run writes, and fails where one differs by more than the limit (half the
         L1 swing): the state was lost, and the figures would not belong to it. Other nodes
         are the operating point's own: a floating emitter node of a pair that is off (the
         master's nd while it holds) settles there and not within the transient's state
         (doc/review.md, "Found while writing the speed benches").
Any missing or unreadable input fails (exit 1).
"""
import argparse
import math
import sys

from itrim.headroom import HeadroomError, parse_wrdata


def drop_repeated_scale(text):
    """ngspice's `linearize` keeps the scale as a vector of the plot too, so `wrdata all`
    with `wr_singlescale` names `time` twice. Drops the second column of that name."""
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
    """The node voltages of the rows at the given times: a list of {node: volts}.
    Device-internal vectors (names with '#') and branch currents are left out; `v(x)` and
    bare names are both read as node x."""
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


def departures(op_text, seed_row, limit, nodes=None):
    """Nodes whose value at the end of a state's run (the last row of a wrdata file) lies
    more than `limit` volts from the transient's sample: a list of (node, run volts, sample
    volts), worst first. With `nodes`, only those of the run's nodes are judged (the
    latches' storage nodes: a state is its stored values), and the run must hold one or
    more of them."""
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
        if args.cmd == "seed":
            if len(args.out) != len(args.at):
                raise HeadroomError("want one output file a sample time")
            with open(args.hold) as f:
                nodes = f.read().split()
            for row, path in zip(held_rows(nodes_at(dump, args.at), nodes), args.out):
                with open(path, "w") as f:
                    f.write(ic_text(row))
            return 0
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
