# ------------------------------------------------------------------------
# wirecap.py  interconnect spread and scaled wire capacitors
# ------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from brulat.spicedata import DataError, figure, note

PROGRAM = "brulat.wirecap"

CORNERS = ("min", "nom", "max")
VARIANTS = ("calibre", "magic", "spef_extractor")

# The calibre tables are the ones whose min, nom and max files order every
# entry. The magic tables hold about twice the nominal coupling in both the
# min and the max file, and the spef_extractor tables hold the same
# capacitance in all three, so neither gives a spread.
SOURCE = "calibre"

# Factors are rounded outward to this step.
STEP = 0.05


# ------------------------------------------------------------------------
# Tables of the drawn column
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Choice:
    layer: str
    metal: int           # OpenRCX numbering: 1 is li1, 2 met1, 3 met2
    context: str         # planes below and above, as the file names them
    spacing: tuple       # drawn spacings to a neighbour, um


# li1 local wiring at 0.17 to 0.5 um, met1 word lines and I/O links at 0.14
# to 0.42 um, met2 bitlines beside their supply tracks at 0.31 to 0.53 um.
# Nothing is drawn above met2.
CHOICES = [
    Choice("li1", 1, "OVER 0", (0.17, 0.51)),
    Choice("li1", 1, "UNDER 2", (0.17, 0.51)),
    Choice("li1", 1, "UNDER 3", (0.17, 0.51)),
    Choice("met1", 2, "OVER 0", (0.14, 0.42)),
    Choice("met1", 2, "OVER 1", (0.14, 0.42)),
    Choice("met1", 2, "UNDER 3", (0.14, 0.42)),
    Choice("met1", 2, "OVER 1 UNDER 3", (0.14, 0.42)),
    Choice("met2", 3, "OVER 0", (0.28, 0.56)),
    Choice("met2", 3, "OVER 1", (0.28, 0.56)),
    Choice("met2", 3, "OVER 2", (0.28, 0.56)),
]


@dataclass(frozen=True)
class Row:
    spacing: float
    coupling: float
    ground: float
    resistance: float


@dataclass(frozen=True)
class Table:
    width: float
    rows: tuple


def rule_path(corner, variant=SOURCE, root=None):
    root = Path(root or os.environ.get("PDK_ROOT", ""))
    return (root / "sky130A" / "libs.tech" / "openlane"
            / f"rules.openrcx.sky130A.{corner}.{variant}")


# ------------------------------------------------------------------------
# OpenRCX rule files
# ------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADERS = [re.compile(pattern) for pattern in (
    r"Extraction Rules for OpenRCX",
    r"DIAGMODEL (ON|OFF)",
    r"LayerCount \d+",
    rf"DensityRate( {NUMBER})+",
    r"DensityModel \d+",
    r"END DensityModel \d+",
    rf"WIDTH Table \d+ entries:( {NUMBER})*",
    r"Metal \d+ (RESOVER|OVER|UNDER|DIAGUNDER|OVERUNDER)",
)]
TITLE = re.compile(r"Metal (\d+) ((?:RESOVER|OVER|UNDER|DIAGUNDER)(?: \d+)"
                   r"(?: UNDER \d+)?)")
DIST = re.compile(rf"DIST count (\d+) width ({NUMBER})")


def parse_rules(text, path="rules"):
    """Tables of an OpenRCX rule file by (metal, context).

    Each table row is spacing, coupling, ground (fringe and area) and
    resistance per um. Any line outside the known forms is an error.
    """
    tables = {}
    lines = [line.split() for line in text.splitlines()]
    index = 0
    title = None
    while index < len(lines):
        words = lines[index]
        line = " ".join(words)
        number = index + 1
        index += 1
        if not words:
            continue
        found = TITLE.fullmatch(line)
        if found:
            title = (int(found.group(1)), found.group(2))
            continue
        found = DIST.fullmatch(line)
        if found:
            if title is None:
                raise DataError(path, f"line {number}: DIST with no Metal "
                                      f"title before it")
            count = int(found.group(1))
            rows = []
            for offset in range(count):
                if index + offset >= len(lines):
                    raise DataError(path, f"line {number}: table ends after "
                                          f"{offset} of {count} rows")
                fields = lines[index + offset]
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    values = []
                if len(values) != 4 or not all(map(math.isfinite, values)):
                    raise DataError(path, f"line {index + offset + 1}: "
                                          f"expected 4 numbers, found "
                                          f"'{' '.join(fields)}'")
                rows.append(Row(*values))
            index += count
            if index >= len(lines) or lines[index] != ["END", "DIST"]:
                raise DataError(path, f"line {index + 1}: expected END DIST "
                                      f"after {count} rows")
            index += 1
            if title in tables:
                raise DataError(path, f"line {number}: second table for "
                                      f"Metal {title[0]} {title[1]}")
            tables[title] = Table(float(found.group(2)), tuple(rows))
            title = None
            continue
        if any(header.fullmatch(line) for header in HEADERS):
            continue
        raise DataError(path, f"line {number}: unknown line '{line}'")
    if not tables:
        raise DataError(path, "no tables")
    return tables


