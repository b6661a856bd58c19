#!/usr/bin/env python3
# ------------------------------------------------------------------------
# column_mismatch.py  mismatch record of the drawn column's read
# ------------------------------------------------------------------------

import argparse
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brulat.mismatch import fill, rst_table  # noqa: E402

BENCH = "column_read"


@dataclass
class Figure:
    name: str
    title: str
    worst: str                   # "max" or "min", the side that limits the design


ACCESS = [Figure("rwl_to_dout_ns", "RWL to DOUT, column share", "max"),
          Figure("rclk_to_dout_ns", "RCLK pin to DOUT valid", "max")]
LEAVE = [Figure("dout_leave_ns", "RCLK pin to DOUT leaving its old word", "min")]


@dataclass
class Case:
    name: str
    mode: str
    speed: float
    figures: list
    command: str = ""
    status: int = 0
    missed: list = field(default_factory=list)
    where: str = ""
    nominal: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)


CASES = {"fast_ss": ("Fast", 1.0, ACCESS),
         "lp_ss": ("Low power", 0.0, ACCESS),
         "fast_ff": ("Fast", 1.0, LEAVE),
         "lp_ff": ("Low power", 0.0, LEAVE)}

STAMP_KEYS = ("date", "commit", "dirty", "case", "end")
FOLDER = re.compile(r"^(?P<where>.+?)(?:_sample_(?P<sample>\d+))?$")
HEADER = re.compile(r"^\* run at (?P<where>[^\n]+?), res \w+, cap \w+\s*$", re.MULTILINE)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------

def read_stamp(path):
    if not path.is_file():
        raise RecordError(f"{path}: missing, run make column-mismatch")
    stamp = {"case": {}}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, value = line.partition(" ")
        if key not in STAMP_KEYS:
            raise RecordError(f"{path}:{number}: unknown key {key!r}")
        if key == "case":
            name, _, command = value.strip().partition(" ")
            stamp["case"][name] = " ".join(command.split())
        else:
            stamp[key] = value.strip()
    lacking = [key for key in STAMP_KEYS if key not in stamp]
    if lacking:
        raise RecordError(f"{path}: no {', '.join(lacking)}, the record did not finish")
    if not re.fullmatch(r"[0-9a-f]{40}", stamp["commit"]):
        raise RecordError(f"{path}: commit {stamp['commit']!r} is not a full hash")
    return stamp


def read_status(path):
    """signoff's exit status, which the Makefile logs when it is not 0, and
    the rows that missed. A failure with no missed row is no record."""
    if not path.is_file():
        raise RecordError(f"{path}: missing, run make column-mismatch")
    text = path.read_text(errors="replace")
    failed = re.search(r"^signoff sim exit status (\d+)", text, re.MULTILINE)
    missed = sorted(set(re.findall(r"^row (\w+), missed", text, re.MULTILINE)))
    if failed and not missed:
        raise RecordError(f"{path}: signoff sim exited with status {failed.group(1)} and no row missed")
    return (int(failed.group(1)) if failed else 0), missed


