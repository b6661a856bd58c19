#!/usr/bin/env python3
# ------------------------------------------------------------------------
# wire_crossing.py  wire capacitance against the transistor corners
# ------------------------------------------------------------------------

import argparse
import json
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

from brulat import macrodeck  # noqa: E402
from brulat import modelblocks as blocks  # noqa: E402
from brulat import wirecap  # noqa: E402
from brulat.access import cycle_access, cycle_glitch, cycle_hold  # noqa: E402
from brulat.biterrors import Outputs  # noqa: E402
from brulat.mismatch import rst_table  # noqa: E402
from brulat.spicedata import DataError, figure, note  # noqa: E402

PROGRAM = "wire_crossing"
GENERATOR = "scripts/wire_crossing.py"
CONFIG = "benches/crossings.toml"
LIMITS = "signoff/brulat.limits.toml"
BENCH = "wire_crossing"
OUT = Path("build/wire/cases")
DOC = Path("doc/crossings_wire.rst")
MACRO = "brulat"

# the read benches: 8 cycles from 20 ns; 3, 4 and 6 change every bit of
# DOUT, 5 and 7 read the word it already holds
READS = {"fast": ("read_fast", blocks.FAST, "vdd"),
         "lp": ("read_lp", blocks.LOW_POWER, "vdd_lp")}
READ_START_NS = 20.0
CHANGING = (3, 4, 6)
SAME = (5, 7)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*"
                    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
MEASURED = [f"{name}_{mode}_{unit}" for mode in READS
            for name, unit in (("access", "ns"), ("dout_hold", "ns"),
                               ("dout_glitch", "pct"))]


# ------------------------------------------------------------------------
# Scaled netlists and the read decks
# ------------------------------------------------------------------------

def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"]
                for name in ("DIR", "HEADER", "NETLIST", "VDD", "VDD_LP")}
    except KeyError as missing:
        raise DataError("environment", f"{missing.args[0]} is not set; "
                                       f"run under signoff") from None


def scaled_files(folder, netlist, scale):
    """A copy of the cell netlist with every capacitor of the extracted
    macro times scale."""
    folder.mkdir(parents=True, exist_ok=True)
    source = Path(netlist)
    macro = wirecap.scale_capacitors(source.read_text(), scale, source, MACRO)
    (folder / "cells.spice").write_text(macro.text)
    return macro


def read_deck(env, mode, folder):
    name, _, supply = READS[mode]
    return macrodeck.read_deck(f"Brulat wire crossing: {name} with scaled wire capacitance",
                               env["HEADER"], f"{folder}/cells.spice", name, supply)


def measure(path, vdd, period_ns):
    outputs = Outputs(path)
    period = period_ns * 1e-9

    def edge(cycle):
        return (READ_START_NS + cycle * period_ns) * 1e-9

    access = max(cycle_access(outputs, vdd, edge(cycle), period)
                 for cycle in CHANGING)
    hold = min(cycle_hold(outputs, vdd, edge(cycle), period)
               for cycle in CHANGING)
    glitch = max(cycle_glitch(outputs, vdd, edge(cycle), period)
                 for cycle in SAME)
    return {"access": access * 1e9, "dout_hold": hold * 1e9,
            "dout_glitch": glitch / vdd * 100}


def run_mode(env, mode, folder):
    name, plan, supply = READS[mode]
    run_folder = folder / name
    blocks.simulate(run_folder, name, read_deck(env, mode, folder),
                    timeout=None)
    vdd = float(env["VDD"] if supply == "vdd" else env["VDD_LP"])
    return measure(run_folder / "dout.dat", vdd, plan.period)


def command_bench(args):
    env = environment()
    folder = Path(env["DIR"]) / "wire"
    macro = scaled_files(folder, env["NETLIST"], args.scale)
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        futures = {mode: pool.submit(run_mode, env, mode, folder)
                   for mode in READS}
        found = {mode: future.result() for mode, future in futures.items()}

    figure("wire_scale", args.scale)
    figure("macro_capacitors", macro.count)
    figure("macro_wire_ff", macro.farads * args.scale * 1e15)
    for mode in READS:
        figure(f"access_{mode}_ns", found[mode]["access"])
        figure(f"dout_hold_{mode}_ns", found[mode]["dout_hold"])
        figure(f"dout_glitch_{mode}_pct", found[mode]["dout_glitch"])
    return 0


# ------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    purpose: str         # access or hold
    corner: str
    temp: float
    vdd: float
    vdd_lp: float
    wire: str            # high, low or nominal

    @property
    def name(self):
        return (f"{self.corner}_{self.temp:g}c_{self.vdd:g}v_{self.vdd_lp:g}v"
                f"_wire_{self.wire}").replace(".", "p")


