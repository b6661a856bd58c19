# ------------------------------------------------------------------------
# spicedata.py  reader of ngspice wrdata tables
# ------------------------------------------------------------------------

import argparse
import re
import sys

import numpy as np


class DataError(Exception):
    def __init__(self, path, fault):
        super().__init__(f"{path}: {fault}")
        self.path = path
        self.fault = fault


class Table:
    def __init__(self, path, names, values):
        self.path = path
        self.names = names
        self.values = values

    @property
    def rows(self):
        return self.values.shape[0]

    def column(self, index):
        return self.values[:, index]

    def fail(self, fault):
        raise DataError(self.path, fault)


# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, min_rows=2):
    try:
        with open(path, "rb") as stream:
            raw = stream.read()
    except FileNotFoundError:
        raise DataError(path, "file not found") from None
    except OSError as error:
        raise DataError(path, f"cannot be read ({error.strerror})") from None

    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as error:
        fault = f"garbled, byte {error.start} is not text"
        raise DataError(path, fault) from None

    if not text.strip():
        raise DataError(path, "file is empty")

    # ngspice ends every row with a line end, so a missing one means the
    # writer was stopped inside the last row
    if not text.endswith("\n"):
        raise DataError(path, "truncated, the last line is cut short")

    lines = text[:-1].split("\n")

    # header
    names = lines[0].split()
    if not names:
        raise DataError(path, "line 1 is blank where the header belongs")
    if any(is_number(name) for name in names):
        raise DataError(path, "no header line, line 1 holds numbers")
    if len(names) < 2:
        raise DataError(path, f"header names one column ('{names[0]}')")
    lowered = [name.lower() for name in names]
    for name in names:
        if lowered.count(name.lower()) > 1:
            raise DataError(path, f"header names column '{name}' twice")

    # rows
    width = len(names)
    fields = []
    last = len(lines)
    for number, line in enumerate(lines[1:], start=2):
        values = line.split()
        if not values:
            raise DataError(path, f"line {number} is blank")
        if len(values) != width:
            where = "last line" if number == last else f"line {number}"
            raise DataError(path, f"{where} holds {len(values)} values, "
                                  f"the header names {width} columns")
        fields.append(values)

    if len(fields) < min_rows:
        raise DataError(path, f"holds {len(fields)} data rows, "
                              f"at least {min_rows} are needed")

    try:
        values = np.array(fields, dtype=float)
    except ValueError:
        values = None
    if values is None or not np.isfinite(values).all():
        raise DataError(path, find_bad_value(fields, names))
    return Table(path, names, values)


def find_bad_value(fields, names):
    for row, items in enumerate(fields):
        for index, item in enumerate(items):
            where = f"line {row + 2}, column '{names[index]}'"
            if not is_number(item):
                return f"garbled, {where} holds '{item}', not a number"
            if not np.isfinite(float(item)):
                return f"{where} holds {item}, not a finite number"
    return "garbled, a value cannot be read as a number"


# ------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------

VOLTAGE = re.compile(r"^v\((.+)\)$", re.IGNORECASE)


def bare_name(name):
    match = VOLTAGE.match(name)
    return (match.group(1) if match else name).lower()


def check_width(table, width, layout):
    if len(table.names) != width:
        table.fail(f"header names {len(table.names)} columns "
                   f"({' '.join(table.names)}), expected {width} ({layout})")


def check_scale(table, expected):
    if table.names[0].lower() != expected:
        table.fail(f"first column is '{table.names[0]}', "
                   f"expected '{expected}'")


def monotonic_direction(table, index):
    steps = np.diff(table.column(index))
    if (steps > 0).all():
        return 1
    if (steps < 0).all():
        return -1
    table.fail(f"column '{table.names[index]}' is not a strictly "
               f"monotonic sweep")


# ------------------------------------------------------------------------
# Writing, in the layout of wrdata
# ------------------------------------------------------------------------

def write_table(path, names, columns):
    rows = np.column_stack([np.asarray(column, dtype=float)
                            for column in columns])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in rows:
        lines.append(" " + " ".join(f"{value:<15.8e}" for value in row))
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------

def figure(name, value):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}")
    else:
        print(f"{name} = {float(value):.6g}")


def note(program, message):
    print(f"{program}: {message}", file=sys.stderr)


def run(program, body, argv):
    try:
        return body(argv)
    except DataError as error:
        note(program, f"error: {error}")
        return 1


def cycle_parser(program):
    """Arguments shared by the commands that read DOUT cycle by cycle."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {program}")
    parser.add_argument("file", help="wrdata transient: time, dout0..dout15")
    parser.add_argument("--vdd", type=float, required=True,
                        help="supply in V")
    parser.add_argument("--start", type=float, required=True,
                        help="RCLK rising edge of cycle 0 in ns")
    parser.add_argument("--period", type=float, required=True,
                        help="clock period in ns")
    return parser
