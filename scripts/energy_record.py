#!/usr/bin/env python3
# ------------------------------------------------------------------------
# energy_record.py  table of the read energy of each block
# ------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brulat.mismatch import fill, rst_table  # noqa: E402

BENCH = "energy_split"
BLOCKS = {"timing_pj": "Timing block with its spine drivers",
          "ralatch_pj": "Read address latch",
          "rdec_pj": "Read decoder",
          "wdec_pj": "Write decoder",
          "wdrv_pj": "Write drivers, all 16",
          "column_pj": "Columns, 16 cells and column I/O each"}
SUM = "sum_pj"
SUPPLY = "read_energy_pj"

# The blocks share one supply through 0 V sources, so their sum may differ
# from it only by the rounding of the printed figures.
SUM_TOLERANCE = 0.001

STAMP_KEYS = ("label", "commit", "changed", "command")
SUMMARY = re.compile(rf"^{BENCH} (\w+)((?: \w+=\S+)*): (\w+=\S+(?:, \w+=\S+)*)$")
EFFORT = {"timepoints": r"Transient timepoints\s*=\s*(\S+)",
          "seconds": r"Transient analysis time\s*=\s*(\S+)"}


class RecordError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    label: str
    commit: str
    changed: list
    command: str
    corner: str = ""
    condition: str = ""
    figures: dict = field(default_factory=dict)
    effort: dict = field(default_factory=dict)

    @property
    def column(self):
        return "schematic" if "--schematic" in self.command.split() else "extracted"


# ------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------

def read_stamp(folder):
    path = folder / "run.txt"
    if not path.is_file():
        raise RecordError(f"{path}: missing, run make energy-split")
    stamp = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, value = line.partition(" ")
        if key not in STAMP_KEYS:
            raise RecordError(f"{path}:{number}: unknown key {key!r}")
        stamp[key] = value.strip()
    lacking = [key for key in STAMP_KEYS if key not in stamp and key != "changed"]
    if lacking:
        raise RecordError(f"{path}: no {', '.join(lacking)}")
    if not re.fullmatch(r"[0-9a-f]{40}", stamp["commit"]):
        raise RecordError(f"{path}: commit {stamp['commit']!r} is not a full hash")
    return Run(folder, stamp["label"], stamp["commit"], stamp.get("changed", "").split(),
               " ".join(stamp["command"].split()))


def read_summary(run):
    path = run.folder / "signoff.log"
    if not path.is_file():
        raise RecordError(f"{path}: missing, run make energy-split")
    text = path.read_text(errors="replace")
    failed = re.search(r"^signoff sim exit status (\d+)", text, re.MULTILINE)
    if failed:
        raise RecordError(f"{path}: signoff sim exited with status {failed.group(1)}")
    found = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} summary lines of {BENCH}, expected one")
    corner, condition, listed = found[0].groups()
    figures = {}
    for item in listed.split(", "):
        name, _, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = math.nan
        if not math.isfinite(figures[name]):
            raise RecordError(f"{path}: {name} = {value!r} is not a number")
    lacking = [name for name in [*BLOCKS, SUM, SUPPLY] if name not in figures]
    if lacking:
        raise RecordError(f"{path}: no {', '.join(lacking)}")
    run.corner, run.condition, run.figures = corner, condition.strip(), figures


def read_effort(run):
    logs = sorted((run.folder / "spec" / BENCH).glob("*/run.log"))
    if len(logs) != 1:
        raise RecordError(f"{run.folder}: {len(logs)} ngspice logs of {BENCH}, expected one")
    text = logs[0].read_text(errors="replace")
    for key, pattern in EFFORT.items():
        match = re.search(pattern, text)
        if not match:
            raise RecordError(f"{logs[0]}: ngspice printed no {key}")
        run.effort[key] = float(match.group(1))