CASES = [
    Case("access", "ss", 0, 1.62, 1.45, "high"),
    Case("access", "ss", 0, 1.62, 1.45, "nominal"),
    Case("hold", "ff", 0, 1.98, 1.65, "low"),
    Case("hold", "ff", 0, 1.98, 1.65, "nominal"),
    Case("hold", "ff", 70, 1.98, 1.65, "low"),
    Case("hold", "ff", 70, 1.98, 1.65, "nominal"),
]


def scales():
    _, (low, high, _, _) = wirecap.spread()
    return {"high": round(high, 2), "low": round(low, 2), "nominal": 1.0}


def limits():
    with open(ROOT / LIMITS, "rb") as stream:
        rows = {row["name"]: row for row in tomllib.load(stream)["spec"]}
    return {"access_fast_ns": rows["access_fast"]["max"],
            "access_lp_ns": rows["access_lp"]["max"]}


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()


def read_figures(path):
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_case(case, scale, bounds, stamp):
    out = OUT / case.name
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", case.corner,
               "--at", f"temp={case.temp:g}", "--at", f"vdd={case.vdd:g}",
               "--at", f"vdd_lp={case.vdd_lp:g}",
               "--at", f"wire_scale={scale:g}", "-j", "1", "--out", str(out)]
    record = {**asdict(case), "name": case.name, "scale": scale,
              "command": " ".join(command), **stamp,
              "values": {}, "failures": [], "misses": []}
    began = time.monotonic()
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    log = ROOT / OUT / f"{case.name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream,
                                stderr=subprocess.STDOUT)
    record["seconds"] = time.monotonic() - began
    if result.returncode != 0:
        record["failures"].append(f"signoff sim exit status "
                                  f"{result.returncode}, see {log.name}")

    runs = sorted((ROOT / out / "spec" / BENCH).glob("*/command.log"))
    if len(runs) != 1:
        record["failures"].append(f"{len(runs)} bench runs under {out}, "
                                  f"expected 1")
    else:
        values = read_figures(runs[0])
        record["values"] = values
        missing = [name for name in MEASURED if name not in values]
        if missing:
            record["failures"].append(f"no figure {', '.join(missing)}")
        if values.get("wire_scale") != scale:
            record["failures"].append(f"bench ran at wire scale "
                                      f"{values.get('wire_scale')}, not "
                                      f"{scale:g}")
        for name, most in bounds.items():
            if name in values and values[name] > most:
                record["misses"].append(f"{name} {values[name]:.3f} over "
                                        f"{most:g}")

    (ROOT / OUT / f"{case.name}.json").write_text(
        json.dumps(record, indent=1) + "\n")
    print(f"{case.name}: {status(record)} in {record['seconds']:.0f} s",
          flush=True)
    return record


def status(record):
    if record is None:
        return "not run"
    if record["failures"]:
        return "FAILED"
    if record["misses"]:
        return "missed"
    return "ok"


def command_run(args):
    factors = scales()
    bounds = limits()
    stamp = {"date": datetime.now(timezone.utc).strftime("%Y-%m-%d"),
             "commit": git("rev-parse", "HEAD"),
             "dirty": len(git("status", "--porcelain",
                              "--untracked-files=no").splitlines())}
    with ThreadPoolExecutor(max_workers=args.cases) as pool:
        list(pool.map(lambda case: run_case(case, factors[case.wire], bounds,
                                            stamp), CASES))
    return command_doc(args)


# ------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------

PLANES = {"OVER 0": "over substrate", "OVER 1": "over li1",
          "OVER 2": "over met1", "UNDER 2": "under met1",
          "UNDER 3": "under met2", "OVER 1 UNDER 3": "between li1 and met2"}


