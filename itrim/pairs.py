"""Wire length of each differential pair of a routed block, from its DEF."""
import argparse
import re
import sys
from dataclasses import dataclass, field


class PairsError(Exception):
    """The DEF cannot give the pair figures."""


@dataclass
class Net:
    name: str
    pins: int = 0
    length_dbu: int = 0
    layers: dict = field(default_factory=dict)   # layer -> length in dbu
    wired: bool = False
    use: str = ""


# DEF PARSING

def _tokens(text):
    # drop DEF comments
    text = re.sub(r"#[^\n]*", "", text)
    return re.findall(r"\(|\)|;|[^\s();]+", text)


def _section(tokens, name):
    """The tokens between 'NAME n ;' and 'END NAME', or None when absent."""
    for i in range(len(tokens) - 2):
        if tokens[i] == name and tokens[i + 2] == ";" and (i == 0 or tokens[i - 1] != "END"):
            for j in range(i + 1, len(tokens) - 1):
                if tokens[j] == "END" and tokens[j + 1] == name:
                    return tokens[i:j]
            raise PairsError(f"section {name} has no END {name}")
    return None


def _units(tokens):
    for i in range(len(tokens) - 3):
        if tokens[i:i + 3] == ["UNITS", "DISTANCE", "MICRONS"]:
            try:
                return int(tokens[i + 3])
            except ValueError:
                raise PairsError(f"UNITS DISTANCE MICRONS {tokens[i + 3]!r} is not a number")
    raise PairsError("no UNITS DISTANCE MICRONS")


# tokens after each option keyword
_NET_OPTIONS = {"SOURCE": 1, "WEIGHT": 1, "NONDEFAULTRULE": 1, "PATTERN": 1,
                "ESTCAP": 1, "FIXEDBUMP": 0, "FREQUENCY": 1, "ORIGINAL": 1, "VOLTAGE": 1}
# special wiring gives a width after the layer, then these with their '+'
_SPECIAL_OPTIONS = {"SHAPE": 1, "STYLE": 1, "MASK": 1}
_WIRE_OPTIONS = {"TAPER": 0, "TAPERRULE": 1, "STYLE": 1, "SHAPE": 1, "MASK": 1}


def _parse_net(toks, special=False):
    """One net from its name up to its ';', special for SPECIALNETS."""
    net = Net(toks[0])
    i = 1
    n = len(toks)
    # connections, ( inst pin ) or ( PIN name )
    while i < n and toks[i] == "(":
        if i + 3 >= n or toks[i + 3] != ")":
            raise PairsError(f"net {net.name}: a connection is not '( inst pin )'")
        net.pins += 1
        i += 4
        if i + 1 < n and toks[i] == "+" and toks[i + 1] == "SYNTHESIZED":
            i += 2

    # options and wiring
    while i < n:
        if toks[i] != "+":
            raise PairsError(f"net {net.name}: unexpected {toks[i]!r}")
        key = toks[i + 1] if i + 1 < n else ""
        i += 2
        if key == "USE":
            net.use = toks[i] if i < n else ""
            i += 1
        elif key in _NET_OPTIONS:
            i += _NET_OPTIONS[key]
        elif key in ("ROUTED", "FIXED", "COVER", "NOSHIELD", "SHIELD"):
            if key == "SHIELD":
                i += 1
            i = _parse_wiring(net, toks, i, special)
        elif key == "PROPERTY":
            i += 2
        else:
            raise PairsError(f"net {net.name}: unknown keyword + {key}")
    return net


def _point(net, toks, i, last):
    """Reads '( x y [ext] )' at toks[i], '*' repeating the last point's coordinate."""
    if toks[i] != "(":
        raise PairsError(f"net {net.name}: want '(' , got {toks[i]!r}")
    try:
        j = toks.index(")", i)
    except ValueError:
        raise PairsError(f"net {net.name}: a point has no ')'")
    vals = toks[i + 1:j]
    if len(vals) not in (2, 3):
        raise PairsError(f"net {net.name}: a point has {len(vals)} values")
    xy = []
    for k, v in enumerate(vals[:2]):
        if v == "*":
            if last is None:
                raise PairsError(f"net {net.name}: '*' with no point before it")
            xy.append(last[k])
        else:
            try:
                xy.append(int(v))
            except ValueError:
                raise PairsError(f"net {net.name}: coordinate {v!r} is not a number")
    return (xy[0], xy[1]), j + 1


