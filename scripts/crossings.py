#!/usr/bin/env python3
# ------------------------------------------------------------------------
# crossings.py  block benches at the range crossings, and their record
# ------------------------------------------------------------------------

import argparse
import fnmatch
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brulat.mismatch import read_values, rst_table  # noqa: E402
from brulat.spicedata import DataError  # noqa: E402

CONFIG = "benches/crossings.toml"
CONFIGS = ["signoff/brulat.limits.toml", "signoff/brulat.toml"]
LIMITS = "signoff/brulat.limits.toml"
OUT = Path("build/mc/crossings")
DOC = Path("doc/crossings.rst")
SAMPLES = 50

GROUPS = {"cell": ["hold_snm", "write_margin", "cell_leakage"],
          "macro": ["read_fast", "read_lp", "read_path", "write_hold"]}
SAMPLED = {"hold_snm": "hold_snm", "write_margin": "write_margin"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*"
                    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


# ------------------------------------------------------------------------
# Crossings and cases
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    corner: str
    temp: float
    fast: float
    low: float


CROSSINGS = [
    Crossing("slow_cold_top", "Slow and cold, top of each supply",
             "ss", 0, 1.98, 1.65),
    Crossing("fast_hot_bottom", "Fast and hot, bottom of each supply",
             "ff", 70, 1.62, 1.45),
    Crossing("fast_cold_top", "Fast and cold, top of each supply",
             "ff", 0, 1.98, 1.65),
    Crossing("rc_high_fast_hot", "ff with res and cap high, hot, bottom",
             "ff_rc_high", 70, 1.62, 1.45),
    Crossing("rc_low_slow_cold", "ss with res and cap low, cold, top",
             "ss_rc_low", 0, 1.98, 1.65),
]


@dataclass(frozen=True)
class Case:
    crossing: str
    bench: str
    corner: str
    temp: float
    vdd: float
    vdd_lp: float | None = None

    @property
    def group(self):
        return next(name for name, benches in GROUPS.items()
                    if self.bench in benches)

    @property
    def samples(self):
        return SAMPLES if self.bench in SAMPLED else 0

    @property
    def name(self):
        supply = f"{self.vdd:g}v" + (f"_{self.vdd_lp:g}v" if self.vdd_lp
                                     else "")
        return (f"{self.bench}_{self.corner}_{self.temp:g}c_{supply}"
                .replace(".", "p"))


def cases():
    found = []
    for crossing in CROSSINGS:
        def at(bench, vdd, vdd_lp=None):
            return Case(crossing.name, bench, crossing.corner, crossing.temp,
                        vdd, vdd_lp)

        for vdd in (crossing.fast, crossing.low):
            found += [at(bench, vdd) for bench in GROUPS["cell"]]
        found += [at("read_fast", crossing.fast),
                  at("read_lp", crossing.low),
                  at("read_path", crossing.fast, crossing.low),
                  at("write_hold", crossing.fast),
                  at("write_hold", crossing.low)]

    # skewed corners, both temperatures, both ends of the low-power range
    for corner in ("sf", "fs"):
        for temp in (0, 70):
            for vdd in (1.45, 1.65):
                found += [Case("skewed", bench, corner, temp, vdd)
                          for bench in ("hold_snm", "write_margin")]

    # fast mode below its supply range
    for corner, temp in (("tt", 25), ("ss", 0), ("fs", 70)):
        found.append(Case("speed_low_supply", "read_fast", corner, temp, 1.45))
    for corner, temp in (("ss", 0), ("fs", 70)):
        found.append(Case("speed_low_supply", "read_path", corner, temp,
                          1.45, 1.45))
    return found


def select(every, patterns):
    chosen = []
    for pattern in patterns:
        if pattern == "all":
            matched = every
        elif pattern in GROUPS:
            matched = [case for case in every if case.group == pattern]
        else:
            matched = [case for case in every
                       if fnmatch.fnmatch(case.name, pattern)
                       or case.crossing == pattern]
        if not matched:
            raise SystemExit(f"crossings.py: no case matches '{pattern}'")
        chosen += [case for case in matched if case not in chosen]
    return chosen


# ------------------------------------------------------------------------
# Figures and their bounds
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    unit: str
    row: str = ""           # configuration row that gives the bound
    least: float | None = None
    most: float | None = None
    digits: int = 3


FIGURES = {
    "hold_snm": [Figure("snm_mv", "SNM", "mV", row="hold_snm", digits=1)],
    "write_margin": [Figure("margin_mv", "margin", "mV", row="write_margin",
                            digits=1)],
    "cell_leakage": [Figure("leak_idle_na", "idle", "nA"),
                     Figure("leak_opposed_na", "opposed", "nA")],
    "read_fast": [Figure("access_ns", "access", "ns", row="access_fast"),
                  Figure("dout_hold_ns", "DOUT hold", "ns"),
                  Figure("dout_glitch_pct", "DOUT glitch", "% of VDD",
                         row="dout_glitch_fast", digits=2)],
    "read_lp": [Figure("access_ns", "access", "ns", row="access_lp"),
                Figure("dout_hold_ns", "DOUT hold", "ns"),
                Figure("dout_glitch_pct", "DOUT glitch", "% of VDD",
                       row="dout_glitch_lp", digits=2)],
    "read_path": [
        Figure(f"{name}_{mode}{suffix}", label, unit, row=row,
               least=least, most=most)
        for mode, latch_row in (("fast", "hold_latch_fast"),
                                ("low", "hold_latch_lp"))
        for name, label, suffix, unit, row, least, most in (
            ("tp", "T_p", "_ns", "ns", "", None, None),
            ("gap_rise", "PRE_B to RWL", "_ns", "ns", "", 0.0, None),
            ("gap_fall", "RWL to PRE_B", "_ns", "ns", "", 0.0, None),
            ("reopen", "RWL off to reopen", "_ns", "ns", "", 0.0, None),
            ("latch_close", "latch closed", "_ns", "ns", latch_row,
             None, None),
            ("selected_row", "selected RWL", "", "of supply", "", 0.9, None),
            ("wrong_row", "other RWL", "", "of supply", "", None, 0.1))],
    "write_hold": [Figure("hold_edge_ns", "WWL off", "ns",
                          row="hold_wwl_fast"),
                   Figure("hold_off_ns", "WWL on", "ns"),
                   Figure("idle_peak", "other WWL", "V", most=0.4)],
}


def row_bounds():
    rows = {}
    for path in CONFIGS:
        with open(ROOT / path, "rb") as stream:
            rows |= {row["name"]: row for row in tomllib.load(stream)["spec"]}
    return rows


def bounds(figure, rows):
    if figure.row:
        row = rows[figure.row]
        return row.get("min"), row.get("max")
    return figure.least, figure.most


def misses(bench, values, rows):
    found = []
    for figure in FIGURES[bench]:
        value = values.get(figure.name)
        if value is None:
            continue
        least, most = bounds(figure, rows)
        if least is not None and value < least:
            found.append(f"{figure.name} {value:.4g} {figure.unit}, "
                         f"below {least:g}")
        if most is not None and value > most:
            found.append(f"{figure.name} {value:.4g} {figure.unit}, "
                         f"above {most:g}")
    return found


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True,
                          text=True, check=True)
    return done.stdout.strip()


