import argparse
import math
import re
import sys
from pathlib import Path

GENERATOR = "itrim/specify.py"

# Grid points, in ps and fF
SLEW_PS = 14.0
LOAD_FF = 25.0
CLOCK_SLEW_PS = 5.0
DATA_SLEW_PS = 5.0

OUTPUTS = ("Q", "QN", "QE", "QEN")

# Path delays of each cell: (related pin, output, timing_type)
PATHS = {
    "itrim_dff": [("CK", pin, "rising_edge") for pin in OUTPUTS],
    "itrim_latch": [("CK", pin, "rising_edge") for pin in OUTPUTS] + [("D", pin, "combinational") for pin in OUTPUTS],
}
# Setup and hold of each cell: (data pin, clock pin, clock edge)
LIMITS = {
    "itrim_dff": ("D", "CK", "rising"),
    "itrim_latch": ("D", "CK", "falling"),
}
EDGES = {"rising": "posedge", "falling": "negedge"}

TIME_UNITS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
LOAD_UNITS = {"ff": 1.0, "pf": 1e3}

DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")


class SpecifyError(Exception):
    """The Liberty or the Verilog cannot give a specify block."""


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.simple = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]


# LIBERTY READER

PUNCTUATION = set("(){}:;,")
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokens(text):
    line, at = 1, 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise SpecifyError(f"line {line}: cannot read {text[at:at + 20]!r}")
        word = match[0]
        if not (word.isspace() or word.startswith("/*") or word == "\\\n"):
            yield word, line
        line += word.count("\n")
        at = match.end()


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse_liberty(text):
    words = list(tokens(text))
    at = 0

    def take(expected=None):
        nonlocal at
        if at >= len(words):
            raise SpecifyError(f"the file ends inside a group{f', {expected!r} expected' if expected else ''}")
        word, line = words[at]
        if expected and word != expected:
            raise SpecifyError(f"line {line}: {expected!r} expected, found {word!r}")
        at += 1
        return word, line

    def statements(group):
        while at < len(words) and words[at][0] != "}":
            name, line = take()
            if name in PUNCTUATION:
                raise SpecifyError(f"line {line}: a name expected, found {name!r}")
            word, _ = take()
            if word == ":":
                value, _ = take()
                group.simple[name] = unquote(value)
                if at < len(words) and words[at][0] == ";":
                    take()
                continue
            if word != "(":
                raise SpecifyError(f"line {line}: ':' or '(' expected after {name}, found {word!r}")
            args = []
            while (word := take()[0]) != ")":
                if word == ",":
                    continue
                if word in PUNCTUATION:
                    raise SpecifyError(f"line {line}: {word!r} in the arguments of {name}")
                args.append(unquote(word))
            if at < len(words) and words[at][0] == "{":
                take()
                child = Group(name, args)
                statements(child)
                take("}")
                group.groups.append(child)
            else:
                group.complex.setdefault(name, []).append(args)
                if at < len(words) and words[at][0] == ";":
                    take()

    top = Group("", [])
    statements(top)
    if at < len(words):
        raise SpecifyError(f"line {words[at][1]}: unexpected {words[at][0]!r}")
    libraries = top.find("library")
    if len(libraries) != 1:
        raise SpecifyError(f"want one library group, found {len(libraries)}")
    return libraries[0]


def one(group, name, where):
    """Arguments of a complex attribute that may be left out but not repeated."""
    found = group.complex.get(name, [])
    if len(found) > 1:
        raise SpecifyError(f"{where}: {name} is given {len(found)} times")
    return found[0] if found else None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SpecifyError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SpecifyError(f"{what}: not finite: {text!r}")
    return value


def numbers(text, what):
    return [number(word.strip(), what) for word in text.split(",")]


def units(library):
    found = re.fullmatch(r"\s*(1|10|100)\s*(fs|ps|ns|us)\s*", library.simple.get("time_unit", ""), re.I)
    if not found:
        raise SpecifyError(f"time_unit {library.simple.get('time_unit')!r} is not read")
    time = int(found[1]) * TIME_UNITS[found[2].lower()]
    load = one(library, "capacitive_load_unit", "the library") or []
    if len(load) != 2 or load[1].lower() not in LOAD_UNITS:
        raise SpecifyError(f"capacitive_load_unit {load!r} is not read")
    return time, number(load[0], "capacitive_load_unit") * LOAD_UNITS[load[1].lower()]


# TABLES

