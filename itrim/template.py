import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "magic" / "template.tcl"
CELLS = ROOT / "cells"
TECH = Path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2.tech"
TECH_NAME = "ihp-sg13g2"

UNIT_UM = 0.005     # one .mag unit at magscale 1 2
NUMBERS = ("site_w", "site_h", "rail_w", "vbias_y", "vbias_w", "pin_w", "ptap_pitch", "ptap_y")
# Magic's own types, which no tech file lists
BUILTIN = {"space", "error_p", "error_s", "error_ps", "magnet", "fence", "rotate", "checkpaint"}
TIE_PREFIX = "ptap1_"


class TemplateError(Exception):
    """An input cannot be read, so the check cannot run."""


def um(units):
    return f"{units * UNIT_UM:.3f}"


def transform(t, rect):
    a, b, c, d, e, f = t
    x1, y1, x2, y2 = rect
    xa, ya = a * x1 + b * y1 + c, d * x1 + e * y1 + f
    xb, yb = a * x2 + b * y2 + c, d * x2 + e * y2 + f
    return (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))


def _ints(words, where):
    try:
        return tuple(int(w) for w in words)
    except ValueError:
        raise TemplateError(f"{where}: {' '.join(words)!r} are not whole numbers")


# TEMPLATE NUMBERS