def _parse_wiring(net, toks, i, special=False):
    """Adds the centre-line length of each segment, per layer. Vias and patches add none."""
    n = len(toks)
    while i < n:
        layer = toks[i]
        i += 1
        if special:
            try:
                int(toks[i])
            except (IndexError, ValueError):
                raise PairsError(f"net {net.name}: special wiring on {layer} has no width")
            i += 1
            while i + 1 < n and toks[i] == "+" and toks[i + 1] in _SPECIAL_OPTIONS:
                i += 2 + _SPECIAL_OPTIONS[toks[i + 1]]
        while i < n and toks[i] in _WIRE_OPTIONS:
            i += 1 + _WIRE_OPTIONS[toks[i]]
        last = None
        while i < n and toks[i] not in ("NEW", "+"):
            t = toks[i]
            if t == "(":
                p, i = _point(net, toks, i, last)
                if last is not None:
                    dx, dy = abs(p[0] - last[0]), abs(p[1] - last[1])
                    if dx and dy:
                        raise PairsError(f"net {net.name}: diagonal segment on {layer}")
                    net.length_dbu += dx + dy
                    net.layers[layer] = net.layers.get(layer, 0) + dx + dy
                net.wired = True
                last = p
            elif t == "RECT":
                # patch around the last point
                if i + 6 >= n or toks[i + 1] != "(" or toks[i + 6] != ")":
                    raise PairsError(f"net {net.name}: a RECT is not '( a b c d )'")
                net.wired = True
                i += 7
            elif t == "VIRTUAL":
                p, i = _point(net, toks, i + 1, last)
                last = p
            elif t == "MASK":
                i += 2
            elif re.fullmatch(r"[A-Za-z_][\w.\-\[\]]*", t):
                # via at the last point
                if last is None:
                    raise PairsError(f"net {net.name}: via {t} with no point")
                net.wired = True
                i += 1
            else:
                raise PairsError(f"net {net.name}: unexpected {t!r} in the wiring")
        if i < n and toks[i] == "NEW":
            i += 1
            continue
        return i
    return i


def _parse_section(tokens, name, special):
    sec = _section(tokens, name)
    if sec is None:
        return None
    try:
        count = int(sec[1])
    except (IndexError, ValueError):
        raise PairsError(f"{name} has no count")
    body = sec[3:]
    nets = {}
    k = 0
    while k < len(body):
        if body[k] != "-":
            raise PairsError(f"{name}: want '- name', got {body[k]!r}")
        try:
            end = body.index(";", k)
        except ValueError:
            raise PairsError(f"{name}: a net has no ';'")
        net = _parse_net(body[k + 1:end], special)
        if net.name in nets:
            raise PairsError(f"net {net.name} is given twice in {name}")
        nets[net.name] = net
        k = end + 1
    if len(nets) != count:
        raise PairsError(f"{name} says {count} nets, holds {len(nets)}")
    return nets


# supplies and bias (VCC, VEE, VBIAS)
NOT_SIGNALS = ("POWER", "GROUND", "ANALOG")