def table(library, group, axes, point, scales, where):
    """The entry of a two-axis table at point, one value per axis in axes' order."""
    templates = library.find("lu_table_template", group.names[0] if group.names else None)
    if len(templates) != 1:
        raise SpecifyError(f"{where}: template {group.names!r} is not defined once")
    template = templates[0]
    variables = [template.simple.get(f"variable_{k}") for k in (1, 2)]
    if sorted(filter(None, variables)) != sorted(axes):
        raise SpecifyError(f"{where}: template {template.names[0]} has variables {variables}, want {list(axes)}")

    indices = []
    for k in (1, 2):
        index = one(group, f"index_{k}", where) or one(template, f"index_{k}", where)
        if not index or len(index) != 1:
            raise SpecifyError(f"{where}: index_{k} is missing or not one string")
        indices.append(numbers(index[0], f"{where} index_{k}"))

    rows = one(group, "values", where)
    if rows is None:
        raise SpecifyError(f"{where}: no values")
    table_rows = [numbers(row, f"{where} values") for row in rows]
    if len(table_rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in table_rows):
        shape = " + ".join(str(len(row)) for row in table_rows)
        raise SpecifyError(f"{where}: values hold {shape} numbers for a {len(indices[0])} x {len(indices[1])} index")

    place = []
    for k, variable in enumerate(variables):
        want = point[axes.index(variable)] / scales[axes.index(variable)]
        hits = [n for n, at in enumerate(indices[k]) if abs(at - want) <= 1e-6 * max(1.0, abs(want))]
        if not hits:
            raise SpecifyError(f"{where}: {variable} {want:g} is not on index_{k + 1} ({', '.join(f'{at:g}' for at in indices[k])})")
        place.append(hits[0])
    return table_rows[place[0]][place[1]]


def timing(cell_group, pin, related, kind, where):
    found = [group for pin_group in cell_group.find("pin", pin) for group in pin_group.find("timing")
             if related in group.simple.get("related_pin", "").split()
             and group.simple.get("timing_type", "combinational") == kind]
    if not found:
        raise SpecifyError(f"{where}: no {kind} arc from {related} to {pin}")
    if len(found) > 1:
        raise SpecifyError(f"{where}: {len(found)} {kind} arcs from {related} to {pin}")
    return found[0]


def both(library, arc, names, axes, point, scales, where):
    values = []
    for name in names:
        groups = arc.find(name)
        if len(groups) != 1:
            raise SpecifyError(f"{where}: {len(groups)} {name} tables")
        values.append(table(library, groups[0], axes, point, scales, f"{where} {name}"))
    return values


# SPECIFY BLOCK

