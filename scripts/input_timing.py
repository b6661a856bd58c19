#!/usr/bin/env python3
# ------------------------------------------------------------------------
# input_timing.py  input setup, hold and WCLK lead by bisection
# ------------------------------------------------------------------------

import argparse
import fcntl
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from brulat.biterrors import Outputs  # noqa: E402
from brulat.inputtiming import (RESOLUTION_NS, SAMPLE, TABLES,  # noqa: E402
                                Search, judge)
from brulat.sequence import BITS, T_ACC_NS  # noqa: E402
from brulat.spicedata import DataError, figure  # noqa: E402
from gen_stimulus import START_NS, Plan, Step, include  # noqa: E402

PROGRAM = "input_timing"

# Low-power decks cap the step at 0.05 ns, as read_lp did when the record
# was made. At the 0.25 ns print step with ngspice's default error control
# the slow edges of the low-power delay chain put access up to 0.2 ns late
# (doc/design_notes.rst, entry 22), and a timed read is judged against
# t_acc itself. read_lp now holds its error with trtol instead (entry 25),
# which these decks do not take.
MODES = {"fast": {"period": 10.0, "speed": 1, "step": "0.1n", "largest": "0.1n"},
         "lp": {"period": 40.0, "speed": 0, "step": "0.25n", "largest": "0.05n"}}

# Several jobs can share the machine's ngspice slots through lock files in
# this folder, one file a slot.
SLOT_FOLDER = "INPUT_TIMING_SLOTS"
SLOT_COUNT = "INPUT_TIMING_CORES"
POLL_S = 2


# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

def macro_lines():
    """benches/macro.inc with its includes made absolute."""
    lines = []
    for line in (ROOT / "benches" / "macro.inc").read_text().splitlines():
        if line.lower().startswith(".include"):
            path = (ROOT / "benches" / line.split()[1]).resolve()
            line = f".include {path}"
        lines.append(line)
    return lines


def build_plan(mode, kind, values):
    """The kind's cycle table with each figure's group moved to its value."""
    cycles, figures = TABLES[kind]
    period = MODES[mode]["period"]
    steps = [Step(cycle.read, cycle.write, cycle.data, address=cycle.address)
             for cycle in cycles]
    for item in figures:
        steps[item.cycle].launch[item.group] = item.launch(values[item.name], period)
    return Plan(f"input_timing_{mode}_{kind}", period, "vdd", MODES[mode]["speed"], steps)


def write_deck(folder, mode, kind, values, header, netlist):
    plan = build_plan(mode, kind, values)
    end = START_NS + len(plan.steps) * plan.period + plan.tail_ns
    moved = ", ".join(f"{name} {value:+.3f} ns" for name, value in values.items())
    nodes = " ".join(f"v(dout{bit})" for bit in range(BITS))
    lines = [f"Brulat input timing, {mode} mode, {kind}",
             f"* {moved}", "",
             f".include {header}", f".include {netlist}"]
    lines += macro_lines() + [""] + include(plan) + [""]
    lines += [f".tran {MODES[mode]['step']} {end:g}n 0 {MODES[mode]['largest']}",
              f".save {nodes}", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "run", "rusage tranpoints traniter trantime",
              f"wrdata dout.dat {nodes}", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------

@contextmanager
def slot():
    """One of the shared ngspice slots, or none when no folder is set."""
    folder = os.environ.get(SLOT_FOLDER)
    if not folder:
        yield
        return
    count = int(os.environ.get(SLOT_COUNT, "3"))
    Path(folder).mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            stream = open(Path(folder) / f"slot{index}", "w")
            try:
                fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                stream.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(stream, fcntl.LOCK_UN)
                stream.close()

            # Waiters poll every POLL_S, so the releasing job stays off the
            # slots a little longer. Without it, the job that releases a slot
            # takes it straight back and the other jobs starve.
            time.sleep(POLL_S + 1)
            return
        time.sleep(POLL_S)


def simulate(folder):
    """Run the deck in folder; a run that leaves no whole table raises."""
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    with slot():
        with open(folder / "run.log", "w") as log:
            code = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    failures = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal"))
                or "simulation(s) aborted" in line or "Timestep too small" in line]
    if code != 0 or failures:
        reason = failures[0] if failures else f"exit status {code}"
        raise DataError(folder / "run.log", f"ngspice failed: {reason}")
    return Outputs(folder / "dout.dat")


# ------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------

