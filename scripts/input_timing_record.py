#!/usr/bin/env python3
# ------------------------------------------------------------------------
# input_timing_record.py  runs the input timing jobs and their record
# ------------------------------------------------------------------------

import argparse
import csv
import json
import os
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from brulat.inputtiming import RESOLUTION_NS, SAMPLE, TABLES  # noqa: E402
from brulat.sequence import LAUNCH_NS, T_ACC_NS  # noqa: E402
from brulat.mismatch import rst_table  # noqa: E402
from input_timing import MODES  # noqa: E402

CONFIG = "signoff/brulat.toml"
OUT = Path("build/timing")
DOC = Path("doc/input_timing.rst")
CSV = Path("doc/input_timing.csv")


@dataclass(frozen=True)
class Job:
    mode: str
    kind: str
    corner: str
    vdd: float
    temp: float

    @property
    def name(self):
        # RA jobs run at both corners, so their folders carry the corner
        if self.kind == "ra":
            return f"{self.mode}_{self.kind}_{self.corner}"
        return f"{self.mode}_{self.kind}"

    @property
    def bench(self):
        return f"input_timing_{self.mode}_{self.kind}"

    def command(self):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner,
                "--at", f"vdd={self.vdd:g}", "--at", f"temp={self.temp:g}",
                "--out", str(OUT / self.name)]


# setup at the slow, cold, low-supply end and hold at the fast, hot,
# high-supply end of each mode's range
JOBS = [Job("fast", "setup", "ss", 1.62, 0), Job("fast", "hold", "ff", 1.98, 70),
        Job("lp", "setup", "ss", 1.45, 0), Job("lp", "hold", "ff", 1.65, 70)]

# RA in both directions at both ends of each mode's range
RA_JOBS = [Job("fast", "ra", "ss", 1.62, 0), Job("fast", "ra", "ff", 1.98, 70),
           Job("lp", "ra", "ss", 1.45, 0), Job("lp", "ra", "ff", 1.65, 70)]

MODE_TITLES = {"fast": "fast", "lp": "low power"}

FIGURES = {
    "ra_setup": ("RA setup", "RCLK rising"),
    "ra_hold": ("RA hold", "RCLK rising"),
    "ra_setup_rise": ("RA setup, rising", "RCLK rising"),
    "ra_setup_fall": ("RA setup, falling", "RCLK rising"),
    "ra_hold_rise": ("RA hold, rising", "RCLK rising"),
    "ra_hold_fall": ("RA hold, falling", "RCLK rising"),
    "wa_setup": ("WA setup", "WCLK rising"),
    "we_setup": ("WE setup", "WCLK rising"),
    "din_setup": ("DIN setup", "WCLK rising"),
    "wa_hold": ("WA hold", "WCLK falling"),
    "we_hold": ("WE hold", "WCLK falling"),
    "din_hold": ("DIN hold", "WCLK falling"),
    "wclk_lead": ("WCLK lead", "RCLK falling"),
}

ORDER = ["ra_setup", "ra_hold", "ra_setup_rise", "ra_setup_fall", "ra_hold_rise",
         "ra_hold_fall", "wa_setup", "we_setup", "din_setup",
         "wa_hold", "we_hold", "din_hold", "wclk_lead"]

COLUMNS = ["figure", "mode", "against", "corner", "vdd_v", "temp_c",
           "outcome", "value_ns", "last_pass_ns", "first_fail_ns",
           "range_low_ns", "range_high_ns", "commit", "date"]


# ------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True,
                          text=True, check=True)
    return done.stdout.strip()