def sim_command(case, samples, out):
    words = ["signoff", "sim", CONFIG, case.bench, "--corner", case.corner,
             "--at", f"vdd={case.vdd:g}", "--at", f"temp={case.temp:g}"]
    if case.vdd_lp:
        words += ["--at", f"vdd_lp={case.vdd_lp:g}"]
    words += ["--samples", str(samples), "-j", "1", "--out", str(out)]
    return words


def run_sim(words, log):
    # The benches' post steps call python3, which must be this one.
    environment = dict(os.environ)
    environment["PATH"] = (str(Path(sys.executable).parent) + os.pathsep
                           + environment.get("PATH", ""))
    start = time.monotonic()
    with open(ROOT / log, "w") as stream:
        done = subprocess.run(words, cwd=ROOT, stdout=stream,
                              stderr=subprocess.STDOUT, env=environment)
    return done.returncode, time.monotonic() - start


def read_figures(folder):
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match[1].lower()] = float(match[2])
    return values


def signoff_says(log, bench):
    """signoff's summary line of the bench, kept when a case fails."""
    for line in (ROOT / log).read_text(errors="replace").splitlines():
        if line.startswith(f"{bench} ") or line.startswith("SIGNOFF"):
            return line.split(": ", 1)[-1][:300]
    return "signoff printed no summary of the bench"


