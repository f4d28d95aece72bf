"""Liberty of the Itrim cells from the characteriser's figures, in ps, fF, fJ and nW."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

from itrim.char import CharError, bisect, capacitance, greatest

GENERATOR = "itrim/liberty.py from the runs of char/char.tcl"

# Output pins of every sequential cell, by pair: (P, N, level)
OUTPUTS = (("Q", "QN", "L1"), ("QE", "QEN", "L2"))
# Levels below vdd, as signoff's `levels` and the characteriser's drive (char/grid.tcl)
INPUT_LEVELS = {"L1": (0.3, 0.0), "L2": (1.2, 0.9)}
OUTPUT_BOUNDS = {"L1": (0.25, 0.05), "L2": (1.04, 0.93)}
OUTPUT_SWING = {"L1": (0.3, 0.0), "L2": (1.2, 0.9)}


class LibertyError(Exception):
    """The figures cannot make a Liberty file."""


def lef_area(path, cell):
    """Area of the cell's LEF SIZE, in um2."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise LibertyError(f"cannot read {path}: {err.strerror}") from None
    block = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.S | re.M)
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block[1], re.M) if block else None
    if not m:
        raise LibertyError(f"{path} has no SIZE for {cell}")
    return float(m[1]) * float(m[2])


def fmt(x):
    if not math.isfinite(x):
        raise LibertyError(f"a figure is not finite: {x}")
    return f"{x:.4f}".rstrip("0").rstrip(".") if abs(x) >= 1e-4 or x == 0 else f"{x:.4e}"


def row(values):
    return '"' + ", ".join(fmt(v) for v in values) + '"'


def monotonic(name, rows):
    """Refuse a table that falls as the load grows, in any row."""
    for k, r in enumerate(rows):
        for a, b in zip(r, r[1:]):
            if b < a:
                raise LibertyError(f"{name}: row {k} falls from {a:g} to {b:g} as the load grows")


# TABLES FROM THE RUNS

def table(fig, arc, pin, key):
    """Rows of slews, columns of loads, in ps, of one figure of one output pin."""
    runs = fig["tables"][arc]
    slews, loads = fig["slews"], fig["loads"]
    if len(runs) != len(slews) * len(loads):
        raise LibertyError(f"{fig['cell']} {arc}: {len(runs)} runs for a {len(slews)} x {len(loads)} grid")
    rows = []
    for i in range(len(slews)):
        r = []
        for j in range(len(loads)):
            run = runs[i * len(loads) + j]
            try:
                v = run[pin][key]
            except (KeyError, TypeError):
                raise LibertyError(f"{fig['cell']} {arc} run {i * len(loads) + j}: no {key} of {pin}") from None
            # A delay may be negative (a slow edge), a transition may not
            if (isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
                    or (key.endswith("_tr") and v <= 0)):
                raise LibertyError(f"{fig['cell']} {arc} {pin} {key}: not a time: {v!r}")
            r.append(v * 1e12)
        rows.append(r)
    monotonic(f"{fig['cell']} {arc} {pin} {key}", rows)
    return rows


def constraint(fig, ctype, dsense):
    """Rows of clock edges, columns of data edges, in ps, of setup or hold."""
    cs = fig["constraint_slews"]
    found = {}
    for ch in fig["constraints"]:
        if ch["type"] == ctype and ch["dsense"] == dsense:
            try:
                lo_pass, _ = bisect([(float(x), bool(ok)) for x, ok in ch["tried"]])
            except CharError as err:
                raise LibertyError(f"{fig['cell']} {ctype} {'rise' if dsense > 0 else 'fall'} at clock "
                                   f"{ch['clock_slew']} ps, data {ch['data_slew']} ps: {err}") from None
            key = (ch["clock_slew"], ch["data_slew"])
            if key in found:
                raise LibertyError(f"{fig['cell']}: two {ctype} searches at clock {key[0]} ps, data {key[1]} ps")
            found[key] = lo_pass
    rows = []
    for sc in cs:
        r = []
        for sd in cs:
            if (sc, sd) not in found:
                raise LibertyError(f"{fig['cell']}: no {ctype} search at clock {sc} ps, data {sd} ps")
            r.append(found[(sc, sd)])
        rows.append(r)
    return rows


