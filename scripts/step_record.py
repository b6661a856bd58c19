#!/usr/bin/env python3
# ------------------------------------------------------------------------
# step_record.py  transient step record of the long benches
# ------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brulat.mismatch import rst_table  # noqa: E402

TREES = ("before", "after")

# a time may move by 1 ps, any figure by 0.5 %, whichever is looser
TIME_TOLERANCE_NS = 0.001
SHARE_TOLERANCE = 0.005

# counts that must stay at zero, and counts that must not change
ERROR_FIGURES = ("bit_errors", "same_address_errors")
COUNT_FIGURES = ("bits_checked",)

EFFORT = {"timepoints": r"Transient timepoints\s*=\s*(\S+)",
          "iterations": r"Transient iterations\s*=\s*(\S+)",
          "seconds": r"Transient analysis time\s*=\s*(\S+)"}


class RecordError(Exception):
    pass


@dataclass
class Run:
    name: str
    commit: str
    bench: str
    corner: str
    condition: str
    tran: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    effort: dict = field(default_factory=dict)


# ------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------

def summary_lines(log):
    """(bench, corner, condition, figures) of every run that signoff sim
    printed; the figures keep their printed text."""
    pattern = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (\w+=\S+(?:, \w+=\S+)*)$")
    found = []
    for line in log.read_text().splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        bench, corner, condition, listed = match.groups()
        figures = dict(item.split("=", 1) for item in listed.split(", "))
        found.append((bench, corner, condition.strip(), figures))
    return found


def run_folder(out, tree, name, bench, corner, condition):
    parts = [corner] + [piece.replace("=", "_") for piece in condition.split()]
    folder = out / tree / name / "spec" / bench / "_".join(parts)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no run folder for {bench} {corner} {condition}")
    return folder


def tran_line(deck):
    for line in deck.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".tran":
            return {"step": words[1], "stop": words[2],
                    "largest": words[4] if len(words) > 4 else "none"}
    raise RecordError(f"{deck}: no .tran line")


def effort(log):
    text = log.read_text()
    values = {}
    for key, pattern in EFFORT.items():
        match = re.search(pattern, text)
        if not match:
            raise RecordError(f"{log}: ngspice printed no {key}")
        values[key] = float(match.group(1))
    return values


def read_tree(out, tree, names):
    runs = {}
    for name in names:
        log = out / tree / f"{name}.log"
        if not log.is_file():
            raise RecordError(f"{log}: missing, run make step-record")
        made_at = out / tree / f"{name}.commit"
        if not made_at.is_file():
            raise RecordError(f"{made_at}: missing, run make step-record")
        found = summary_lines(log)
        if not found:
            raise RecordError(f"{log}: no figures printed")
        for bench, corner, condition, figures in found:
            folder = run_folder(out, tree, name, bench, corner, condition)
            run = Run(name, made_at.read_text().strip()[:7], bench, corner, condition)
            run.tran = tran_line(folder / "run.sp")
            run.figures = figures
            run.effort = effort(folder / "run.log")
            runs[(name, corner, condition)] = run
    return runs


def same_decks(out, runs, final):
    """An after run made at an older commit stands only if the deck, its
    includes and the circuits differ from the final commit in comments
    alone."""
    for run in runs.values():
        if final.startswith(run.commit):
            continue
        paths = [f"benches/{run.bench}.sp", "benches/macro.inc", "benches/dout.inc",
                 "benches/stimulus", "ip", "layout"]
        differs = subprocess.run(["git", "-C", str(out / "after" / "tree"), "diff", "--quiet",
                                  "-I", r"^\*", run.commit, final, "--", *paths])
        if differs.returncode != 0:
            raise RecordError(f"{run.name}: its deck at {run.commit} differs from {final[:7]}")


def commit(out, tree):
    path = out / tree / "commit.txt"
    if not path.is_file():
        raise RecordError(f"{path}: missing, run make step-record")
    return path.read_text().strip()


# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

def allowed(figure, before):
    share = SHARE_TOLERANCE * abs(before)
    if figure.endswith("_ns"):
        return max(TIME_TOLERANCE_NS, share)
    if figure.endswith("_s"):
        return max(TIME_TOLERANCE_NS * 1e-9, share)
    return share


def judge(figure, before_text, after_text):
    """(change, allowance, verdict) of one figure."""
    before = float(before_text)
    after = float(after_text)
    change = after - before
    if figure in ERROR_FIGURES:
        verdict = "zero" if before == 0 and after == 0 else "ERRORS"
        return change, 0.0, verdict
    if figure in COUNT_FIGURES:
        return change, 0.0, "as printed" if before == after else "MOVED"
    if before_text == after_text:
        return change, allowed(figure, before), "as printed"
    limit = allowed(figure, before)
    return change, limit, "within" if abs(change) <= limit else "MOVED"