def run_job(job, cores, commit, dirty):
    # The bench's python3 must be this one, and every job shares the same
    # ngspice slots.
    environment = dict(os.environ)
    environment["PATH"] = (str(Path(sys.executable).parent) + os.pathsep
                           + environment.get("PATH", ""))
    environment["INPUT_TIMING_SLOTS"] = str(ROOT / OUT / "slots")
    environment["INPUT_TIMING_CORES"] = str(cores)
    begun = stamp()
    start = time.monotonic()
    with open(ROOT / OUT / f"{job.name}.log", "w") as stream:
        done = subprocess.run(job.command(), cwd=ROOT, stdout=stream,
                              stderr=subprocess.STDOUT, env=environment)
    return {"commit": commit, "dirty": dirty, "cores": cores,
            "command": shlex.join(job.command()), "start": begun, "end": stamp(),
            "seconds": round(time.monotonic() - start), "status": done.returncode}


def stamp():
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def run_all(cores, jobs=JOBS, summary="run.json"):
    """Run the jobs side by side and record each one under its name in the
    summary, keeping the entries of jobs that were not run this time."""
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    commit = git("rev-parse", "--short", "HEAD")
    dirty = len(git("status", "--porcelain", "--untracked-files=no").splitlines())
    path = ROOT / OUT / summary
    info = json.loads(path.read_text()) if path.exists() else {"jobs": {}}
    with ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda job: run_job(job, cores, commit, dirty), jobs))
    for job, result in zip(jobs, results):
        info["jobs"][job.name] = result
    path.write_text(json.dumps(info, indent=1) + "\n")
    return all(result["status"] == 0 for result in results)


# ------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------

def load(job, out=OUT):
    found = sorted((ROOT / out / job.name / "spec" / job.bench).glob("*/input_timing.json"))
    if len(found) != 1:
        raise SystemExit(f"input_timing_record: {len(found)} records of "
                         f"{job.bench} under {out / job.name}, expected one")
    return json.loads(found[0].read_text())


def load_summary(path, jobs):
    """The run summary's entry of every job, each of which must have exited
    cleanly."""
    if not path.exists():
        raise SystemExit(f"input_timing_record: no run summary {path}")
    entries = json.loads(path.read_text())["jobs"]
    for job in jobs:
        if job.name not in entries:
            raise SystemExit(f"input_timing_record: {path} has no entry of {job.name}")
        if entries[job.name]["status"] != 0:
            raise SystemExit(f"input_timing_record: {job.name} exited with "
                             f"{entries[job.name]['status']}")
    return entries


def number(value):
    return "" if value is None else f"{value:.2f}"


def result_text(row):
    if row["outcome"] == "found":
        return f"{float(row['last_pass_ns']):.2f} ns"
    if row["outcome"] == "passes_range":
        return "passes at the end of the range"
    return "fails at the safe end of the range"


def sort_rows(rows):
    rows.sort(key=lambda row: (row["mode"] != "fast", ORDER.index(row["figure"]),
                               row["corner"] != "ss"))
    return rows


def rows_of(records, entries):
    """One row a figure and job."""
    rows = []
    for job, record in records:
        for item in record["figures"]:
            rows.append({"figure": item["name"], "mode": job.mode,
                         "against": FIGURES[item["name"]][1],
                         "corner": job.corner, "vdd_v": f"{job.vdd:g}",
                         "temp_c": f"{job.temp:g}", "outcome": item["outcome"],
                         "value_ns": number(item.get("last_pass_ns")
                                            if item["outcome"] == "found" else None),
                         "last_pass_ns": number(item.get("last_pass_ns")),
                         "first_fail_ns": number(item.get("first_fail_ns")),
                         "range_low_ns": number(item["low_ns"]),
                         "range_high_ns": number(item["high_ns"]),
                         "commit": entries[job.name]["commit"],
                         "date": entries[job.name]["end"]})
    return sort_rows(rows)


def is_ra(figure):
    return figure.startswith("ra_")


def write_figures_expected():
    """(figure, mode, corner) of every write-input row of the setup and
    hold jobs."""
    return {(item.name, job.mode, job.corner) for job in JOBS
            for item in TABLES[job.kind][1] if not is_ra(item.name)}


OUTCOMES = ("found", "passes_range", "fails_safe_end")