def run_speed(deck):
    """SPEED of a run deck, the last .param speed that it sets."""
    found = re.findall(r"^\.param speed\s*=\s*(\S+)", deck.read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise RecordError(f"{deck}: sets no speed")
    return float(found[-1])


def read_figures(run, figures):
    log = run / "run.log"
    if not log.is_file():
        raise RecordError(f"{log}: missing")
    printed = dict(VALUE.findall(log.read_text(errors="replace")))
    values = {}
    for figure in figures:
        if figure.name not in printed:
            raise RecordError(f"{log}: no {figure.name}, the run did not finish")
        try:
            values[figure.name] = float(printed[figure.name])
        except ValueError:
            raise RecordError(f"{log}: {figure.name} = {printed[figure.name]!r} is not a number")
    return values


def read_case(folder, name, samples, stamp):
    mode, speed, figures = CASES[name]
    case = Case(name, mode, speed, figures)
    if name not in stamp["case"]:
        raise RecordError(f"{folder}: the stamp names no command for {name}")
    case.command = stamp["case"][name]
    case.status, case.missed = read_status(folder / f"{name}.log")

    runs = sorted(path for path in (folder / name / "spec" / BENCH).glob("*") if path.is_dir())
    for run in runs:
        match = FOLDER.match(run.name)
        if run_speed(run / "run.sp") != speed:
            raise RecordError(f"{run}: not in {mode.lower()} mode")
        values = read_figures(run, figures)
        if match.group("sample") is None:
            if case.nominal:
                raise RecordError(f"{folder / name}: more than one run without mismatch")
            header = HEADER.search((run / "run.sp").read_text(errors="replace"))
            if not header:
                raise RecordError(f"{run / 'run.sp'}: no corner line")
            case.where, case.nominal = header.group("where"), values
        else:
            case.samples[int(match.group("sample"))] = values
    if not case.nominal:
        raise RecordError(f"{folder / name}: no run without mismatch")
    if sorted(case.samples) != list(range(1, samples + 1)):
        raise RecordError(f"{folder / name}: {len(case.samples)} mismatch samples, expected 1 to {samples}")
    return case


# ------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------

def statistics_of(case, figure):
    values = {sample: figures[figure.name] for sample, figures in case.samples.items()}
    pick = max if figure.worst == "max" else min
    worst = pick(values, key=values.get)
    nominal = case.nominal[figure.name]
    return {"nominal": nominal, "least": min(values.values()), "greatest": max(values.values()),
            "sigma": statistics.stdev(values.values()), "shift": values[worst] - nominal,
            "worst": worst}


def table_rows(cases):
    rows = [["Mode", "Corner", "Figure", "Nominal (ns)", "Least (ns)", "Greatest (ns)", "Sigma (ps)",
             "Worst sample", "Shift (ps)"]]
    for case in cases:
        for figure in case.figures:
            found = statistics_of(case, figure)
            rows.append([case.mode, case.where, figure.title, f"{found['nominal']:.3f}",
                         f"{found['least']:.3f}", f"{found['greatest']:.3f}",
                         f"{found['sigma'] * 1e3:.1f}", str(found["worst"]),
                         f"{found['shift'] * 1e3:+.1f}"])
    return rows


def document(cases, stamp, samples, folder):
    title = "Brulat column read under local mismatch"
    dirty = "" if stamp["dirty"].split()[0] == "0" else (
        f" The working tree differed from that commit in {stamp['dirty']}.")
    failed = [case for case in cases if case.status]
    statuses = "" if not failed else " " + " ".join(
        f"signoff sim exited with status {case.status} in the {case.name} case, where "
        f"{' and '.join(case.missed)} of signoff/column.toml missed their limits, and every "
        f"run of that case finished with its figures." for case in failed)
    commands = "\n".join(f"- {case.name}: ``{case.command}``" for case in cases)
    return f""".. Generated by scripts/column_mismatch.py (make column-mismatch, make column-mismatch-doc) from {folder}. Do not edit.

{"=" * len(title)}
{title}
{"=" * len(title)}

{fill(f'''The testbench benches/column_read.sp reads the drawn edge column, extracted
by Magic with capacitance only at typical interconnect, through the timing
block, the read address latch and the read decoder of the macro, with the
column I/O of the other fifteen columns on the spines. Word 15, the far
cell, is read as a zero after a one, and word 14 as a one after a zero. Every
figure below comes from this extracted column. Each case ran once without
mismatch and then {samples} times with local mismatch on every transistor of
the testbench, the timing block's included, with signoff's own fixed sample
seeds (sample N is seed N).''')}

1 Read access and output hold
=============================

{fill('''The slow corner at the low end of each supply gives the longest read, and
the fast corner at the top of each supply, 0 C and the fast wire, the
earliest DOUT departure from its old word, which bounds t_oh. RWL to DOUT is
the column's share of the access (row column_read, at most 0.8 ns in fast
mode). RCLK pin to DOUT valid is the later of the two reads, and DOUT leaves
its old word when it moves a tenth of the supply from its old level, the
earlier of the two reads, both from the RCLK pin crossing half supply. The
worst sample is the latest for access and the earliest for the departure,
and its shift is taken from the run without mismatch. The figures are given
in the following table.''')}

{rst_table(table_rows(cases))}
2 Runs
======

{fill(f'''The runs started on {stamp["date"]} at commit {stamp["commit"][:7]} and
ended on {stamp["end"]}.{dirty}{statuses} The commands, each with two
ngspice jobs of one thread, were the following.''')}

{commands}
"""


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="column_mismatch.py",
                                     description="Write the mismatch record of the column read.")
    parser.add_argument("folder", type=Path, help="output folder of make column-mismatch")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--doc", type=Path, required=True)
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2 for a sigma")

    try:
        stamp = read_stamp(args.folder / "run.txt")
        cases = [read_case(args.folder, name, args.samples, stamp) for name in CASES]
    except (RecordError, OSError) as error:
        print(f"column_mismatch.py: {error}", file=sys.stderr)
        return 1

    args.doc.write_text(document(cases, stamp, args.samples, args.folder))
    print(f"wrote {args.doc}")
    for row in table_rows(cases)[1:]:
        print("  ".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