def compare(before, after):
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise RecordError(f"runs on one side only: {missing}")
    figure_rows = [["Run", "Corner", "Condition", "Figure", "Before", "After",
                    "Change", "Allowed", "Result"]]
    effort_rows = [["Run", "Corner", "Condition", "Commits", "Largest step (ns)",
                    "Time points", "Iterations", "Analysis time (s)"]]
    failures = []
    totals = {tree: 0.0 for tree in TREES}
    for key in before:
        old, new = before[key], after[key]
        if set(old.figures) != set(new.figures):
            raise RecordError(f"{key}: figures differ, {sorted(old.figures)} "
                              f"against {sorted(new.figures)}")
        for figure in old.figures:
            if figure.endswith("_s") and figure[:-2] + "_ns" in old.figures:
                continue
            change, limit, verdict = judge(figure, old.figures[figure],
                                           new.figures[figure])
            if verdict in ("MOVED", "ERRORS"):
                failures.append(f"{key} {figure}")
            figure_rows.append([old.name, old.corner, old.condition or "-",
                                figure, old.figures[figure], new.figures[figure],
                                f"{change:+.4g}", f"{limit:.3g}", verdict])
        effort_rows.append([
            old.name, old.corner, old.condition or "-",
            f"{old.commit} to {new.commit}",
            f"{step_ns(old)} to {step_ns(new)}",
            f"{old.effort['timepoints']:.0f} to {new.effort['timepoints']:.0f}",
            f"{old.effort['iterations']:.0f} to {new.effort['iterations']:.0f}",
            f"{old.effort['seconds']:.0f} to {new.effort['seconds']:.0f}"])
        totals["before"] += old.effort["seconds"]
        totals["after"] += new.effort["seconds"]
    return figure_rows, effort_rows, failures, totals


def step_ns(run):
    """The step that caps the run, the print step where none is given."""
    largest = run.tran["largest"]
    return (run.tran["step"] if largest == "none" else largest).rstrip("n")


# ------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------

def step_sentence(after):
    benches = {}
    for run in after.values():
        benches.setdefault(step_ns(run), set()).add(run.bench)
    parts = [f"{listed(sorted(names))} at most {step} ns"
             for step, names in sorted(benches.items(), key=lambda item: float(item[0]))]
    parts[0] = parts[0].replace(" at most", " step at most", 1)
    return listed(parts, ", and ") + "."


def listed(words, last=" and "):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + last + words[-1]


def document(out, names, commits, after, figure_rows, effort_rows, failures,
             totals):
    saved = totals["before"] - totals["after"]
    verdict = ("Every figure is unchanged or within its allowance, and no "
               "bit error was counted."
               if not failures else
               f"{len(failures)} figures moved beyond their allowance: "
               + ", ".join(failures) + ".")
    title = "Brulat transient step of the long benches"
    return reflow(f""".. Generated by scripts/step_record.py from the runs under {out}. Do not edit.

{"=" * len(title)}
{title}
{"=" * len(title)}

ngspice holds every transient step to the print step of ``.tran`` unless a
largest step is given. Each long bench gives a largest step under which its
figures stay within 1 ps or 0.5 % of a run at the print step, and the error
control still refines every edge. {step_sentence(after)} Earlier attempts are
recorded in doc/design_notes.rst.

1 Figures
=========

Each run below was made once at commit {commits['before'][:7]}, before the
step was capped, and once after it, at the commit that section 2 names. The
decks of an older commit differ from those of commit {commits['after'][:7]} in
comments alone. The figures are
those that signoff sim printed, on the schematic blocks with column 15
extracted from its drawn layout. A figure passes if it prints the same, or if
it moves by no more than 1 ps (a time) or 0.5 % of its value, whichever is
looser. Bit errors must stay at zero. A dash in the condition column stands
for the corner's own supply and temperature. {verdict}

{rst_table(figure_rows)}
2 Simulation effort
===================

The table below gives the commits of each pair of runs with ngspice's time
points, Newton iterations and analysis time, which ``rusage`` prints into
run.log in the run's folder under {out}. The analysis time of all the runs
fell from {totals['before']:.0f} s to {totals['after']:.0f} s, a saving of {saved:.0f} s
({saved / totals['before'] * 100:.0f} %). Other simulations shared the
machine during the record, so the times compare only roughly.

{rst_table(effort_rows)}
3 Runs
======

The record was made by the step-record targets of the Makefile, two ngspice
runs at a time, on worktrees of commit
{commits['before']} and of the later commits up to {commits['after']}, with one
thread for each ngspice run, and this text by ``make step-doc``. The runs
are named in the Makefile ({', '.join(names)}).
""")


def reflow(text):
    """Fills every plain paragraph to 78 columns, leaving the comment,
    titles and tables as they are."""
    filled = []
    for block in text.split("\n\n"):
        lines = block.splitlines()
        ruled = any(line.startswith(("=", "..")) for line in lines)
        if ruled:
            filled.append(block)
            continue
        # a number keeps its unit on the same line
        joined = re.sub(r"(\d) (s|ns|ps|%)\b", "\\1\0\\2", " ".join(lines))
        filled.append(textwrap.fill(joined, 78).replace("\0", " "))
    return "\n\n".join(filled)


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="step_record.py")
    parser.add_argument("out", type=Path, help="folder of make step-record")
    parser.add_argument("names", nargs="+", help="runs of make step-record")
    parser.add_argument("--doc", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        commits = {tree: commit(args.out, tree) for tree in TREES}
        runs = {tree: read_tree(args.out, tree, args.names) for tree in TREES}
        same_decks(args.out, runs["after"], commits["after"])
        figure_rows, effort_rows, failures, totals = compare(runs["before"],
                                                             runs["after"])
    except (RecordError, OSError, ValueError) as error:
        print(f"step_record.py: {error}", file=sys.stderr)
        return 1

    args.doc.write_text(document(args.out, args.names, commits, runs["after"],
                                 figure_rows, effort_rows, failures, totals))
    print(f"wrote {args.doc}, {len(figure_rows) - 1} figures, "
          f"{len(failures)} moved, analysis time {totals['before']:.0f} s "
          f"to {totals['after']:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