def earlier_rows(path):
    """The write-input rows of a committed record, checked complete."""
    if not path.exists():
        raise SystemExit(f"input_timing_record: no earlier record {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated by"):
        raise SystemExit(f"input_timing_record: {path} does not open with its generator line")
    table = list(csv.reader(lines[1:]))
    if not table or table[0] != COLUMNS:
        raise SystemExit(f"input_timing_record: {path} has columns "
                         f"{table[0] if table else None}, expected {COLUMNS}")

    rows = []
    for number_, fields in enumerate(table[1:], start=3):
        if len(fields) != len(COLUMNS):
            raise SystemExit(f"input_timing_record: {path} line {number_} has "
                             f"{len(fields)} fields")
        row = dict(zip(COLUMNS, fields))
        if row["figure"] not in FIGURES or row["mode"] not in MODE_TITLES \
                or row["outcome"] not in OUTCOMES:
            raise SystemExit(f"input_timing_record: {path} line {number_} is not understood")
        try:
            for column in ("vdd_v", "temp_c", "range_low_ns", "range_high_ns"):
                float(row[column])
            for column in ("value_ns", "last_pass_ns", "first_fail_ns"):
                if row[column]:
                    float(row[column])
        except ValueError:
            raise SystemExit(f"input_timing_record: {path} line {number_} has a "
                             "value that is not a number") from None
        if row["outcome"] == "found" and not row["last_pass_ns"]:
            raise SystemExit(f"input_timing_record: {path} line {number_} is found "
                             "with no last pass")
        if not is_ra(row["figure"]):
            rows.append(row)

    keys = [(row["figure"], row["mode"], row["corner"]) for row in rows]
    expected = write_figures_expected()
    if len(keys) != len(set(keys)) or set(keys) != expected:
        missing = sorted(expected - set(keys))
        extra = sorted(set(keys) - expected)
        raise SystemExit(f"input_timing_record: {path} write rows do not match the "
                         f"setup and hold jobs (missing {missing}, unexpected "
                         f"{extra}, {len(keys) - len(set(keys))} repeated)")
    return rows


def least_lead(rows, mode):
    """The least WCLK lead over both corners, or None when one corner
    found no figure because its safe end failed."""
    leads = [row for row in rows if row["mode"] == mode and row["figure"] == "wclk_lead"]
    if any(row["outcome"] == "fails_safe_end" for row in leads):
        return None
    found = [row for row in leads if row["outcome"] == "found"]
    if not found:
        return "passes at the end of the range at both corners"
    worst = min(found, key=lambda row: float(row["last_pass_ns"]))
    return f"{float(worst['last_pass_ns']):.2f} ns ({worst['corner']})"


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        stream.write("# Generated by scripts/input_timing_record.py from the RA runs "
                     "under build/timing and the write-input rows of its earlier "
                     "record. Do not edit.\n")
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[column] for column in COLUMNS])


def title(text, number_=None):
    if number_ is None:
        return f"{'=' * len(text)}\n{text}\n{'=' * len(text)}\n"
    heading = f"{number_} {text}"
    return f"{heading}\n{'=' * len(heading)}\n"


def ranges():
    """The search range of each kind of figure, as (low, high) in ns."""
    found = {}
    for _, figures in TABLES.values():
        for item in figures:
            bounds = found.setdefault(item.kind, (item.low, item.high))
            if bounds != (item.low, item.high):
                raise SystemExit(f"input_timing_record: {item.name} has its own range")
    return found


def job_label(job):
    return f"{MODE_TITLES[job.mode]} {job.corner}"