class Job:
    def __init__(self, args):
        self.mode = args.mode
        self.kind = args.kind
        self.vdd = args.vdd
        self.period = MODES[args.mode]["period"]
        self.t_acc = T_ACC_NS[args.mode]
        self.folder = args.dir
        self.header = args.header
        self.netlist = args.netlist
        self.jobs = args.jobs
        self.probes = args.probes
        self.figures = TABLES[args.kind][1]
        self.searches = {item.name: Search(item) for item in self.figures}
        self.reference = None
        self.runs = 0

    def values(self, chosen):
        """Every figure's value for one deck: chosen ones, and the last
        pass of every other."""
        values = {}
        for item in self.figures:
            search = self.searches[item.name]
            values[item.name] = chosen.get(item.name, search.placeholder())
        return values

    def run(self, label, values):
        folder = self.folder / "runs" / label
        write_deck(folder, self.mode, self.kind, values, self.header, self.netlist)
        outputs = simulate(folder)
        self.runs += 1
        return outputs

    def verdicts(self, outputs):
        return {item.name: judge(outputs, self.vdd, START_NS, self.period,
                                 item.reads, self.t_acc)
                for item in self.figures}

    def start(self):
        """The reference run and both ends of every range, side by side."""
        normal = {item.name: item.normal(self.period) for item in self.figures}
        safe = {name: search.value(search.safe) for name, search in self.searches.items()}
        unsafe = {name: search.value(search.unsafe) for name, search in self.searches.items()}
        with ThreadPoolExecutor(self.jobs) as pool:
            futures = [pool.submit(self.run, label, values) for label, values in
                       [("reference", normal), ("safe_end", safe), ("unsafe_end", unsafe)]]
            reference, safe_run, unsafe_run = [future.result() for future in futures]

        verdicts = self.verdicts(reference)
        broken = {name: verdict.faults for name, verdict in verdicts.items() if not verdict.passed}
        if broken:
            raise DataError(self.folder / "runs" / "reference",
                            f"a read fails with every input at its normal launch: {broken}")
        self.reference = {}
        for verdict in verdicts.values():
            self.reference |= verdict.access

        for outputs, values in ((safe_run, safe), (unsafe_run, unsafe)):
            for name, verdict in self.verdicts(outputs).items():
                search = self.searches[name]
                index = search.safe if values is safe else search.unsafe
                search.record(index, verdict.passed, verdict.faults)

    def step(self, round_number):
        """One round of probes; False once every search has ended."""
        pending = {name: search.probes(self.probes)
                   for name, search in self.searches.items() if not search.done}
        pending = {name: points for name, points in pending.items() if points}
        if not pending:
            return False
        width = max(len(points) for points in pending.values())
        decks = []
        for slot_index in range(width):
            chosen = {}
            for name, points in pending.items():
                if slot_index < len(points):
                    chosen[name] = self.searches[name].value(points[slot_index])
            decks.append((f"round{round_number:02d}_{slot_index}", chosen,
                          {name: points[slot_index] for name, points in pending.items()
                           if slot_index < len(points)}))
        with ThreadPoolExecutor(self.jobs) as pool:
            futures = [pool.submit(self.run, label, self.values(chosen))
                       for label, chosen, _ in decks]
            results = [future.result() for future in futures]

        # judge every probe before any search moves, so that a round's
        # probes all split the interval they were chosen in
        for outputs, (_, _, indices) in zip(results, decks):
            verdicts = self.verdicts(outputs)
            for name, index in indices.items():
                verdict = verdicts[name]
                self.searches[name].record(index, verdict.passed, verdict.faults)
        return True

    def record(self):
        return {"mode": self.mode, "kind": self.kind, "vdd": self.vdd,
                "period_ns": self.period, "runs": self.runs,
                "resolution_ns": RESOLUTION_NS, "t_acc_ns": self.t_acc,
                "sample": SAMPLE, "reference_access_ns": self.reference,
                "figures": [self.searches[item.name].summary() for item in self.figures]}


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{PROGRAM}: ${name} is not set, run this through signoff")
    return Path(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--mode", choices=sorted(MODES), required=True)
    parser.add_argument("--kind", choices=sorted(TABLES), required=True)
    parser.add_argument("--jobs", type=int, default=3,
                        help="ngspice runs at once, each one thread")
    parser.add_argument("--probes", type=int, default=1,
                        help="probes of each range a round, 1 for bisection")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.probes < 1:
        parser.error("--jobs and --probes must be at least 1")

    args.dir = environment_path("SIGNOFF_DIR")
    args.header = environment_path("SIGNOFF_HEADER")
    args.netlist = environment_path("SIGNOFF_NETLIST")
    args.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not args.vdd > 0:
        raise SystemExit(f"{PROGRAM}: $SIGNOFF_VDD is not a supply")

    job = Job(args)
    try:
        job.start()
        round_number = 1
        while job.step(round_number):
            round_number += 1
    except DataError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1

    record = job.record()
    record |= {"corner": os.environ.get("SIGNOFF_CORNER"),
               "temp": float(os.environ.get("SIGNOFF_TEMP", "nan"))}
    (args.dir / "input_timing.json").write_text(json.dumps(record, indent=1) + "\n")

    # figures
    for cycle, access in sorted(job.reference.items()):
        figure(f"reference_access_c{cycle}_ns", access)
    for result in record["figures"]:
        name = result["name"]
        if result["outcome"] == "found":
            figure(f"{name}_ns", result["last_pass_ns"])
            figure(f"{name}_first_fail_ns", result["first_fail_ns"])
        elif result["outcome"] == "passes_range":
            figure(f"{name}_passes_to_ns", result["last_pass_ns"])
        else:
            figure(f"{name}_fails_at_ns", result["safe_end_ns"])
    figure("runs", job.runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