def pin_capacitances(fig):
    """fF of each input pin: the mean of its edges' charge over swing (itrim.char.capacitance)."""
    sw = fig["pins"]["swing"]
    charges = {}
    for run in fig["pins"]["charges"]:
        for pin, qs in run.items():
            charges.setdefault(pin, []).extend(qs)
    swing = {"D": sw["D"], "DN": sw["D"], "CK": sw["CK"], "CKN": sw["CK"]}
    vb = [s["swing"]["vbias"] for s in fig["pins"]["supply"]]
    if not vb:
        raise LibertyError(f"{fig['cell']}: no VBIAS step")
    swing["VBIAS"] = sum(vb) / len(vb)
    out = {}
    for pin in ("D", "DN", "CK", "CKN", "VBIAS"):
        if pin not in charges:
            raise LibertyError(f"{fig['cell']}: no charge of pin {pin}")
        out[pin] = capacitance(charges[pin], swing[pin]) * 1e15
    return out


def leakage(fig):
    """nW: the greatest of the states' static supply currents times vdd."""
    states = [(f"state {k}", -s["mean"]["vcc"]) for k, s in enumerate(fig["pins"]["supply"])]
    name, amps = greatest(states)
    if amps <= 0:
        raise LibertyError(f"{fig['cell']}: the supply current at rest is not positive: {amps}")
    return amps * fig["vdd"] * 1e9


def energies(fig, arc):
    """fJ of the two events of the energy run. Each window is split at the event's edge, and
    each part loses the settled supply current of its own state, so that a state whose
    static current differs adds nothing. The loads of a pair need no term of their own,
    because the falling side's load returns to the tail what the rising side's draws."""
    run = fig["energy"][arc][0]
    before = fig["energy_before"] * 1e-12
    after = fig["energy_after"] * 1e-12
    out = []
    for k in (1, 2):
        ints, means = run["integral"], run["mean"]
        charge = (ints[f"e{k}a"] - means[f"r{k}a"] * before) + (ints[f"e{k}b"] - means[f"r{k}b"] * after)
        out.append(-charge * fig["vdd"] * 1e15)
    return out


# The energy of an edge is a residue of the static energy over the window. A residue above
# this share of it means a wrong window or rest current, not a figure.
ENERGY_SHARE = 1e-3


def energy_share(fig, arc):
    """Greatest |energy| of the arc's events over the static energy in the window."""
    run = fig["energy"][arc][0]
    window = (fig["energy_before"] + fig["energy_after"]) * 1e-12
    static = -run["mean"]["r1a"] * window * fig["vdd"] * 1e15
    if not static > 0:
        raise LibertyError(f"{fig['cell']} {arc}: the rest current is not positive")
    return max(abs(e) for e in energies(fig, arc)) / static


# WRITING

def header(name, fig):
    vdd, temp = fig["vdd"], fig["temp"]
    lines = [
        f"/* Generated by {GENERATOR}; do not edit.",
        "   Itrim SiGe HBT retiming cells for IHP SG13G2, characterised on the netlists of",
        "   `signoff extract` with the benches' model header. doc/char.md explains the figures. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ps";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        "  capacitive_load_unit (1, ff);",
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        "  nom_process : 1;",
        f"  nom_voltage : {fmt(vdd)};",
        f"  nom_temperature : {fmt(temp)};",
        f"  operating_conditions ({name}) {{",
        f"    process : 1;\n    voltage : {fmt(vdd)};\n    temperature : {fmt(temp)};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  voltage_map (VCC, {fmt(vdd)});",
        "  voltage_map (VEE, 0);",
        # Delays are taken at the crossings of the pairs, which for a pin is about its mid-swing.
        "  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;\n  slew_upper_threshold_pct_rise : 80;",
        "  slew_lower_threshold_pct_fall : 20;\n  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
    ]
    # CML levels: L1 at the collectors, L2 one follower VBE lower
    for lvl, (lo, hi) in INPUT_LEVELS.items():
        lines.append(f"  input_voltage ({lvl}) {{ vil : {fmt(vdd - lo)}; vih : {fmt(vdd - hi)}; "
                     f"vimin : {fmt(vdd - lo)}; vimax : {fmt(vdd - hi)}; }}")
    for lvl, (lo, hi) in OUTPUT_BOUNDS.items():
        slo, shi = OUTPUT_SWING[lvl]
        lines.append(f"  output_voltage ({lvl}_OUT) {{ vol : {fmt(vdd - lo)}; voh : {fmt(vdd - hi)}; "
                     f"vomin : {fmt(vdd - slo)}; vomax : {fmt(vdd - shi)}; }}")
    s, l, cs = fig["slews"], fig["loads"], fig["constraint_slews"]
    lines += [
        f"  lu_table_template (delay_{len(s)}x{len(l)}) {{",
        "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(s)});\n    index_2 ({row(l)});\n  }}",
        f"  lu_table_template (constraint_{len(cs)}x{len(cs)}) {{",
        "    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
        f"    index_1 ({row(cs)});\n    index_2 ({row(cs)});\n  }}",
        "  power_lut_template (energy_1x1) {",
        "    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{fmt(fig['energy_slew'])}\");\n    index_2 (\"{fmt(fig['constraint_load'])}\");\n  }}",
    ]
    return lines


