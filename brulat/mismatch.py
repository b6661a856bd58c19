# ------------------------------------------------------------------------
# mismatch.py  statistics of long mismatch runs against their limits
# ------------------------------------------------------------------------

import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from brulat.spicedata import DataError, run

PROGRAM = "brulat.mismatch"

HEADER = ["row", "where", "value", "unit", "netlist"]

# signoff names a sample as "CORNER NAME=VALUE ... sample N"
WHERE = re.compile(r"^(?P<corner>[A-Za-z]\w*)(?P<conditions>(?: [a-z_]\w*=\S+)*)"
                   r" sample (?P<sample>[1-9]\d*)$")


# ------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------

@dataclass
class Case:
    row: str
    corner: str
    temp: float
    vdd: float
    unit: str
    limit: float
    values: list          # by sample, sample 1 first
    source: str

    @property
    def samples(self):
        return len(self.values)

    @property
    def least(self):
        return min(self.values)

    @property
    def least_sample(self):
        return self.values.index(self.least) + 1

    @property
    def mean(self):
        return statistics.fmean(self.values)

    @property
    def sigma(self):
        return statistics.stdev(self.values)

    @property
    def sigma_to_limit(self):
        return (self.mean - self.limit) / self.sigma

    @property
    def below_limit(self):
        return sum(value < self.limit for value in self.values)

    @property
    def label(self):
        return f"{self.row} {self.corner} {self.temp:g} C {self.vdd:g} V"


def worst_case(cases):
    """The case whose limit sits the fewest sigma below its mean."""
    return min(cases, key=lambda case: case.sigma_to_limit)


# ------------------------------------------------------------------------
# Limits and corners
# ------------------------------------------------------------------------