def write_doc(rows, ra_records, entries, path, fresh=False):
    span = ranges()
    write_rows = [row for row in rows if not is_ra(row["figure"])]
    write_runs = sorted({(row["commit"], row["date"]) for row in write_rows})
    lines = [".. Generated by scripts/input_timing_record.py from the RA runs under "
             "build/timing and the write-input rows of its earlier record. "
             "Do not edit.", "", title("Brulat input timing")]

    lines += ["The read address latch captures RA as RCLK rises, and the static "
              "write decoder passes WA, WE and DIN to the word line and bitlines "
              "while WCLK is high. The figures below give how close to those "
              "edges each input may change. They were taken on the macro's "
              "transistors with column 15 extracted from its drawn layout "
              "(capacitance only) and the other 15 columns from the schematic "
              "with estimated wire loads. No figure comes from the model.", "",
              "RA setup and hold are taken with all four RA bits rising and with "
              "them falling, each at both ss, 0 C and the low end of the mode's "
              "supply and ff, 70 C and the high end. The write inputs' setup is "
              "taken at the slow end, their hold at the fast end, and the WCLK "
              "lead at both. Both modes run from the corner's supply, the "
              "low-power mode with SPEED low. A positive setup is a time before "
              "the clock edge by which the input must be stable, and a negative "
              "one means the input may still change after the edge. A positive "
              "hold is a time after the edge for which the input must stay, and "
              "a negative one means it may change before the edge. Every figure "
              "is the last passing value of a bisection, which ends with a "
              f"failing value {RESOLUTION_NS * 1000:.0f} ps away.", ""]

    # figures
    lines += [title("Figures", 1), "The figures of both modes are listed below "
              "with the commit of the run that gave each. "
              "A range that holds no failure gives no figure, and the table "
              "says so. Such an input passes at the unsafe end of its range, so its "
              f"setup is no more than {span['setup'][0]:g} ns, its hold no more "
              f"than {span['hold'][0]:g} ns, or its WCLK lead at least "
              f"{span['lead'][1]:g} ns, and the true value lies outside the range "
              "searched.", ""]
    table = [["Figure", "Mode", "Against", "Corner", "Supply (V)", "Temp (C)",
              "Result", "Last pass (ns)", "First fail (ns)", "Commit"]]
    for row in rows:
        table.append([FIGURES[row["figure"]][0], MODE_TITLES[row["mode"]],
                      row["against"], row["corner"], row["vdd_v"], row["temp_c"],
                      result_text(row), row["last_pass_ns"],
                      row["first_fail_ns"], row["commit"]])
    lines += [rst_table(table)]

    lead_rows = [["Mode", "Least WCLK lead over ss and ff"]]
    for mode in ("fast", "lp"):
        lead = least_lead(rows, mode)
        lead_rows.append([MODE_TITLES[mode],
                          lead if lead else "no figure, a corner fails with no lead"])
    lines += ["The least WCLK lead of the two corners is given below.", "",
              rst_table(lead_rows)]

    # criteria
    t_acc = (f"{T_ACC_NS['fast']:.2f} ns in fast mode and {T_ACC_NS['lp']:.2f} ns "
             "in low-power mode")
    lines += [title("Pass criteria", 2),
              "Each figure moves one input in a cycle of its own while every other "
              f"input is launched {LAUNCH_NS:g} ns after the RCLK rising edge and "
              "WCLK is the complement of RCLK. DOUT is read as a word "
              f"{SAMPLE * 100:.0f}% into each read cycle, a bit being one above 80% "
              "and zero below 20% of VDD. A bit between the two fails. A timed "
              "read must also meet the datasheet's t_acc "
              f"({t_acc}), its access being the last crossing of VDD/2 of the "
              "latest DOUT bit after the RCLK edge, as the read benches take it.", "",
              "The criteria are the following.", "",
              "- RA setup and hold. The read of the cycle returns the intended word on "
              "every bit within t_acc. The neighbouring reads return their "
              "own words. For hold, the cycle in which RA moves early must still "
              "return the old address's word.",
              "- WA, WE and DIN setup and hold. The target word holds the new data "
              "afterwards, and the word that WA moved from (setup) or to (hold) "
              "keeps its data. Both are read back through the read port in later "
              "cycles. The target and the other word hold 0x5555 before the write of "
              "0xAAAA, so the old and new data differ in every bit.",
              "- WCLK lead. The read of the cycle that writes the inverse into the "
              "word it reads still returns the old data within t_acc.", ""]

    # method
    lines += [title("Method", 3),
              "Each job simulates one deck a step. The deck of a write-input job "
              "writes words 0 and 1 with 0x0000 and 0xFFFF for the timed reads, "
              "then gives every input its own cycle, so all the searches of a job "
              "advance together. Setup moves the input from its previous value to "
              "the new one the stated time before the edge, and hold moves it to "
              "the next cycle's value the stated time after the edge, where the "
              "next cycle has WE low. A setup move comes later than the normal "
              "launch and a hold move earlier, so every other input of the move's "
              "cycle stays at its normal launch.", "",
              "The RA decks write words 0 and 15 instead, and move all four RA "
              "bits together from one word to the other, so each figure times "
              "every bit in one direction. One RA job searches setup and hold in "
              "both directions at one corner.", "",
              "The first step of each job runs three decks side by side: every input "
              "at its normal launch (the reference, whose reads must all pass), "
              "every input at the safe end of its range, "
              "and every input at the other end. A figure is searched only when the "
              "safe end passes and the other end fails. The search ranges are "
              f"{span['setup'][0]:+g} to {span['setup'][1]:+g} ns for setup, "
              f"{span['hold'][0]:+g} to {span['hold'][1]:+g} ns for hold and "
              f"{span['lead'][0]:g} to {span['lead'][1]:g} ns for the WCLK lead.", "",
              "The decks cap the time step at "
              f"{MODES['fast']['largest'].removesuffix('n')} ns in fast mode and "
              f"{MODES['lp']['largest'].removesuffix('n')} ns in low-power mode, "
              "as the read benches do, and save only DOUT. Each deck is one signoff "
              "command bench run at the job's corner, through the configuration's "
              "models, cells and extracted edge column.", ""]

    # runs
    earlier = " and ".join(f"commit {commit} (ended {date})" for commit, date in write_runs)
    if fresh:
        carried = ("The WA, WE, DIN and WCLK lead figures come from the run of "
                   f"``make input-timing`` at {earlier}, whose RA figures are "
                   "replaced by the runs below. Their search steps are in the "
                   "job records under build/timing and are not repeated here.")
    else:
        carried = ("The WA, WE, DIN and WCLK lead figures come from the earlier run "
                   f"of ``make input-timing`` at {earlier}, and are carried over "
                   "from doc/input_timing.csv as that run recorded them. The read "
                   "address latch and the write decoder and drivers have changed "
                   "since, and they were not run again. Their search steps and reference "
                   "access times are given in the record of that commit and are "
                   "not repeated here. That run judged each timed read against "
                   "5% over its reference read, not against t_acc, and ran the "
                   "low-power decks at a 0.25 ns step. The RA figures of that run "
                   "were taken in one direction only and are replaced by the runs "
                   "below.")
    lines += [title("Runs", 4), carried, "",
              "Each RA job is one signoff command, given below with the commit it "
              "ran at, its times and the number of ngspice runs at once (each one "
              "thread) shared by the jobs that ran together.", ""]
    run_rows = [["Job", "Commit", "Start", "End", "Wall time (min)", "ngspice runs",
                 "Decks", "Exit status"]]
    command_rows = [["Job", "Command"]]
    for job, record in ra_records:
        entry = entries[job.name]
        commit = entry["commit"] + (f" with {entry['dirty']} tracked files changed"
                                    if entry.get("dirty") else "")
        run_rows.append([job_label(job), commit, entry["start"], entry["end"],
                         f"{entry['seconds'] / 60:.0f}", str(entry["cores"]),
                         str(record["runs"]), str(entry["status"])])
        command_rows.append([job_label(job), entry["command"]])
    lines += [rst_table(run_rows), "The commands were the following.", "",
              rst_table(command_rows)]

    access_rows = [["Job", "Cycle", "Reference access (ns)"]]
    for job, record in ra_records:
        for cycle, access in sorted(record["reference_access_ns"].items(),
                                    key=lambda pair: int(pair[0])):
            access_rows.append([job_label(job), cycle, f"{access:.3f}"])
    lines += ["The RA reference runs gave the following access times of the "
              f"timed reads, against t_acc of {t_acc}.", "", rst_table(access_rows)]

    # every RA search, failures and range ends included
    search_rows = [["Job", "Figure", "Outcome", "Value (ns)", "Verdict", "First fault"]]
    for job, record in ra_records:
        for item in record["figures"]:
            if not item["runs"]:
                raise SystemExit(f"input_timing_record: {job.name} {item['name']} "
                                 "has no search steps")
            for probe in item["runs"]:
                fault = probe["faults"][0] if probe["faults"] else ""
                if len(probe["faults"]) > 1:
                    fault += f" (and {len(probe['faults']) - 1} more)"
                search_rows.append([job_label(job), FIGURES[item["name"]][0],
                                    item["outcome"].replace("_", " "),
                                    f"{probe['value_ns']:+.2f}",
                                    "pass" if probe["passed"] else "fail", fault])
    lines += ["Every value that the RA searches tried is listed below in the "
              "order in which it was run, the range ends first.", "",
              rst_table(search_rows)]
    path.write_text("\n".join(lines))