def read_rules(root=None, variant=SOURCE):
    found = {}
    for corner in CORNERS:
        path = rule_path(corner, variant, root)
        try:
            text = path.read_text()
        except OSError as error:
            raise DataError(path, f"can't read the rule file: {error}") from None
        found[corner] = parse_rules(text, path)
    return found


# ------------------------------------------------------------------------
# Ratios and factors
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Ratio:
    choice: Choice
    spacing: float       # 0 for the isolated wire
    part: str            # coupling or ground
    low: float           # min over nom
    high: float          # max over nom


def table_of(rules, corner, choice):
    try:
        return rules[corner][(choice.metal, choice.context)]
    except KeyError:
        raise DataError(f"{corner} rules", f"no table Metal {choice.metal} "
                                           f"{choice.context}") from None


def ratios(rules, choices=CHOICES):
    """min/nom and max/nom of coupling and ground at the drawn spacings.

    The row where the coupling is zero is the isolated wire and gives
    ground alone.
    """
    found = []
    for choice in choices:
        tables = {corner: table_of(rules, corner, choice)
                  for corner in CORNERS}
        spacings = {corner: [row.spacing for row in table.rows]
                    for corner, table in tables.items()}
        if spacings["min"] != spacings["nom"] or spacings["max"] != spacings["nom"]:
            raise DataError("rules", f"Metal {choice.metal} {choice.context}: "
                                     f"the corners have different spacings")
        low, high = choice.spacing
        for rows in zip(*(tables[corner].rows for corner in CORNERS)):
            least, nominal, most = rows
            isolated = nominal.coupling == 0
            if not isolated and not low <= nominal.spacing <= high:
                continue
            parts = ["ground"] if isolated else ["coupling", "ground"]
            for part in parts:
                values = [getattr(row, part) for row in rows]
                if values[1] <= 0:
                    raise DataError("rules", f"Metal {choice.metal} "
                                             f"{choice.context}: nominal "
                                             f"{part} {values[1]:g} at "
                                             f"{nominal.spacing:g} um")
                found.append(Ratio(choice, 0.0 if isolated else nominal.spacing,
                                   part, values[0] / values[1],
                                   values[2] / values[1]))
    if not found:
        raise DataError("rules", "no table row at the drawn spacings")
    return found


def factors(found, step=STEP):
    """One low and one high wire scale, the extreme ratios rounded outward.

    Every capacitor of a net scales by no more than the most moving part
    of any wire, so scaling all of them by the extreme bounds each net.
    """
    low = min(ratio.low for ratio in found)
    high = max(ratio.high for ratio in found)
    if not low < 1.0 < high:
        raise DataError("rules", f"no spread: min/nom reaches {low:.3f} and "
                                 f"max/nom {high:.3f}")
    return (math.floor(low / step + 1e-9) * step,
            math.ceil(high / step - 1e-9) * step, low, high)


def reversed_entries(found):
    """Entries where min is above nom or max below it."""
    return [ratio for ratio in found if ratio.low > 1.0 or ratio.high < 1.0]


def spread(root=None, variant=SOURCE):
    found = ratios(read_rules(root, variant))
    return found, factors(found)


# ------------------------------------------------------------------------
# SPICE capacitors
# ------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_value(text):
    found = VALUE.fullmatch(text)
    if not found:
        raise ValueError(f"'{text}' is not a SPICE number")
    scale = SUFFIXES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def check_scale(scale):
    if not (isinstance(scale, (int, float)) and math.isfinite(scale)
            and scale > 0):
        raise DataError("scale", f"wire scale must be a positive number, "
                                 f"not {scale!r}")


# Estimated wire loads of the split-supply schematic macro's columns, word
# lines and spines, fF
BITLINE_FF = 12
WORDLINE_FF = 9
SPINE_FF = 12
GROUP_FF = 3           # a gated predecode line along four rows