def read_limits(path):
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise DataError(path, "file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DataError(path, f"not TOML ({error})") from None
    rows = {row["name"]: row for row in table.get("spec", [])}
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    return rows, corners


def row_limit(path, rows, name):
    if name not in rows:
        raise DataError(path, f"holds no row '{name}'")
    row = rows[name]
    if "min" not in row or "max" in row:
        raise DataError(path, f"row '{name}' must have a lower limit alone, "
                              f"the limit sits below the mean")
    return float(row["min"]), row.get("unit", "")


# ------------------------------------------------------------------------
# Values files
# ------------------------------------------------------------------------

def read_values(path, row, samples, limits_path):
    """Cases of one row in a signoff values.csv, each holding every sample."""
    rows, corners = read_limits(limits_path)
    limit, unit = row_limit(limits_path, rows, row)

    try:
        with open(path, newline="", encoding="ascii") as stream:
            lines = list(csv.reader(stream, strict=True))
    except FileNotFoundError:
        raise DataError(path, "file not found") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise DataError(path, f"garbled ({error})") from None

    if not lines:
        raise DataError(path, "file is empty")
    if lines[0] != HEADER:
        raise DataError(path, f"line 1 is {','.join(lines[0])!r}, "
                              f"expected the header {','.join(HEADER)!r}")

    groups = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise DataError(path, f"line {number} holds {len(fields)} fields, "
                                  f"expected {len(HEADER)}")
        name, where, text, line_unit, _ = fields
        if name != row:
            continue
        match = WHERE.match(where)
        if not match:
            raise DataError(path, f"line {number}: '{where}' names no corner "
                                  f"and sample")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DataError(path, f"line {number}: value '{text}' is not a "
                                  f"finite number")
        if line_unit != unit:
            raise DataError(path, f"line {number}: unit '{line_unit}', the "
                                  f"row's limit is in '{unit}'")
        key = (match["corner"], match["conditions"].strip())
        sample = int(match["sample"])
        group = groups.setdefault(key, {})
        if sample in group:
            raise DataError(path, f"line {number}: sample {sample} of "
                                  f"{' '.join(key)} appears twice")
        group[sample] = value

    if not groups:
        raise DataError(path, f"holds no value of row '{row}'")

    cases = []
    for (corner, conditions), group in groups.items():
        where = f"{corner} {conditions}".strip()
        expected = set(range(1, samples + 1))
        if set(group) != expected:
            missing = sorted(expected - set(group))
            extra = sorted(set(group) - expected)
            raise DataError(path, f"{row} at {where} holds {len(group)} of "
                                  f"the {samples} samples asked for"
                                  + (f", sample {missing[0]} is missing"
                                     if missing else "")
                                  + (f", sample {extra[0]} is extra"
                                     if extra else ""))
        values = [group[n] for n in sorted(group)]
        if len(set(values)) == 1:
            raise DataError(path, f"{row} at {where}: every sample gives "
                                  f"{values[0]:g}, so mismatch did not act")
        settings = dict(item.split("=", 1) for item in conditions.split())
        if "vdd" not in settings:
            raise DataError(path, f"{row} at {where} names no supply")
        if "temp" in settings:
            temp = float(settings["temp"])
        elif corner in corners:
            temp = float(corners[corner]["temp"])
        else:
            raise DataError(path, f"{row} at {where}: corner '{corner}' is "
                                  f"not in {limits_path}")
        cases.append(Case(row, corner, temp, float(settings["vdd"]), unit,
                          limit, values, str(path)))
    return cases


def read_runs(runs, samples, limits_path):
    cases = []
    for run in runs:
        row, _, path = run.partition("=")
        if not row or not path:
            raise DataError(run, "expected ROW=VALUES_CSV")
        cases += read_values(Path(path), row, samples, limits_path)
    return cases


# ------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------

COLUMNS = ["Row", "Corner", "Temp (C)", "Supply (V)", "Samples",
           "Least (mV)", "Least at sample", "Mean (mV)", "Sigma (mV)",
           "Limit (mV)", "Sigma to limit", "Below limit"]


def record_fields(case):
    return [case.row, case.corner, f"{case.temp:g}", f"{case.vdd:g}",
            str(case.samples), f"{case.least:.1f}", str(case.least_sample),
            f"{case.mean:.1f}", f"{case.sigma:.1f}", f"{case.limit:g}",
            f"{case.sigma_to_limit:.2f}", str(case.below_limit)]


def fill(text):
    """A paragraph of a generated document, wrapped at 78 columns."""
    # a number keeps its unit on the same line
    joined = re.sub(r"(\d) (V|C|s|ns|ps|pJ|%)(?!\w)", "\\1\0\\2", " ".join(text.split()))
    return textwrap.fill(joined, 78, break_on_hyphens=False).replace("\0", " ")


def rst_table(rows):
    widths = [max(len(row[index]) for row in rows)
              for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{text:<{width}}"
                             for text, width in zip(rows[0], widths)).rstrip(),
             rule]
    for row in rows[1:]:
        lines.append("  ".join(f"{text:<{width}}"
                               for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def write_record(cases, csv_path, table_path):
    rows = [COLUMNS] + [record_fields(case) for case in cases]
    if csv_path:
        with open(csv_path, "w", newline="") as stream:
            csv.writer(stream).writerows(rows)
    if table_path:
        worst = worst_case(cases)
        Path(table_path).write_text(
            f".. Generated by python3 -m {PROGRAM}. Do not edit.\n\n"
            + rst_table(rows)
            + f"\nFewest sigma to the limit: {worst.label}.\n")
    return rows


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    return run(PROGRAM, body, argv)


def body(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m {PROGRAM}")
    parser.add_argument("runs", nargs="+", metavar="ROW=VALUES_CSV",
                        help="a row and the values.csv of its run")
    parser.add_argument("--samples", type=int, required=True,
                        help="samples asked of every case")
    parser.add_argument("--limits", required=True,
                        help="limits file holding the rows and corners")
    parser.add_argument("--csv", help="record as CSV")
    parser.add_argument("--table", help="record as an RST table")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2 for a sigma")

    cases = read_runs(args.runs, args.samples, args.limits)
    rows = write_record(cases, args.csv, args.table)
    for fields in rows:
        print("  ".join(fields))
    print(f"fewest sigma to the limit: {worst_case(cases).label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