def write_record(out=OUT, doc=DOC, table=CSV, fresh=False):
    """The record of the RA jobs in both directions and the write-input rows,
    carried over from the committed table unless the setup and hold jobs
    were just run."""
    entries = load_summary(ROOT / out / "run_ra.json", RA_JOBS)
    ra_records = [(job, load(job, out)) for job in RA_JOBS]
    for job, record in ra_records:
        if (record["mode"], record["corner"]) != (job.mode, job.corner) \
                or abs(record["vdd"] - job.vdd) > 1e-9 or abs(record["temp"] - job.temp) > 1e-9:
            raise SystemExit(f"input_timing_record: {job.name} record is of "
                             f"{record['mode']} {record['corner']} {record['vdd']} V "
                             f"{record['temp']} C")
        if record.get("t_acc_ns") != T_ACC_NS[job.mode]:
            raise SystemExit(f"input_timing_record: {job.name} record judged access "
                             f"against {record.get('t_acc_ns')} ns, not the t_acc "
                             f"of {T_ACC_NS[job.mode]:g} ns")
        names = sorted(item["name"] for item in record["figures"])
        if names != sorted(item.name for item in TABLES["ra"][1]):
            raise SystemExit(f"input_timing_record: {job.name} has figures {names}")

    if fresh:
        write_entries = load_summary(ROOT / out / "run.json", JOBS)
        write_rows = [row for row in rows_of([(job, load(job, out)) for job in JOBS],
                                             write_entries)
                      if not is_ra(row["figure"])]
    else:
        write_rows = earlier_rows(ROOT / table)
    rows = sort_rows(write_rows + rows_of(ra_records, entries))
    write_csv(rows, ROOT / table)
    write_doc(rows, ra_records, entries, ROOT / doc, fresh)


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="input_timing_record.py")
    parser.add_argument("--cores", type=int, default=3,
                        help="ngspice runs at once over every job, each one thread")
    parser.add_argument("--doc-only", action="store_true",
                        help="write the record from the RA runs already in build/timing")
    parser.add_argument("--ra", action="store_true",
                        help="run only the RA jobs of both directions, then the record")
    parser.add_argument("--mode", choices=sorted(MODE_TITLES),
                        help="run only the jobs of this mode")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")

    passed = True
    jobs = RA_JOBS if args.ra else JOBS
    if args.mode:
        jobs = [job for job in jobs if job.mode == args.mode]
    if not args.doc_only:
        passed = run_all(args.cores, jobs, "run_ra.json" if args.ra else "run.json")
    write_record(fresh=not args.ra and not args.doc_only)
    if not passed:
        print("input_timing_record: a job failed, see build/timing/*.log",
              file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