def grid_key(fig):
    return (tuple(fig["slews"]), tuple(fig["loads"]), tuple(fig["constraint_slews"]),
            fig["constraint_load"], fig["energy_slew"], fig["energy_before"], fig["energy_after"],
            fig["vdd"], fig["temp"],
            fig["corner"])


def timing(related, ttype, sense, rows_by_key, ind="      "):
    out = [f"{ind}timing () {{", f'{ind}  related_pin : "{related}";', f"{ind}  timing_type : {ttype};",
           f"{ind}  timing_sense : {sense};"]
    for key, rows in rows_by_key:
        out.append(f"{ind}  {key} (delay_{len(rows)}x{len(rows[0])}) {{")
        out.append(f"{ind}    values ({', '.join(row(r) for r in rows)});")
        out.append(f"{ind}  }}")
    out.append(f"{ind}}}")
    return out


def cell_lines(fig, area):
    cell, kind, vdd = fig["cell"], fig["kind"], fig["vdd"]
    caps = pin_capacitances(fig)
    lines = [f"  cell ({cell}) {{", f"    area : {fmt(area)};",
             f"    cell_leakage_power : {fmt(leakage(fig))};",
             "    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }",
             "    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }"]
    if kind == "flop":
        lines.append('    ff (IQ, IQN) { next_state : "D"; clocked_on : "CK"; }')
        edge = "rising"
    else:
        lines.append('    latch (IQ, IQN) { enable : "CK"; data_in : "D"; }')
        edge = "falling"
    mt = fmt(fig["max_transition"])
    cs = fig["constraint_slews"]
    # Inputs
    lines += [f"    pin (D) {{", "      direction : input;", f"      capacitance : {fmt(caps['D'])};",
              "      input_voltage : L1;", f"      max_transition : {mt};"]
    for ctype in ("setup", "hold"):
        lines += [f"      timing () {{", '        related_pin : "CK";', f"        timing_type : {ctype}_{edge};"]
        for key, ds in (("rise_constraint", 1), ("fall_constraint", -1)):
            rows = constraint(fig, ctype, ds)
            lines += [f"        {key} (constraint_{len(cs)}x{len(cs)}) {{",
                      f"          values ({', '.join(row(r) for r in rows)});", "        }"]
        lines.append("      }")
    lines.append("    }")
    lines += ["    pin (DN) {", "      direction : input;", f"      capacitance : {fmt(caps['DN'])};",
              "      input_voltage : L1;", f"      max_transition : {mt};", "    }"]
    lines += ["    pin (CK) {", "      direction : input;", "      clock : true;",
              f"      capacitance : {fmt(caps['CK'])};", "      input_voltage : L2;", f"      max_transition : {mt};", "    }"]
    lines += ["    pin (CKN) {", "      direction : input;", f"      capacitance : {fmt(caps['CKN'])};",
              "      input_voltage : L2;", f"      max_transition : {mt};", "    }"]
    lines += ["    pin (VBIAS) {", "      direction : input;", f"      capacitance : {fmt(caps['VBIAS'])};", "    }"]
    # Outputs
    arcs = ["clock", "data"] if kind == "latch" else ["clock"]
    for arc in arcs:
        share = energy_share(fig, arc)
        if share > ENERGY_SHARE:
            raise LibertyError(f"{cell} {arc}: an edge's energy is {share:.2%} of the static energy in "
                               f"its window, over {ENERGY_SHARE:.2%}")
    clock_e = energies(fig, "clock")
    data_e = energies(fig, "data") if kind == "latch" else None
    for p, n, lvl in OUTPUTS:
        for pin, func, dsense in ((p, "IQ", "positive_unate"), (n, "IQN", "negative_unate")):
            lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{func}";',
                      f"      output_voltage : {lvl}_OUT;", f"      max_capacitance : {fmt(fig['loads'][-1])};"]
            keys = [("cell_rise", "rise"), ("rise_transition", "rise_tr"), ("cell_fall", "fall"),
                    ("fall_transition", "fall_tr")]
            lines += timing("CK", "rising_edge", "non_unate",
                            [(k, table(fig, "clock", pin, key)) for k, key in keys])
            if kind == "latch":
                lines += timing("D", "combinational", dsense,
                                [(k, table(fig, "data", pin, key)) for k, key in keys])
            if pin == "Q":
                # The cell's energy of an edge that switches it, on Q alone (doc/char.md)
                for related, e in (("CK", clock_e), ("D", data_e)):
                    if e is None:
                        continue
                    lines += ["      internal_power () {", f'        related_pin : "{related}";',
                              f'        rise_power (energy_1x1) {{ values ("{fmt(e[0])}"); }}',
                              f'        fall_power (energy_1x1) {{ values ("{fmt(e[1])}"); }}', "      }"]
            lines.append("    }")
    lines.append("  }")
    return lines