def fmt(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def block(library, cell, lib_name, grid, verilog_unit):
    cell_groups = library.find("cell", cell)
    if len(cell_groups) != 1:
        raise SpecifyError(f"{cell} is {'not' if not cell_groups else 'more than once'} in {lib_name}")
    if cell not in PATHS:
        raise SpecifyError(f"{cell}: no arcs are known for it (known: {', '.join(sorted(PATHS))})")
    cell_group = cell_groups[0]
    time, load = units(library)
    to_verilog = time / verilog_unit
    slew, load_point, clock_slew, data_slew = grid

    lines = ["  specify",
             f"    // Generated by {GENERATOR} from {lib_name} at {slew:g} ps input slew and {load_point:g} fF load,"
             f" limits at {clock_slew:g} ps clock and {data_slew:g} ps data slew"]

    # Path delays
    data_pin = LIMITS[cell][0]
    for related, pin, kind in PATHS[cell]:
        where = f"{cell} {related} -> {pin}"
        arc = timing(cell_group, pin, related, kind, where)
        rise, fall = both(library, arc, ("cell_rise", "cell_fall"), DELAY_AXES, (slew, load_point), (time, load), where)
        if min(rise, fall) < 0:
            raise SpecifyError(f"{where}: a negative delay ({fmt(rise)}, {fmt(fall)})")
        source = f"(posedge {related} => ({pin} : {data_pin}))" if kind == "rising_edge" else f"({related} => {pin})"
        lines.append(f"    {source} = ({fmt(rise * to_verilog)}, {fmt(fall * to_verilog)});")

    # Setup and hold, as $setuphold, which takes a negative limit
    data, clock, edge = LIMITS[cell]
    limits = {}
    for check in ("setup", "hold"):
        where = f"{cell} {check}_{edge} of {data}"
        arc = timing(cell_group, data, clock, f"{check}_{edge}", where)
        limits[check] = both(library, arc, ("rise_constraint", "fall_constraint"), CONSTRAINT_AXES,
                             (clock_slew, data_slew), (time, time), where)
    for k, data_edge in enumerate(("posedge", "negedge")):
        setup, hold = limits["setup"][k], limits["hold"][k]
        if setup + hold < 0:
            raise SpecifyError(f"{cell}: the {data_edge} {data} window is negative "
                               f"(setup {fmt(setup)}, hold {fmt(hold)})")
        lines.append(f"    $setuphold({EDGES[edge]} {clock}, {data_edge} {data}, "
                     f"{fmt(setup * to_verilog)}, {fmt(hold * to_verilog)});")
    lines.append("  endspecify")
    return "\n".join(lines) + "\n"


# VERILOG

def timescale_ps(text, where):
    found = re.search(r"`timescale\s+(1|10|100)\s*(fs|ps|ns|us)\s*/", text)
    if not found:
        raise SpecifyError(f"{where}: no `timescale")
    return int(found[1]) * TIME_UNITS[found[2]]


def module_span(text, cell, where):
    found = re.search(rf"^[ \t]*module\s+{re.escape(cell)}\b.*?^[ \t]*endmodule\b", text, re.S | re.M)
    if not found:
        raise SpecifyError(f"{where}: no module {cell} ending in endmodule")
    return found.start(), found.end()


def replace_block(text, cell, new_block, where):
    start, end = module_span(text, cell, where)
    body = text[start:end]
    blocks = list(re.finditer(r"^[ \t]*specify\b.*?^[ \t]*endspecify\b[^\n]*\n", body, re.S | re.M))
    if len(blocks) > 1:
        raise SpecifyError(f"{where}: {len(blocks)} specify blocks in {cell}")
    if blocks:
        body = body[:blocks[0].start()] + new_block + body[blocks[0].end():]
    else:
        if re.search(r"\bspecify\b", re.sub(r"//[^\n]*|/\*.*?\*/", "", body, flags=re.S)):
            raise SpecifyError(f"{where}: a specify block that does not stand on lines of its own")
        last = body.rfind("\n") + 1
        body = body[:last] + new_block + body[last:]
    return text[:start] + body + text[end:]


def generate(lib_path, cells, source_dir, grid=(SLEW_PS, LOAD_FF, CLOCK_SLEW_PS, DATA_SLEW_PS)):
    """{cell: Verilog text} with each cell's specify block from the Liberty."""
    try:
        text = Path(lib_path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise SpecifyError(f"cannot read {lib_path}: {getattr(err, 'strerror', None) or err}") from None
    try:
        library = parse_liberty(text)
    except SpecifyError as err:
        raise SpecifyError(f"{lib_path}: {err}") from None

    written = {}
    for cell in cells:
        source = Path(source_dir) / cell / f"{cell}.v"
        try:
            verilog = source.read_text()
        except (OSError, UnicodeDecodeError) as err:
            raise SpecifyError(f"cannot read {source}: {getattr(err, 'strerror', None) or err}") from None
        new_block = block(library, cell, str(lib_path), grid, timescale_ps(verilog, str(source)))
        written[cell] = replace_block(verilog, cell, new_block, str(source))
    return written


def point(text):
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"not a grid point: {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m itrim.specify",
                                     description="Write cells' Verilog with specify blocks from a Liberty file.")
    parser.add_argument("--lib", required=True, help="the typical corner's Liberty")
    parser.add_argument("--out-dir", required=True)
    parser.add_argument("--source-dir", required=True, help="holds CELL/CELL.v")
    parser.add_argument("--slew", type=point, default=SLEW_PS, help="input transition of the delays, ps")
    parser.add_argument("--load", type=point, default=LOAD_FF, help="load of the delays, fF")
    parser.add_argument("--clock-slew", type=point, default=CLOCK_SLEW_PS, help="clock transition of setup and hold, ps")
    parser.add_argument("--data-slew", type=point, default=DATA_SLEW_PS, help="data transition of setup and hold, ps")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)

    try:
        written = generate(args.lib, args.cells, args.source_dir,
                           (args.slew, args.load, args.clock_slew, args.data_slew))
        out_dir = Path(args.out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        for cell, text in written.items():
            (out_dir / f"{cell}.v").write_text(text)
    except SpecifyError as err:
        print(f"specify: {err}", file=sys.stderr)
        return 1
    except OSError as err:
        print(f"specify: cannot write {err.filename}: {err.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