def parse_def(text):
    """(dbu per um, {name: Net}) of a DEF's signal nets, wired from NETS and SPECIALNETS."""
    tokens = _tokens(text)
    dbu = _units(tokens)
    nets = _parse_section(tokens, "NETS", False)
    if nets is None:
        raise PairsError("no NETS section")

    # add special wiring to the nets
    special = _parse_section(tokens, "SPECIALNETS", True) or {}
    for name, sp in special.items():
        net = nets.get(name)
        if net is None:
            if sp.use in NOT_SIGNALS:
                continue
            raise PairsError(f"special net {name} is not in NETS")
        if net.use and sp.use and net.use != sp.use:
            raise PairsError(f"net {name} is USE {net.use} in NETS and {sp.use} in SPECIALNETS")
        net.use = net.use or sp.use
        net.length_dbu += sp.length_dbu
        for layer, v in sp.layers.items():
            net.layers[layer] = net.layers.get(layer, 0) + v
        net.wired = net.wired or sp.wired

    # signals of two pins or more
    signals = {}
    for name, net in nets.items():
        if net.use in NOT_SIGNALS:
            continue
        if net.pins >= 2 and not net.wired:
            raise PairsError(f"net {name} has {net.pins} pins and no wire")
        if net.pins >= 2:
            signals[name] = net
    return dbu, signals


# PAIRS

def partner(name):
    """P's stem, N (n after a lower-case stem), P's digits (CK CKN, D0 DN0, tm tmn)."""
    m = re.fullmatch(r"(.*?)(\d*)", name)
    stem, idx = m.group(1), m.group(2)
    if not stem:
        raise PairsError(f"net {name} has no stem")
    return stem + ("n" if stem[-1].islower() else "N") + idx


def pair_up(names):
    names = set(names)
    ps = sorted(n for n in names if partner(n) in names)
    ns = {partner(p) for p in ps}
    both = sorted(set(ps) & ns)
    if both:
        raise PairsError(f"nets {both} are P of one pair and N of another")
    alone = sorted(names - set(ps) - ns)
    if alone:
        raise PairsError(f"nets with no partner: {alone}")
    return [(p, partner(p)) for p in ps]


@dataclass(frozen=True)
class PairFigure:
    p: str
    n: str
    p_um: float
    n_um: float
    p_layers: tuple
    n_layers: tuple

    @property
    def diff_um(self):
        return self.p_um - self.n_um


def figures(dbu, signals):
    out = []
    for p, n in pair_up(signals):
        a, b = signals[p], signals[n]
        out.append(PairFigure(p, n, a.length_dbu / dbu, b.length_dbu / dbu,
                              tuple(sorted(l for l, v in a.layers.items() if v)),
                              tuple(sorted(l for l, v in b.layers.items() if v))))
    return out


def within(f, bound_um):
    # 1e-9 um allows for rounding of the dbu
    return abs(f.diff_um) <= bound_um + 1e-9


def past_bound(figs, bound_um):
    return [f for f in figs if not within(f, bound_um)]


def table(figs, bound_um):
    lines = ["| pair | P (um) | N (um) | P - N (um) | P layers | N layers | within "
             f"{bound_um:g} um |",
             "|---|---|---|---|---|---|---|"]
    for f in figs:
        ok = "yes" if within(f, bound_um) else "NO"
        lines.append(f"| {f.p} {f.n} | {f.p_um:.2f} | {f.n_um:.2f} | {f.diff_um:+.2f} | "
                     f"{' '.join(f.p_layers)} | {' '.join(f.n_layers)} | {ok} |")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("def_file")
    ap.add_argument("--bound", type=float, required=True, help="largest |P - N| in um")
    ap.add_argument("--table", help="also write the table to this file")
    args = ap.parse_args(argv)
    try:
        with open(args.def_file) as f:
            text = f.read()
        dbu, signals = parse_def(text)
        figs = figures(dbu, signals)
        if not figs:
            raise PairsError("no pair of signal nets")
    except (OSError, PairsError) as e:
        print(f"pairs: {e}", file=sys.stderr)
        return 2
    out = table(figs, args.bound)
    sys.stdout.write(out)
    if args.table:
        with open(args.table, "w") as f:
            f.write(f"<!-- Generated by python3 -m itrim.pairs from {args.def_file}; "
                    "do not edit. -->\n" + out)
    bad = past_bound(figs, args.bound)
    for f in bad:
        print(f"pairs: {f.p} {f.n} differ by {abs(f.diff_um):.3f} um, "
              f"past the bound of {args.bound:g} um", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