def read_template(path=TEMPLATE):
    """The template's numbers from its `variable NAME VALUE` lines, in .mag units."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise TemplateError(f"{path}: {e.strerror}")
    values = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = re.match(r"\s*variable\s+(\w+)(.*)$", line)
        if not m or m.group(1) not in NUMBERS:
            continue
        name, rest = m.group(1), m.group(2).split()
        if name in values:
            raise TemplateError(f"{path}:{n}: {name} is set twice")
        try:
            if len(rest) != 1:
                raise ValueError
            value = float(rest[0])
        except ValueError:
            raise TemplateError(f"{path}:{n}: {name} is not one number: {line.strip()!r}")
        units = round(value / UNIT_UM)
        if units <= 0 or abs(units * UNIT_UM - value) > 1e-9:
            raise TemplateError(f"{path}:{n}: {name} {value} um is not a positive multiple "
                                f"of {UNIT_UM} um")
        values[name] = units
    missing = [name for name in NUMBERS if name not in values]
    if missing:
        raise TemplateError(f"{path}: no number for {', '.join(missing)}")
    return values


# TECH FILE

@dataclass
class Tech:
    types: dict                 # every type name and alias -> first name
    bearing: dict               # metal1, metal2, metal3 -> types that carry that metal


def tech_path():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise TemplateError("PDK_ROOT is not set")
    return Path(root) / TECH


def _sections(lines, path):
    """Top-level sections of a tech file as name -> list of word lists."""
    out = {}
    name = None
    for line in lines:
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if name is None:
            if words[0] == "include":
                continue
            name = words[0]
            out[name] = []
        elif words == ["end"]:
            name = None
        else:
            out[name].append(words)
    if name is not None:
        raise TemplateError(f"{path}: section {name} has no end")
    return out


def read_tech(path=None):
    path = Path(path) if path else tech_path()
    try:
        text = path.read_text()
    except OSError as e:
        raise TemplateError(f"{path}: {e.strerror}")
    sections = _sections(text.splitlines(), path)
    for name in ("types", "contact"):
        if name not in sections:
            raise TemplateError(f"{path}: no {name} section")

    types = {}
    for words in sections["types"]:
        if len(words) != 2:
            raise TemplateError(f"{path}: types line {' '.join(words)!r} is not PLANE NAMES")
        names = words[1].split(",")
        for name in names:
            types.setdefault(name, names[0])

    def canonical(name):
        if name not in types:
            raise TemplateError(f"{path}: contact line names unknown type {name}")
        return types[name]

    contacts = {}
    for words in sections["contact"]:
        if words[0] == "stackable":
            continue
        if words[0] == "contact":
            words = words[1:]
        if len(words) < 3:
            raise TemplateError(f"{path}: contact line {' '.join(words)!r} is not TYPE RESIDUES")
        contacts[canonical(words[0])] = {canonical(r) for r in words[1:]}

    bearing = {}
    for metal in ("metal1", "metal2", "metal3"):
        base = canonical(metal)
        bearing[metal] = {base} | {c for c, residues in contacts.items() if base in residues}
    return Tech(types, bearing)


# LAYOUT

@dataclass
class Label:
    layer: str
    rect: tuple
    text: str
    port: bool = False


@dataclass
class Use:
    cell: str
    name: str
    path: str
    line: int
    transform: tuple = None
    box: tuple = None


@dataclass
class Mag:
    path: Path
    paint: dict = field(default_factory=dict)      # layer -> rects
    uses: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)


@dataclass
class Tie:
    name: str
    box: tuple
    activ: tuple


@dataclass
class Layout:
    cell: str
    outline: tuple                                  # FIXED_BBOX, None when absent
    paint: dict                                     # whole hierarchy, top frame
    ties: list
    labels: list                                    # the top cell's own


def _label(words, where, layer_of):
    # rlabel LAYER [s] X1 Y1 X2 Y2 POS TEXT, flabel adds FONT SIZE ROT DX DY before TEXT
    i = 3 if len(words) > 2 and words[2] == "s" else 2
    text_at = i + 5 if words[0] == "rlabel" else i + 10
    if len(words) <= text_at:
        raise TemplateError(f"{where}: label line is short")
    rect = _ints(words[i:i + 4], where)
    return Label(layer_of(words[1]), rect, " ".join(words[text_at:]))


def read_mag(path, tech):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise TemplateError(f"{path}: {e.strerror}")
    mag = Mag(path)
    section = None
    use = None
    started = done = False

    def layer_of(name):
        if name in BUILTIN:
            return name
        if name not in tech.types:
            raise TemplateError(f"{where}: layer {name} is not a type of the tech file")
        return tech.types[name]

    for n, line in enumerate(lines, 1):
        where = f"{path}:{n}"
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        if done:
            raise TemplateError(f"{where}: text after << end >>")
        if not started:
            if s != "magic":
                raise TemplateError(f"{where}: not a Magic layout (no 'magic' line)")
            started = True
            continue
        m = re.fullmatch(r"<<\s*(\S+)\s*>>", s)
        if m:
            section = m.group(1)
            if section == "end":
                done = True
            elif section not in ("labels", "properties"):
                section = layer_of(section)
            continue
        words = s.split()
        key = words[0]

        if key == "tech":
            if words[1:] != [TECH_NAME]:
                raise TemplateError(f"{where}: tech {' '.join(words[1:])}, not {TECH_NAME}")
        elif key == "magscale":
            # The unit of 0.005 um holds at this scale only
            if words[1:] != ["1", "2"]:
                raise TemplateError(f"{where}: magscale {' '.join(words[1:])}, not 1 2")
        elif key == "timestamp":
            _ints(words[1:2], where)
        elif key == "use":
            if len(words) not in (3, 4):
                raise TemplateError(f"{where}: use line is not CELL NAME [PATH]")
            use = Use(words[1], words[2], words[3] if len(words) == 4 else None, n)
            mag.uses.append(use)
        elif key == "array":
            raise TemplateError(f"{where}: arrayed use of {use.cell if use else '?'} "
                                "is not handled")
        elif key in ("transform", "box"):
            if use is None:
                raise TemplateError(f"{where}: {key} outside a use")
            values = _ints(words[1:], where)
            if len(values) != (6 if key == "transform" else 4):
                raise TemplateError(f"{where}: {key} has {len(values)} numbers")
            setattr(use, key, values)
        elif key == "rect" and section not in (None, "labels", "properties"):
            rect = _ints(words[1:], where)
            if len(rect) != 4 or rect[0] > rect[2] or rect[1] > rect[3]:
                raise TemplateError(f"{where}: rect is not X1 Y1 X2 Y2")
            mag.paint.setdefault(section, []).append(rect)
        elif key in ("rlabel", "flabel") and section == "labels":
            mag.labels.append(_label(words, where, layer_of))
        elif key == "port" and section == "labels":
            if not mag.labels:
                raise TemplateError(f"{where}: port line before any label")
            mag.labels[-1].port = True
        elif key == "string" and section == "properties" and len(words) >= 2:
            mag.properties[words[1]] = words[2:]
        else:
            raise TemplateError(f"{where}: cannot read {s!r}")

    if not started:
        raise TemplateError(f"{path}: empty")
    if not done:
        raise TemplateError(f"{path}: no << end >> line")
    for use in mag.uses:
        if use.transform is None or use.box is None:
            raise TemplateError(f"{path}:{use.line}: use {use.name} lacks its transform or box")
    return mag


def _is_device(path):
    return path is not None and path.replace("\\", "/").rstrip("/").endswith("build/devices")


def _tie(use):
    # A ptap1 PCell's origin is the lower-left corner of its Activ, which draw_lib places at
    # (x - 0.39, ptap_y), and its box is the Activ grown by one margin on every side.
    # The Activ therefore spans 0 to x1 + x2 (and 0 to y1 + y2) in the device's frame.
    x1, y1, x2, y2 = use.box
    if x1 > 0 or y1 > 0 or x1 + x2 <= 0 or y1 + y2 <= 0:
        raise TemplateError(f"{use.cell} {use.name}: box {x1} {y1} {x2} {y2} does not enclose "
                            "an Activ at its origin")
    t = use.transform
    return Tie(use.name, transform(t, use.box), transform(t, (0, 0, x1 + x2, y1 + y2)))


def load(path, tech, stack=()):
    """The cell flattened into its own frame, library subcells included."""
    path = Path(path).resolve()
    if path in stack:
        raise TemplateError(f"{path}: places itself")
    mag = read_mag(path, tech)
    paint = {layer: list(rects) for layer, rects in mag.paint.items()}
    ties = []
    paths = {}
    for use in mag.uses:
        if use.path is not None:
            paths[use.cell] = use.path
        where = paths.get(use.cell)
        if use.cell.startswith(TIE_PREFIX):
            ties.append(_tie(use))
            continue
        if _is_device(where):
            continue
        candidates = [CELLS / use.cell / f"{use.cell}.mag"]
        if where is not None:
            candidates.insert(0, path.parent / where / f"{use.cell}.mag")
        found = next((c for c in candidates if c.is_file()), None)
        if found is None:
            raise TemplateError(f"{path}:{use.line}: no layout for {use.cell} "
                                f"(looked at {', '.join(str(c) for c in candidates)})")
        sub = load(found, tech, stack + (path,))
        for layer, rects in sub.paint.items():
            paint.setdefault(layer, []).extend(transform(use.transform, r) for r in rects)
        for tie in sub.ties:
            ties.append(Tie(f"{use.name}/{tie.name}", transform(use.transform, tie.box),
                            transform(use.transform, tie.activ)))

    outline = None
    if "FIXED_BBOX" in mag.properties:
        outline = _ints(mag.properties["FIXED_BBOX"], f"{path}: FIXED_BBOX")
        if len(outline) != 4:
            raise TemplateError(f"{path}: FIXED_BBOX has {len(outline)} numbers")
    return Layout(path.stem, outline, paint, ties, mag.labels)


# RULES

def uncovered(rects, band):
    """Pieces of band that no rect covers, left to right."""
    bx1, by1, bx2, by2 = band
    clipped = [(max(r[0], bx1), max(r[1], by1), min(r[2], bx2), min(r[3], by2)) for r in rects]
    clipped = [r for r in clipped if r[0] < r[2] and r[1] < r[3]]
    xs = sorted({bx1, bx2} | {r[0] for r in clipped} | {r[2] for r in clipped})
    holes = []
    for xa, xb in zip(xs, xs[1:]):
        spans = sorted((r[1], r[3]) for r in clipped if r[0] <= xa and r[2] >= xb)
        y = by1
        for lo, hi in spans:
            if lo > y:
                holes.append((xa, y, xb, lo))
            y = max(y, hi)
        if y < by2:
            holes.append((xa, y, xb, by2))
    return holes


def span(rect):
    x1, y1, x2, y2 = rect
    return f"x = {um(x1)} to {um(x2)} um, y = {um(y1)} to {um(y2)} um"


@dataclass
class Result:
    cell: str
    width_um: float = None
    centres_um: list = field(default_factory=list)     # (tie, centre x), left to right
    largest_gap_um: float = None
    margins_um: tuple = None                            # left edge, right edge
    failures: list = field(default_factory=list)

    def line(self):
        if self.width_um is None:
            return f"{self.cell}: no outline, FAIL"
        gap = "-" if self.largest_gap_um is None else f"{self.largest_gap_um:.3f} um"
        margins = "-" if self.margins_um is None else \
            f"{self.margins_um[0]:.3f} + {self.margins_um[1]:.3f} um"
        verdict = "FAIL" if self.failures else "pass"
        return (f"{self.cell}: width {self.width_um:.3f} um, {len(self.centres_um)} ties, "
                f"largest gap {gap}, margins {margins}, {verdict}")


def _band(layout, tech, result, metal, name, band):
    covered = [r for layer in tech.bearing[metal] for r in layout.paint.get(layer, [])]
    holes = uncovered(covered, band)
    if holes:
        count = f"{len(holes)} hole" + ("s" if len(holes) > 1 else "")
        result.failures.append(f"{name}: no {metal} at {span(holes[0])} ({count} in "
                               f"{span(band)})")
    # The LEF pin is the labelled shape alone (lef write -pinonly), so the label must be the band
    text = name.split()[0]
    labels = [lb for lb in layout.labels if lb.text == text and lb.port]
    if not any(lb.rect == band and lb.layer in tech.bearing[metal] for lb in labels):
        found = "; ".join(f"{lb.layer} {span(lb.rect)}" for lb in labels) or "none"
        result.failures.append(f"{name}: no {text} port label on {metal} at {span(band)} "
                               f"(found {found})")


def _ties(layout, numbers, result, width):
    rail = (0, 0, width, numbers["rail_w"])
    pitch = numbers["ptap_pitch"]
    if not layout.ties:
        result.failures.append("no ptap1 tie")
        return
    for tie in layout.ties:
        x1, y1, x2, y2 = tie.box
        if x1 < rail[0] or y1 < rail[1] or x2 > rail[2] or y2 > rail[3]:
            result.failures.append(f"tie {tie.name} at {span(tie.box)} is not under the VEE "
                                   f"rail ({span(rail)})")
        if tie.activ[1] != numbers["ptap_y"]:
            result.failures.append(f"tie {tie.name} has its Activ from y = {um(tie.activ[1])} um, "
                                   f"not ptap_y = {um(numbers['ptap_y'])} um")

    # Centres in half units
    centres = sorted((t.activ[0] + t.activ[2], t.name) for t in layout.ties)
    result.centres_um = [(name, c * UNIT_UM / 2) for c, name in centres]
    gaps = [(b[0] - a[0], a, b) for a, b in zip(centres, centres[1:])]
    if gaps:
        result.largest_gap_um = max(g for g, _, _ in gaps) * UNIT_UM / 2
    for gap, a, b in gaps:
        if gap > 2 * pitch:
            result.failures.append(f"ties {a[1]} and {b[1]} (x = {a[0] * UNIT_UM / 2:.3f} and "
                                   f"{b[0] * UNIT_UM / 2:.3f} um) are {gap * UNIT_UM / 2:.3f} um "
                                   f"apart, more than ptap_pitch = {um(pitch)} um")

    # Rows can mirror a cell, so an edge can meet its own mirror image and the gap across it is
    # then twice that margin. Each margin is held to half the pitch, which bounds the gap across
    # any abutment of two cells that keep the rule.
    left = centres[0][0]
    right = 2 * width - centres[-1][0]
    result.margins_um = (left * UNIT_UM / 2, right * UNIT_UM / 2)
    for side, margin, tie in (("left", left, centres[0][1]), ("right", right, centres[-1][1])):
        if margin > pitch:
            result.failures.append(f"{side} margin {margin * UNIT_UM / 2:.3f} um (edge to tie "
                                   f"{tie}) is more than half of ptap_pitch = {um(pitch)} um")


def _pins(layout, numbers, tech, result, width):
    site, pin_w = numbers["site_w"], numbers["pin_w"]
    metal2 = tech.types["metal2"]
    covered = [r for layer in tech.bearing["metal2"] for r in layout.paint.get(layer, [])]
    tracks = {}
    for lb in layout.labels:
        if not lb.port or lb.layer != metal2:
            continue
        x1, y1, x2, y2 = lb.rect
        if abs((x2 - x1) - pin_w) > 1:
            result.failures.append(f"pin {lb.text} is {um(x2 - x1)} um wide, not pin_w = "
                                   f"{um(pin_w)} um")
        # Track k has its centre at (k + 0.5) site_w, so 2 x centre = (2k + 1) site_w
        k = round((x1 + x2) / (2 * site) - 0.5)
        if abs(x1 + x2 - (2 * k + 1) * site) > 1:
            result.failures.append(f"pin {lb.text} is centred on x = {(x1 + x2) * UNIT_UM / 2:.4f}"
                                   f" um, off the track grid (nearest track {k} at "
                                   f"{(2 * k + 1) * site * UNIT_UM / 2:.3f} um)")
        if x1 < 0 or x2 > width:
            result.failures.append(f"pin {lb.text} at {span(lb.rect)} is outside the cell")
        holes = uncovered(covered, lb.rect)
        if holes:
            result.failures.append(f"pin {lb.text}: no metal2 under its label at {span(holes[0])}")
        tracks.setdefault(lb.text, set()).add(k)

    for p, ks in sorted(tracks.items()):
        if len(ks) > 1:
            result.failures.append(f"pin {p} has metal2 labels on tracks "
                                   f"{', '.join(map(str, sorted(ks)))}")
    for p in sorted(tracks):
        n = p + "N"
        if n not in tracks or len(tracks[p]) > 1 or len(tracks[n]) > 1:
            continue
        kp, kn = min(tracks[p]), min(tracks[n])
        if kn != kp + 1:
            result.failures.append(f"pair {p}, {n} is on tracks {kp}, {kn}, not on adjacent "
                                   "tracks with P first")


def check(layout, numbers, tech):
    result = Result(layout.cell)
    site, height, rail = numbers["site_w"], numbers["site_h"], numbers["rail_w"]

    # Outline
    if layout.outline is None:
        result.failures.append("no FIXED_BBOX property, so no outline")
        return result
    x1, y1, width, top = layout.outline
    result.width_um = width * UNIT_UM
    if (x1, y1) != (0, 0):
        result.failures.append(f"outline starts at ({um(x1)}, {um(y1)}) um, not at the origin")
    if width <= 0 or width % site:
        result.failures.append(f"width {um(width)} um is not a whole number of "
                               f"{um(site)} um sites")
    if top != height:
        result.failures.append(f"height {um(top)} um, not site_h = {um(height)} um")

    # Rails and VBIAS track
    _band(layout, tech, result, "metal1", "VEE rail", (0, 0, width, rail))
    _band(layout, tech, result, "metal1", "VCC rail", (0, top - rail, width, top))
    vbias = numbers["vbias_y"]
    _band(layout, tech, result, "metal3", "VBIAS track",
          (0, vbias, width, vbias + numbers["vbias_w"]))

    _ties(layout, numbers, result, width)
    _pins(layout, numbers, tech, result, width)
    return result


def check_file(path, numbers, tech):
    return check(load(path, tech), numbers, tech)


# COMMAND LINE

def main(argv=None):
    ap = argparse.ArgumentParser(description="Template numbers of magic/template.tcl on drawn "
                                             "Magic cells")
    ap.add_argument("mag", nargs="+", help="cells/CELL/CELL.mag")
    ap.add_argument("--template", default=str(TEMPLATE), help="the template's numbers")
    args = ap.parse_args(argv)
    try:
        numbers = read_template(args.template)
        tech = read_tech()
    except TemplateError as e:
        print(f"template: {e}", file=sys.stderr)
        return 2

    status = 0
    for path in args.mag:
        try:
            result = check_file(path, numbers, tech)
        except TemplateError as e:
            print(f"template: {e}", file=sys.stderr)
            status = 2
            continue
        print(result.line())
        for failure in result.failures:
            print(f"template: {result.cell}: {failure}", file=sys.stderr)
        if result.failures and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