def run_case(case, rows, stamp):
    base = OUT / case.name
    record = {"case": asdict(case), "name": case.name, "group": case.group,
              **stamp, "commands": [], "exit": [], "seconds": 0.0,
              "values": {}, "samples": None, "misses": [], "failures": []}

    # nominal run
    words = sim_command(case, 0, base / "nominal")
    code, seconds = run_sim(words, f"{base}.nominal.log")
    record["commands"].append(" ".join(words))
    record["exit"].append(code)
    record["seconds"] += seconds
    folders = sorted((ROOT / base / "nominal" / "spec" / case.bench).glob("*"))
    values = read_figures(folders[0]) if len(folders) == 1 else {}
    wanted = [figure.name for figure in FIGURES[case.bench]]
    lacking = [name for name in wanted if name not in values]
    if lacking:
        record["failures"].append(
            f"nominal run gave no {', '.join(lacking)}: "
            + signoff_says(f"{base}.nominal.log", case.bench))
    record["values"] = {name: values[name] for name in wanted
                        if name in values}
    record["misses"] += misses(case.bench, record["values"], rows)

    # mismatch samples, seeds 1 to SAMPLES as in the sign-off rows
    if case.samples:
        words = sim_command(case, case.samples, base / "samples")
        code, seconds = run_sim(words, f"{base}.samples.log")
        record["commands"].append(" ".join(words))
        record["exit"].append(code)
        record["seconds"] += seconds
        try:
            (found,) = read_values(ROOT / base / "samples" / "spec"
                                   / "values.csv", SAMPLED[case.bench],
                                   case.samples, ROOT / LIMITS)
            record["samples"] = {"count": found.samples,
                                 "least": found.least,
                                 "least_sample": found.least_sample,
                                 "mean": found.mean, "sigma": found.sigma,
                                 "below": found.below_limit,
                                 "limit": found.limit}
            if found.below_limit:
                record["misses"].append(
                    f"{found.below_limit} of {found.samples} samples below "
                    f"{found.limit:g} {found.unit}, least {found.least:.1f} "
                    f"(sample {found.least_sample})")
        except (DataError, ValueError) as error:
            record["failures"].append(
                f"samples: {error}; "
                + signoff_says(f"{base}.samples.log", case.bench))

    (ROOT / f"{base}.json").write_text(json.dumps(record, indent=1) + "\n")
    state = ("FAILED" if record["failures"] else
             "missed" if record["misses"] else "ok")
    print(f"{case.name}: {state} in {record['seconds']:.0f} s", flush=True)
    return record


# ------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------

def load_records(every):
    records = {}
    for case in every:
        path = ROOT / OUT / f"{case.name}.json"
        if path.exists():
            records[case.name] = json.loads(path.read_text())
    return records


def number(value, digits=3):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "-"
    return f"{value:.{digits}f}"


def status(record):
    if record is None:
        return "not run"
    if record["failures"]:
        return "FAILED"
    if record["misses"]:
        return "missed"
    return "ok"


def case_fields(case):
    return [case.crossing.replace("_", " "), case.corner, f"{case.temp:g}",
            f"{case.vdd:g}"]