def netlist_capacitance(path, cell, pin):
    """fF on a pin's net in an extracted netlist: its capacitors to every other net."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise LibertyError(f"cannot read {path}: {err.strerror}") from None
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise LibertyError(f"{path} has no subcircuit {cell}")
    lines = []
    for line in m[1].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    total = 0.0
    for line in lines:
        f = line.split()
        if len(f) < 4 or not f[0].upper().startswith("C"):
            continue
        if pin in f[1:3] and f[1] != f[2]:
            total += spice_number(f[3], path, line)
    return total * 1e15


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text, path, line):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum])?", text.lower())
    if not m:
        raise LibertyError(f"{path}: capacitor value not read: {line!r}")
    return float(m[1]) * SUFFIXES.get(m[2], 1.0)


def passive_lines(cell, netlist, area):
    """A cell with pins but no arcs (a termination): capacitances from its extracted netlist."""
    lines = [f"  cell ({cell}) {{", f"    area : {fmt(area)};",
             "    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }",
             "    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }"]
    for pin, lvl in (("P", "L1"), ("N", "L1"), ("VBIAS", None)):
        c = netlist_capacitance(netlist, cell, pin)
        if c <= 0:
            raise LibertyError(f"{cell}: no capacitance on {pin} in {netlist}")
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {fmt(c)};"]
        if lvl:
            lines.append(f"      input_voltage : {lvl};")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(figs, lef_dir, name, passive=()):
    if not figs:
        raise LibertyError("no cell figures")
    keys = {grid_key(f) for f in figs}
    if len(keys) != 1:
        raise LibertyError("the cells' figures come from different corners or grids")
    cells = [f["cell"] for f in figs]
    if len(set(cells)) != len(cells):
        raise LibertyError("a cell is given twice")
    lines = header(name, figs[0])
    blocks = [(fig["cell"], cell_lines(fig, lef_area(Path(lef_dir) / f"{fig['cell']}.lef", fig["cell"])))
              for fig in figs]
    for cell, netlist in passive:
        if cell in cells:
            raise LibertyError(f"{cell} is given twice")
        cells.append(cell)
        blocks.append((cell, passive_lines(cell, netlist, lef_area(Path(lef_dir) / f"{cell}.lef", cell))))
    for _, block in sorted(blocks):
        lines += block
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lef-dir", required=True)
    ap.add_argument("--name", required=True, help="library name, as the file's stem")
    ap.add_argument("--out", required=True)
    ap.add_argument("--passive", action="append", default=[], metavar="CELL=NETLIST",
                    help="a cell without arcs and its extracted netlist")
    ap.add_argument("figures", nargs="+")
    a = ap.parse_args(argv)
    try:
        figs = []
        for path in a.figures:
            try:
                with open(path) as f:
                    figs.append(json.load(f))
            except OSError as err:
                raise LibertyError(f"cannot read {path}: {err.strerror}") from None
            except json.JSONDecodeError as err:
                raise LibertyError(f"{path} is not JSON: {err}") from None
        passive = []
        for item in a.passive:
            cell, eq, netlist = item.partition("=")
            if not eq or not cell or not netlist:
                raise LibertyError(f"--passive wants CELL=NETLIST, got {item!r}")
            passive.append((cell, netlist))
        text = write(figs, a.lef_dir, a.name, passive)
    except (LibertyError, CharError) as err:
        print(f"liberty: {err}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, ValueError) as err:
        print(f"liberty: malformed figures: {type(err).__name__} {err}", file=sys.stderr)
        return 1
    Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