def check_sum(run):
    blocks = sum(run.figures[name] for name in BLOCKS)
    supply = run.figures[SUPPLY]
    if supply <= 0:
        raise RecordError(f"{run.folder}: the supply delivered {supply:g} pJ a read")
    for name, value in (("the block figures", blocks), (SUM, run.figures[SUM])):
        if abs(value - supply) > SUM_TOLERANCE * supply:
            raise RecordError(f"{run.folder}: {name} add up to {value:.4f} pJ, "
                              f"the supply delivered {supply:.4f} pJ")


def read_run(folder):
    run = read_stamp(folder)
    read_summary(run)
    read_effort(run)
    check_sum(run)
    return run


# ------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------

def energy_rows(runs):
    rows = [["Block"] + [f"{run.label} (pJ)" for run in runs]]
    for name, title in BLOCKS.items():
        rows.append([title] + [f"{run.figures[name]:.4f}" for run in runs])
    rows.append(["Sum of the blocks"] + [f"{run.figures[SUM]:.4f}" for run in runs])
    rows.append(["One supply, as power_lp measures it"] + [f"{run.figures[SUPPLY]:.4f}" for run in runs])
    return rows


def run_rows(runs):
    rows = [["Run", "Commit", "Changed in the working tree", "Corner", "Condition", "Column 15",
             "Time points", "Analysis time (s)"]]
    for run in runs:
        rows.append([run.label, run.commit[:7], " ".join(run.changed) or "none", run.corner,
                     run.condition or "-", run.column, f"{run.effort['timepoints']:.0f}",
                     f"{run.effort['seconds']:.0f}"])
    return rows


def document(runs):
    folders = ", ".join(str(run.folder) for run in runs)
    title = "Brulat read energy by block"
    commands = "\n".join(f"- {run.label}: ``{run.command}``" for run in runs)
    return f""".. Generated by scripts/energy_record.py (make energy-split, make energy-doc) from the runs under {folders}. Do not edit.

{"=" * len(title)}
{title}
{"=" * len(title)}

{fill(f'''The testbench benches/energy_split.sp runs the macro with one supply pin a
block (benches/brulat_split.inc, typed out by scripts/gen_netlists.py with
the instances and net names of ip/brulat.sp, so that the wire loads of
benches/wireloads.inc apply unchanged) on the stimulus of power_lp, in
low-power mode at 25 MHz. Every block draws its current through its own 0 V
source from the one supply. The energy per read of a block is the charge
through its source over the eight read-only cycles from 1340 to 1660 ns,
times the supply voltage, divided by eight. A wire load is charged by the
block that drives it, so the clock spines count to the timing block, the
word lines to the decoders, RBL to the columns and the write bitlines to the
write drivers. The pin sources are not counted, as in power_lp.''')}

1 Energy per read
=================

{fill(f'''The energy per read of each block is given in the following table for every
run of section 2. The blocks add up to the charge of the one supply within
{SUM_TOLERANCE * 100:g} % in every run.''')}

{rst_table(energy_rows(runs))}
2 Runs
======

{fill('''Each run was made by make energy-split with one ngspice thread, and named
the commit and the files that differed from it. Column 15 is extracted from
its drawn layout by Magic, with capacitance only at typical interconnect,
unless the command takes --schematic, in which case all 16 columns are
schematic. A schematic column 15 carries no bitline wire estimate, because
benches/wireloads.inc leaves its bitlines to the extraction, so such a run is
slightly light on that column. Time points and analysis time are those that
ngspice printed.''')}

{rst_table(run_rows(runs))}
The commands were the following.

{commands}
"""


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="energy_record.py",
                                     description="Write the table of the read energy of each block.")
    parser.add_argument("folders", nargs="+", type=Path, help="run folders of make energy-split")
    parser.add_argument("--doc", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        runs = [read_run(folder) for folder in args.folders]
        labels = [run.label for run in runs]
        if len(set(labels)) != len(labels):
            raise RecordError(f"runs share a label: {labels}")
    except (RecordError, OSError) as error:
        print(f"energy_record.py: {error}", file=sys.stderr)
        return 1

    args.doc.write_text(document(runs))
    totals = ", ".join(f"{run.label} {run.figures[SUPPLY]:.3f} pJ" for run in runs)
    print(f"wrote {args.doc}: {totals}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