def cell_margin_table(every, records, bench):
    rows = [["Crossing", "Corner", "Temp (C)", "Supply (V)", "Nominal (mV)",
             f"Least of {SAMPLES} (mV)", "At sample", "Mean (mV)",
             "Sigma (mV)", "Status"]]
    for case in every:
        if case.bench != bench:
            continue
        record = records.get(case.name)
        nominal = (record or {}).get("values", {}).get(FIGURES[bench][0].name)
        spread = (record or {}).get("samples") or {}
        rows.append(case_fields(case) + [
            number(nominal, 1), number(spread.get("least"), 1),
            str(spread.get("least_sample", "-")),
            number(spread.get("mean"), 1), number(spread.get("sigma"), 1),
            status(record)])
    return rst_table(rows)


def figure_table(every, records, bench, figures, supply_low=False):
    head = ["Crossing", "Corner", "Temp (C)", "Supply (V)"]
    if supply_low:
        head.append("Low-power supply (V)")
    rows = [head + [f"{figure.label} ({figure.unit})" for figure in figures]
            + ["Status"]]
    for case in every:
        if case.bench != bench:
            continue
        record = records.get(case.name)
        values = (record or {}).get("values", {})
        fields = case_fields(case)
        if supply_low:
            fields.append(f"{case.vdd_lp:g}")
        rows.append(fields + [number(values.get(figure.name), figure.digits)
                              for figure in figures] + [status(record)])
    return rst_table(rows)


def title(text, number_=None):
    line = f"{number_} {text}" if number_ else text
    return f"{line}\n{'=' * len(line)}\n\n"