def number(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def spread_table(found):
    rows = [["Layer", "Planes", "Spacings (um)", "Coupling, min/nom",
             "Coupling, max/nom", "Ground, min/nom", "Ground, max/nom"]]
    for choice in wirecap.CHOICES:
        mine = [ratio for ratio in found if ratio.choice == choice]
        cells = []
        for part in ("coupling", "ground"):
            chosen = [ratio for ratio in mine if ratio.part == part]
            cells += [f"{min(r.low for r in chosen):.3f} to "
                      f"{max(r.low for r in chosen):.3f}",
                      f"{min(r.high for r in chosen):.3f} to "
                      f"{max(r.high for r in chosen):.3f}"]
        rows.append([choice.layer, PLANES[choice.context],
                     f"{choice.spacing[0]:g} to {choice.spacing[1]:g}",
                     *cells])
    return rst_table(rows)


def case_table(records, mode):
    rows = [["Case", "Corner", "Temp (C)", "Supply (V)", "Wire scale",
             "Access (ns)", "DOUT hold (ns)", "DOUT glitch (% of VDD)",
             "Status"]]
    for case in CASES:
        record = records.get(case.name)
        values = (record or {}).get("values", {})
        supply = case.vdd if mode == "fast" else case.vdd_lp
        rows.append([
            f"{case.purpose}, {case.wire} wire", case.corner, f"{case.temp:g}",
            f"{supply:g}", number((record or {}).get("scale"), 2),
            number(values.get(f"access_{mode}_ns")),
            number(values.get(f"dout_hold_{mode}_ns")),
            number(values.get(f"dout_glitch_{mode}_pct"), 2),
            status(record)])
    return rst_table(rows)


def pick(records, purpose, wire, name, choose):
    values = [records[case.name]["values"][name] for case in CASES
              if case.purpose == purpose and case.wire == wire
              and case.name in records
              and name in records[case.name]["values"]]
    return choose(values) if values else None


def findings(records, bounds):
    lines = []
    for mode, label in (("fast", "Fast-mode"), ("lp", "Low-power")):
        high = pick(records, "access", "high", f"access_{mode}_ns", max)
        nominal = pick(records, "access", "nominal", f"access_{mode}_ns", max)
        low_hold = pick(records, "hold", "low", f"dout_hold_{mode}_ns", min)
        nominal_hold = pick(records, "hold", "nominal",
                            f"dout_hold_{mode}_ns", min)
        if None in (high, nominal, low_hold, nominal_hold):
            lines.append(f"{label} figures are missing from the records, "
                         f"so this mode has no finding.\n\n")
            continue
        most = bounds[f"access_{mode}_ns"]
        verdict = "meets" if high <= most else "misses"
        lines.append(
            f"{label} access with the high wire is {high:.3f} ns against "
            f"{nominal:.3f} ns with the nominal wire ({high - nominal:+.3f} "
            f"ns), and {verdict} the specification's {most:g} ns. The least "
            f"DOUT hold with the low wire is {low_hold:.3f} ns against "
            f"{nominal_hold:.3f} ns with the nominal wire "
            f"({low_hold - nominal_hold:+.3f} ns).\n\n")
    return "".join(lines)


def load_records():
    records = {}
    for case in CASES:
        path = ROOT / OUT / f"{case.name}.json"
        if path.exists():
            records[case.name] = json.loads(path.read_text())
    return records


def title(text, number_):
    line = f"{number_} {text}"
    return f"{line}\n{'=' * len(line)}\n\n"


def write_doc(records, found, factors, bounds):
    low, high, least, most = factors
    runs = sorted({(record["date"], record["commit"], record["dirty"])
                   for record in records.values()})
    stamp = "; ".join(f"commit {commit[:7]}"
                      + (f" with {dirty} uncommitted files" if dirty else "")
                      + f", run on {date}" for date, commit, dirty in runs)
    used = sorted({(record["wire"], record["scale"])
                   for record in records.values()})
    stale = [f"{wire} {scale:g}" for wire, scale in used
             if scale != {"high": round(high, 2), "low": round(low, 2),
                          "nominal": 1.0}[wire]]
    trouble = [(case, records.get(case.name)) for case in CASES
               if status(records.get(case.name)) != "ok"]

    lines = [
        f".. Generated by {GENERATOR} (make crossings-wire, which runs "
        f"python3 {GENERATOR} run) from the runs under {OUT.as_posix()}; "
        f"{stamp or 'no run recorded'}. Do not edit.\n\n",
        "=" * 31 + "\nBrulat wire against transistors\n" + "=" * 31 + "\n\n",
        "The macro's passives are wire capacitance. The whole macro is "
        "drawn, and its extraction carries the capacitors that Magic "
        "extracts at the PDK's typical interconnect, with no estimated load "
        "left. The PDK's res and cap "
        "corner settings move none of them. Here every one of these "
        "capacitors is scaled by one factor taken from the kit's "
        "interconnect corners, and the read benches run with the slow "
        "transistors against the high wire for access and the fast "
        "transistors against the low wire for DOUT hold. The column and "
        "macro run from the same netlists as the sign-off rows, so no "
        "figure here comes from the model.\n\n",
        title("Interconnect spread", 1),
        "The kit's OpenRCX extraction rules at its min, nom and max "
        "interconnect corners give, for each layer and each pair of planes "
        "around it, the coupling to a neighbour and the capacitance to the "
        "planes (area and fringe together, called ground here) per um of "
        "wire at a list of spacings. Each table holds the minimum width "
        "alone (0.17 um li1, 0.14 um met1 and met2). That is the width of "
        "the drawn bitlines, and the met1 word lines are drawn 0.23 um wide. "
        "The drawn column uses li1, met1 and met2, and "
        "the tables below are those of its wires at their drawn spacings "
        "(the macro's met3 straps and spines are not in them), "
        "with the isolated wire of each table for the ground capacitance "
        "alone. The ratios of the calibre rule set are as follows.\n\n",
        spread_table(found), "\n",
        f"The ratios run from {least:.3f} to {most:.3f}. A net's capacitance "
        "is a sum of such parts, so it can move by no more than its most "
        "moving part, and every wire capacitor is scaled by one factor "
        f"rounded outward to {wirecap.STEP:g}: {high:.2f} for the high wire "
        f"and {low:.2f} for the low wire. The widest parts are the ground "
        "capacitance of met1 between li1 and met2 and of met2 over met1, "
        "whose dielectric thicknesses both move. Coupling moves less, and "
        "at the smallest met1 spacing its max file holds slightly less "
        "than nominal.\n\n",
        "The kit's two other rule sets give no spread. In the magic set the "
        "min and the max files both hold about twice the nominal coupling, "
        "and the spef_extractor set holds the same capacitance in all "
        "three files. ``python3 -m brulat.wirecap`` reads the rule files "
        "and prints every ratio and both factors.\n\n",
        "The factor applies to every capacitor of the extracted macro, "
        "which Magic took from its own typical values. Device "
        "junctions stay as the models give them, and the 10 fF DOUT pin "
        "loads of the benches are not scaled. The decks hold no wire "
        "resistance, so only the capacitance is crossed.\n\n",
        title("Cases", 2),
        "The wire_crossing command bench in benches/crossings.toml, which "
        "includes the sign-off configuration and stays outside CI, builds "
        "the read_fast and read_lp decks on the macro from a copy of the "
        "cell netlist with the macro's capacitors scaled, and "
        "takes access as the latest DOUT bit over cycles 3, 4 and 6 and "
        "hold as the earliest departure, as the sign-off read benches do. "
        "Fast mode runs from the corner's supply and low-power mode from "
        "its low-power supply. Fast mode gives the following figures.\n\n",
        case_table(records, "fast"), "\n",
        "Low-power mode gives the following figures.\n\n",
        case_table(records, "lp"), "\n",
        f"Access is judged against the specification's "
        f"{bounds['access_fast_ns']:g} ns in fast mode and "
        f"{bounds['access_lp_ns']:g} ns in low-power mode. DOUT hold has no "
        "limit, and its least value goes to the datasheet.\n\n",
        findings(records, bounds),
        title("Misses and failures", 3),
    ]
    if stale:
        lines.append(f"Some runs used a wire scale that the rule files no "
                     f"longer give ({', '.join(stale)}).\n\n")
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

    lines.append(title("Runs", 4))
    lines.append("Each case is one signoff sim command, as follows.\n\n")
    rows = [["Case", "Date", "Commit", "Run time (s)", "Command"]]
    for case in CASES:
        record = records.get(case.name)
        if record:
            rows.append([case.name, record["date"], record["commit"][:7],
                         f"{record['seconds']:.0f}",
                         f"``{record['command']}``"])
        else:
            rows.append([case.name, "-", "-", "-", "not run"])
    lines.append(rst_table(rows))
    lines.append(f"\n{len(records)} of {len(CASES)} cases have a record.\n")
    (ROOT / DOC).write_text("".join(lines))
    return trouble


def command_doc(args):
    found, factors = wirecap.spread()
    records = load_records()
    trouble = write_doc(records, found, factors, limits())
    print(f"{DOC}: {len(records)} of {len(CASES)} cases recorded, "
          f"{len(trouble)} not ok")
    return 1 if any(status(record) in ("FAILED", "not run")
                    for _, record in trouble) else 0


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="the command bench, under "
                                              "signoff")
    bench.add_argument("--scale", type=float, required=True,
                       help="factor on every wire capacitor")
    bench.add_argument("--jobs", type=int, default=2,
                       help="ngspice runs at once")
    run = commands.add_parser("run", help="every case, then the record")
    run.add_argument("--cases", type=int, default=1,
                     help="signoff sim commands at once")
    commands.add_parser("doc", help="the record from the runs alone")
    args = parser.parse_args(argv)
    try:
        return {"bench": command_bench, "run": command_run,
                "doc": command_doc}[args.command](args)
    except (DataError, OSError, ValueError, KeyError) as error:
        note(PROGRAM, f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