def wire(femtofarads):
    """An estimated load written against the corner's wire parameter."""
    return f"{{{femtofarads}f*wire}}"


# The scale given to scale_line takes the corner's wire parameter's place.
CORNER_WIRE = re.compile(r"\{(.+)\*wire\}")


def scale_line(line, scale, path, number):
    """A capacitor line with its value times scale; it must be NAME N1 N2 VALUE."""
    fields = line.split()
    if len(fields) != 4:
        raise DataError(path, f"line {number}: capacitor is not "
                              f"'name node node value': '{line.strip()}'")
    value = fields[3]
    estimate = CORNER_WIRE.fullmatch(value)
    if estimate:
        value = estimate.group(1)
    try:
        farads = spice_value(value)
    except ValueError as error:
        raise DataError(path, f"line {number}: {error}") from None
    if farads <= 0:
        raise DataError(path, f"line {number}: capacitor of {farads:g} F")
    return f"{fields[0]} {fields[1]} {fields[2]} {farads * scale:.6g}", farads


@dataclass(frozen=True)
class Scaled:
    text: str
    count: int
    farads: float        # sum before scaling


def scale_capacitors(text, scale, path="netlist", subcircuit=None):
    """Every capacitor of the text, or of one subcircuit, times scale.

    Other lines are kept as they are. A capacitor continued on a '+' line,
    a subcircuit missing or open at the end, or no capacitor at all is an
    error.
    """
    check_scale(scale)
    lines = text.splitlines()
    inside = subcircuit is None
    seen = 0
    count = 0
    farads = 0.0
    previous_scaled = False
    out = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        head = words[0].lower() if words else ""
        if subcircuit is not None:
            if head == ".subckt" and len(words) > 1:
                if inside:
                    raise DataError(path, f"line {number}: .subckt inside "
                                          f"{subcircuit}")
                if words[1].lower() == subcircuit.lower():
                    inside = True
                    seen += 1
            elif head == ".ends" and inside:
                inside = False
        if previous_scaled and head.startswith("+"):
            raise DataError(path, f"line {number}: continued capacitor line")
        previous_scaled = False
        if inside and head.startswith("c"):
            line, value = scale_line(line, scale, path, number)
            count += 1
            farads += value
            previous_scaled = True
        out.append(line)
    if subcircuit is not None:
        if seen != 1:
            raise DataError(path, f"subcircuit {subcircuit} found {seen} times")
        if inside:
            raise DataError(path, f"subcircuit {subcircuit} has no .ends")
    if count == 0:
        raise DataError(path, "no capacitor to scale"
                        + (f" in {subcircuit}" if subcircuit else ""))
    return Scaled("\n".join(out) + "\n", count, farads)


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = argv[0] if argv else None
    try:
        for variant in VARIANTS:
            found = ratios(read_rules(root, variant))
            note(PROGRAM, f"{variant}: min/nom {min(r.low for r in found):.3f} "
                          f"to {max(r.low for r in found):.3f}, max/nom "
                          f"{min(r.high for r in found):.3f} to "
                          f"{max(r.high for r in found):.3f}, "
                          f"{len(reversed_entries(found))} of {len(found)} "
                          f"entries on the wrong side of nom")
        found, (low, high, least, most) = spread(root)
    except DataError as error:
        note(PROGRAM, f"error: {error}")
        return 1
    for ratio in found:
        print(f"{ratio.choice.layer:5s} {ratio.choice.context:15s} "
              f"{ratio.spacing:5.3f} {ratio.part:8s} "
              f"{ratio.low:6.3f} {ratio.high:6.3f}")
    figure("ratio_low", least)
    figure("ratio_high", most)
    print(f"wire_scale_low = {low:.2f}")
    print(f"wire_scale_high = {high:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ------------------------------------------------------------------------
# Wire of the drawn macro
# ------------------------------------------------------------------------

def net_capacitance(text, subcircuit="brulat", path="netlist"):
    """Capacitance on each net of one subcircuit in fF, every capacitor
    counted in full on both of its nets, so that a coupling capacitor loads
    each side as a grounded one would."""
    totals = {}
    inside = False
    seen = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit.lower():
            inside = True
            seen += 1
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("c"):
            _, farads = scale_line(line, 1.0, path, number)
            for net in {words[1].lower(), words[2].lower()}:
                totals[net] = totals.get(net, 0.0) + farads * 1e15
    if seen != 1:
        raise DataError(path, f"subcircuit {subcircuit} found {seen} times")
    return totals