def write_doc(every, records, rows):
    path_low = [figure for figure in FIGURES["read_path"]
                if "_low" in figure.name]
    path_fast = [figure for figure in FIGURES["read_path"]
                 if "_fast" in figure.name]
    runs = sorted({(record["date"], record["commit"], record["dirty"])
                   for record in records.values()})
    crossing_rows = [["Crossing", "Corner", "Process", "Res and cap",
                      "Temp (C)", "Fast-mode supply (V)",
                      "Low-power supply (V)"]]
    corners = {}
    for path in [*CONFIGS, CONFIG]:
        with open(ROOT / path, "rb") as stream:
            corners |= {corner["name"]: corner
                        for corner in tomllib.load(stream).get("corner", [])}
    for crossing in CROSSINGS:
        corner = corners[crossing.corner]
        crossing_rows.append([
            crossing.name.replace("_", " "), crossing.corner,
            corner["process"], corner.get("res", "typical"),
            f"{crossing.temp:g}", f"{crossing.fast:g}", f"{crossing.low:g}"])

    lines = [
        ".. Generated by scripts/crossings.py from the runs under "
        "build/mc/crossings. Do not edit.\n\n",
        "=" * 22 + "\nBrulat range crossings\n" + "=" * 22 + "\n\n",
        "The five sign-off corners pair the slow NMOS processes with the low "
        "end of each supply range and the fast ones with the high end. The "
        "specification's ranges also allow the combinations below, at which "
        "each block's shortest bench was run once with signoff sim. The cell "
        "benches run the schematic cell. The read benches run the macro with "
        "column 15 extracted from its drawn layout and the other columns "
        "from the schematic with estimated wire loads, and the read path and "
        "write hold benches run their schematic blocks. No figure here comes "
        "from the model. The bounds in the status columns "
        "are those of the sign-off rows, applied at conditions that the rows "
        "themselves do not name.\n\n",
        title("Crossings", 1),
        "The crossings are set with --at on a corner of the configuration. "
        "The two corners with swapped passives are defined in "
        f"{CONFIG}, which includes the sign-off configuration and stays "
        "outside CI.\n\n",
        rst_table(crossing_rows), "\n",
        "Two more sets of cases run only some benches. The skewed corners sf "
        "and fs run hold SNM and write margin at 0 and 70 C and at 1.45 and "
        "1.65 V. Fast mode below its range runs read_fast and read_path with "
        "SPEED high and the supply at 1.45 V, which the pin rule (SPEED may "
        "be 1 only while VDD is at least 1.62 V) forbids.\n\n",
        "Every case has a nominal run. Hold SNM and write margin also run "
        f"{SAMPLES} mismatch samples with seeds 1 to {SAMPLES}, the draws of "
        "the sign-off rows. A case is ok when every figure meets its bound, "
        "missed when a figure misses one, and FAILED when the bench gave no "
        "figure.\n\n",
        title("Passive corners", 2),
        "In sky130A the res and cap settings of a corner select the model "
        "parameters of the PDK's own resistors and capacitors (poly, "
        "diffusion and well resistors, MIM and VPP capacitors, and the "
        "resistor width tolerances). They change no MOSFET parameter. The "
        "schematic has none of those devices. Its wire loads are fixed "
        "capacitors (12 fF on each bitline, 9 fF on each word line) and its "
        "source impedances are ideal 1 kOhm resistors, so res and cap change "
        "no element of these decks. The ff and ss cases with swapped "
        "passives must therefore repeat the figures of the plain ff and ss "
        "cases at the same temperature and supplies exactly, and a difference "
        "would point to a fault in the runs rather than in the circuit.\n\n",
        "The drawn edge column's capacitance is extracted by Magic at the "
        "typical interconnect values and is fixed in the netlist, so res and "
        "cap do not move it either. These two crossings therefore do not set "
        "the wire against the transistors. That is done in a separate record, "
        "Brulat wire against transistors (doc/crossings_wire.rst), where every "
        "wire capacitor, the estimated loads and the edge column's extraction "
        "alike, is scaled by 1.40 or 0.75, the widest spread of the kit's "
        "interconnect corners at the drawn layers and spacings. The read "
        "benches run at ss, 0 C and the low end of each supply against the "
        "high wire, and at ff, 0 and 70 C and the high end against the low "
        "wire. Fast-mode access rises from 1.850 to 1.901 ns and low-power "
        "access from 3.529 to 3.642 ns, within the specification's 4 and "
        "15 ns. The least DOUT hold falls to 0.755 ns in fast mode and "
        "1.508 ns in low-power mode.\n\n",
        title("Bit cell", 3),
        "The hold SNM cases give the following figures, against the "
        "specification's 250 mV at 1.45 V.\n\n",
        cell_margin_table(every, records, "hold_snm"), "\n",
        "The write margin cases give the following figures, against the "
        "specification's 150 mV at 1.45 V.\n\n",
        cell_margin_table(every, records, "write_margin"), "\n",
        "The leakage of one cell storing zero, with idle bitlines and with "
        "WBLB pulled low against the stored zero, is as follows (nominal "
        "runs only, since no row draws samples of this bench).\n\n",
        figure_table(every, records, "cell_leakage",
                     FIGURES["cell_leakage"]), "\n",
        title("Read access", 4),
        "Read access from the RCLK pin to the latest DOUT bit on the full "
        "macro is as follows. The bounds are the specification's 4 ns in "
        "fast mode and 15 ns in low-power mode.\n\n",
        figure_table(every, records, "read_fast", FIGURES["read_fast"]),
        "\n",
        "The rows named speed low supply hold SPEED high at 1.45 V. They "
        "show whether the read path alone still works below the fast-mode "
        "range. The full-array bench (array_fast), the only one that writes "
        "and reads every word in fast mode, was not run there, so these rows "
        "do not show that the macro works with SPEED high at 1.45 V.\n\n",
        "Low-power mode gives the following figures.\n\n",
        figure_table(every, records, "read_lp", FIGURES["read_lp"]), "\n",
        title("Read clock path", 5),
        "The read_path block bench runs four fast-mode cycles from the "
        "supply and three low-power cycles from the low-power supply. The "
        "fast-mode half gives the following figures. PRE_B to RWL and RWL to "
        "PRE_B are the non-overlaps, which must be positive. The latch must "
        "close within the 0.25 ns hold budget and reopen only after RWL is "
        "off. A word line counts as selected above 0.9 of the supply and as "
        "off below 0.1.\n\n",
        figure_table(every, records, "read_path", path_fast, True), "\n",
        "The low-power half gives the following figures, with the same "
        "bounds.\n\n",
        figure_table(every, records, "read_path", path_low, True), "\n",
        title("Write decoder hold", 6),
        "The write_hold block bench gives the following figures. WWL off is "
        "WCLK falling to WWL under 0.4 V, against the 0.25 ns hold budget, "
        "WWL on is the hold-off from WCLK rising, and the other WWL must "
        "stay under 0.4 V.\n\n",
        figure_table(every, records, "write_hold", FIGURES["write_hold"]),
        "\n",
    ]

    # misses and failures
    lines.append(title("Misses and failures", 7))
    trouble = [(case, records.get(case.name)) for case in every
               if status(records.get(case.name)) != "ok"]
    if not trouble:
        lines.append("Every case ran and met every bound.\n\n")
    else:
        lines.append("The following cases failed, missed a bound or were "
                     "not run.\n\n")
        for case, record in trouble:
            what = (["not run"] if record is None
                    else record["failures"] + record["misses"])
            lines.append(f"- {case.name}: {'; '.join(what)}\n")
        lines.append("\n")

    # runs
    lines.append(title("Runs", 8))
    lines.append(f"The cases were run by ``make crossings`` (scripts/"
                 f"crossings.py), with one signoff sim command a case and "
                 f"run, for example:\n\n")
    example = next((record for record in records.values()
                    if len(record["commands"]) > 1), None)
    if example:
        lines.append("".join(f"  ``{command}``\n\n"
                             for command in example["commands"]))
    lines.append("The runs were made as follows.\n\n")
    run_rows = [["Date", "Commit", "Uncommitted files", "Group", "Cases",
                 "Run time, summed (s)"]]
    for date, commit, dirty in runs:
        for group in GROUPS:
            chosen = [record for record in records.values()
                      if (record["date"], record["commit"], record["dirty"])
                      == (date, commit, dirty) and record["group"] == group]
            if chosen:
                run_rows.append([date, commit[:7], str(dirty), group,
                                 str(len(chosen)),
                                 f"{sum(r['seconds'] for r in chosen):.0f}"])
    if len(run_rows) == 1:
        run_rows.append(["-", "-", "-", "-", "0", "0"])
    lines.append(rst_table(run_rows))
    lines.append(f"\n{len(records)} of {len(every)} cases have a record.\n")
    (ROOT / DOC).write_text("".join(lines))


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", default=["all"],
                        help="all, cell, macro, a crossing or a case name "
                             "pattern")
    parser.add_argument("--jobs", type=int, default=3,
                        help="signoff sim commands at once, one core each")
    parser.add_argument("--doc-only", action="store_true",
                        help="write the document from the records alone")
    parser.add_argument("--list", action="store_true")
    args = parser.parse_args(argv)

    every = cases()
    chosen = select(every, args.cases)
    if args.list:
        for case in chosen:
            print(case.name)
        return 0

    rows = row_bounds()
    if not args.doc_only:
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        stamp = {"date": datetime.now(timezone.utc).strftime("%Y-%m-%d"),
                 "commit": git("rev-parse", "HEAD"),
                 "dirty": len(git("status", "--porcelain",
                                  "--untracked-files=no").splitlines())}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda case: run_case(case, rows, stamp), chosen))

    records = load_records(every)
    write_doc(every, records, rows)
    bad = [case.name for case in chosen
           if status(records.get(case.name)) in ("FAILED", "not run")]
    print(f"{DOC}: {len(records)} of {len(every)} cases recorded, "
          f"{len(bad)} of the {len(chosen)} chosen failed or did not run")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
