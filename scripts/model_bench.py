#!/usr/bin/env python3
# ------------------------------------------------------------------------
# model_bench.py  model parameters and the model against the transistors
# ------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brulat import macrodeck  # noqa: E402
from brulat import modelblocks as blocks  # noqa: E402
from brulat import modelparams as params  # noqa: E402
from brulat.access import cycle_access, cycle_hold  # noqa: E402
from brulat.biterrors import Outputs  # noqa: E402
from brulat.mismatch import rst_table  # noqa: E402
from brulat.spicedata import DataError, figure, note, read_table  # noqa: E402

PROGRAM = "model_bench"
GENERATOR = "scripts/model_bench.py"

# the read benches: 8 cycles from 20 ns, cycles 3, 4 and 6 change every bit
READS = {"fast": ("read_fast", blocks.FAST), "lp": ("read_lp", blocks.LOW_POWER)}
READ_START_NS = 20.0
ACCESS_CYCLES = (3, 4, 6)
# read-only cycles of the read sequence, for the energy per read
ENERGY_CYCLES = (2, 3, 4, 5, 6, 7)


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST", "CORNER", "TEMP")}
    except KeyError as missing:
        raise DataError("environment", f"{missing.args[0]} is not set; run under signoff") from None


# every mode at both ends of its supply range
POINTS = [(mode.name, end, supply) for mode in blocks.MODES for end, supply in zip(blocks.END_NAMES, mode.ends)]
MODE = {mode.name: mode for mode in blocks.MODES}


# ------------------------------------------------------------------------
# Block runs and the parameter file
# ------------------------------------------------------------------------

def block_runs(env, mode, end, supply):
    folder = Path(env["DIR"]) / "blocks" / f"{mode}_{end}"
    return params.mode_parameters(folder, env["HEADER"], env["NETLIST"], MODE[mode], supply)


def write_parameters(env, found, command):
    rules, origin = params.input_rules()
    text = params.parameter_file(env["CORNER"], float(env["TEMP"]), found, rules, origin,
                                 f"{GENERATOR} {command}")
    target = Path(env["DIR"]) / "params" / "brulat_params.svh"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    # the model reads what was written, so the file is read back the same way
    params.read_parameter_file(target)
    return target


PRINTED = ("t_clock", "t_p", "t_driver", "t_bitline", "t_latch", "t_wait", "t_gap", "t_out_latch",
           "t_out_settled", "t_out_bitline", "v_rbl_open", "t_latch_early", "t_latch_edge", "t_open",
           "t_hold_spine", "t_hold_sum", "t_hold", "c_rbl_column", "c_rbl_edge", "v_trip", "i_read",
           "e_clock", "e_address", "e_zero", "e_rise", "e_fall", "e_wclock", "e_write", "e_bitline", "i_leak")


def print_parameters(found):
    for mode, end, _ in POINTS:
        for key in PRINTED:
            unit = {"t": "ns", "c": "ff", "v": "v", "i": "ua", "e": "pj"}[key[0]]
            figure(f"{key}_{unit}_{mode}_{end}", found[mode][end][key])


def collect(futures):
    found = {mode: {} for mode in MODE}
    for (mode, end), future in futures.items():
        found[mode][end] = future.result()
    return found


# ------------------------------------------------------------------------
# The model in Icarus on the read sequences
# ------------------------------------------------------------------------

def read_steps(name):
    """The read bench's cycles as (read word, write word or -1, data), from its stimulus plan."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_stimulus
    plan = gen_stimulus.read_plan(name, READS[name.split("_")[1]][1].period,
                                  READS[name.split("_")[1]][1].speed)
    return [(step.read, -1 if step.write is None else step.write, step.data) for step in plan.steps]


def run_model(folder, params_dir, mode, end, supply):
    name, _ = READS[mode]
    steps = read_steps(name)
    vectors = folder / f"{name}.vec"
    vectors.write_text("".join(f"{read:x}{int(write < 0):x}{max(write, 0):x}{data:04x}\n"
                               for read, write, data in steps))
    binary = folder / f"{name}_{end}.vvp"
    compile_args = ["iverilog", "-g2012", "-I", str(params_dir), "-o", str(binary),
                    "-D", f"PERIOD={READS[mode][1].period}", "-D", f"SPEED={READS[mode][1].speed}",
                    "-D", f"SUPPLY={supply}", "-D", f"CYCLES={len(steps)}",
                    "-D", f'VECTORS="{vectors}"',
                    str(ROOT / "model" / "brulat.sv"), str(ROOT / "model" / "tb_read.sv")]
    result = subprocess.run(compile_args, capture_output=True, text=True)
    if result.returncode != 0:
        raise DataError(binary, f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    log = folder / f"{name}_{end}.model.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DataError(binary, f"vvp failed: {result.stderr.strip()}")
    return parse_model(result.stdout, log, mode, supply)


MODEL_LINE = re.compile(r"^model cycle (\d+) (access_ns|hold_ns|energy_pj) = (\S+)$")
REPORT_LINE = re.compile(r"^model (vdd|mode|access_set_by|rbl_path_ns|latch_path_ns) = (\S+)$")


def parse_model(text, path, mode, supply):
    """The model's figures of each read cycle and its report, which must
    name the mode and supply that it ran at."""
    found = {"access_ns": {}, "hold_ns": {}, "energy_pj": {}}
    report = {}
    for line in text.splitlines():
        line = line.strip()
        match = MODEL_LINE.match(line) or REPORT_LINE.match(line)
        if match and len(match.groups()) == 3:
            try:
                found[match.group(2)][int(match.group(1))] = float(match.group(3))
            except ValueError:
                raise DataError(path, f"unreadable figure: {line}") from None
        elif match:
            report[match.group(1)] = match.group(2)
        elif "is X" in line:
            raise DataError(path, f"the model broke a rule on the read sequence: {line}")
    for name, cycles in (("access_ns", ACCESS_CYCLES), ("hold_ns", ACCESS_CYCLES),
                         ("energy_pj", ENERGY_CYCLES)):
        missing = [cycle for cycle in cycles if cycle not in found[name]]
        if missing:
            raise DataError(path, f"no model {name} for cycles {missing}")
    missing = [name for name in ("vdd", "mode", "access_set_by", "rbl_path_ns", "latch_path_ns")
               if name not in report]
    if missing:
        raise DataError(path, f"the model's report has no {', '.join(missing)}")
    if report["access_set_by"] not in ("RBL", "LAT_EN"):
        raise DataError(path, f"the model names no branch that sets access: {report['access_set_by']}")
    try:
        vdd = float(report["vdd"])
        paths = {name: float(report[name]) for name in ("rbl_path_ns", "latch_path_ns")}
    except ValueError:
        raise DataError(path, f"unreadable report: {report}") from None
    if report["mode"] != mode or abs(vdd - supply) > 1e-4:
        raise DataError(path, f"the model ran in {report['mode']} mode at {vdd} V, "
                              f"not in {mode} mode at {supply} V")
    return {"access": found["access_ns"], "hold": found["hold_ns"], "energy": found["energy_pj"],
            "set_by": report["access_set_by"], **paths}


# ------------------------------------------------------------------------
# The same reads on the transistor macro with the extracted edge column
# ------------------------------------------------------------------------

def transistor_deck(env, mode, supply):
    name, _ = READS[mode]
    return macrodeck.read_deck(f"Brulat model comparison: {name} on the transistor macro at {supply:.2f} V",
                               env["HEADER"], env["NETLIST"],
                               name, supply, supply_current=True, largest_step=MODE[mode].step)


def run_transistors(env, mode, end, supply):
    name, plan = READS[mode]
    folder = Path(env["DIR"]) / "macro" / f"{name}_{end}"
    blocks.simulate(folder, name, transistor_deck(env, mode, supply), timeout=3600)
    outputs = Outputs(folder / "dout.dat")
    access, hold = {}, {}
    for cycle in ACCESS_CYCLES:
        start = (READ_START_NS + cycle * plan.period) * 1e-9
        access[cycle] = cycle_access(outputs, supply, start, plan.period * 1e-9) * 1e9
        hold[cycle] = cycle_hold(outputs, supply, start, plan.period * 1e-9) * 1e9
    current = read_table(folder / "supply.dat")
    time, amps = current.values[:, 0], current.values[:, 1]
    energy = {}
    for cycle in ENERGY_CYCLES:
        start = (READ_START_NS + cycle * plan.period) * 1e-9
        energy[cycle] = blocks.energy_pj(time, amps, supply, start, start + plan.period * 1e-9)
    return {"access": access, "hold": hold, "energy": energy}


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def comparison(model, macro):
    """Model against transistors at one mode and supply end."""
    found = {"model_access": max(model["access"].values()), "macro_access": max(macro["access"].values()),
             "model_hold": min(model["hold"].values()), "macro_hold": min(macro["hold"].values()),
             "model_read_energy": float(np.mean([model["energy"][cycle] for cycle in ENERGY_CYCLES])),
             "macro_read_energy": float(np.mean([macro["energy"][cycle] for cycle in ENERGY_CYCLES])),
             "model_rbl_path": model["rbl_path_ns"], "model_latch_path": model["latch_path_ns"]}
    for quantity in ("access", "hold", "read_energy"):
        found[f"{quantity}_error"] = error_pct(found[f"model_{quantity}"], found[f"macro_{quantity}"])
    # a model that holds DOUT longer than the transistors hides a hold
    # violation, and one whose access is early hides a late path
    found["hold_excess"] = found["model_hold"] - found["macro_hold"]
    found["access_early"] = 100 * (found["macro_access"] - found["model_access"]) / found["macro_access"]
    return found


def error_pct(model, macro):
    return 100 * abs(model - macro) / macro


UNITS = {"access": "ns", "hold": "ns", "read_energy": "pj"}


def print_comparison(found):
    """Each end under its own names, then the worse end under the names
    that the rows judge."""
    for mode, end, supply in POINTS:
        item = found[mode][end]
        figure(f"vdd_{mode}_{end}_v", supply)
        for quantity, unit in UNITS.items():
            figure(f"model_{quantity}_{mode}_{end}_{unit}", item[f"model_{quantity}"])
            figure(f"macro_{quantity}_{mode}_{end}_{unit}", item[f"macro_{quantity}"])
            figure(f"{quantity}_error_{mode}_{end}_pct", item[f"{quantity}_error"])
        figure(f"model_rbl_path_{mode}_{end}_ns", item["model_rbl_path"])
        figure(f"model_latch_path_{mode}_{end}_ns", item["model_latch_path"])
        figure(f"hold_excess_{mode}_{end}_ns", item["hold_excess"])
        figure(f"access_early_{mode}_{end}_pct", item["access_early"])
    for mode in MODE:
        ends = found[mode]
        for quantity, unit in UNITS.items():
            worse = max(blocks.END_NAMES, key=lambda end: ends[end][f"{quantity}_error"])
            figure(f"model_{quantity}_{mode}_{unit}", ends[worse][f"model_{quantity}"])
            figure(f"macro_{quantity}_{mode}_{unit}", ends[worse][f"macro_{quantity}"])
            figure(f"{quantity}_error_{mode}_pct", ends[worse][f"{quantity}_error"])
            note(PROGRAM, f"{mode} mode: {quantity} is compared at the {worse} supply end, the worse")
        figure(f"hold_excess_{mode}_ns", max(ends[end]["hold_excess"] for end in blocks.END_NAMES))
        figure(f"access_early_{mode}_pct", max(ends[end]["access_early"] for end in blocks.END_NAMES))


# ------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------

def command_params(args):
    env = environment()
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        futures = {(mode, end): pool.submit(block_runs, env, mode, end, supply) for mode, end, supply in POINTS}
        found = collect(futures)
    target = write_parameters(env, found, "params")
    print_parameters(found)
    note(PROGRAM, f"parameter file {target}")
    return 0


def command_compare(args):
    env = environment()
    folder = Path(env["DIR"]) / "icarus"
    folder.mkdir(parents=True, exist_ok=True)

    # Block runs first, so that a broken one fails early, then the longest
    # transistor reads. No more than two ngspice runs share the machine, and
    # a failure cancels the runs that have not started.
    pool = ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2)))
    try:
        blocks_run = {(mode, end): pool.submit(block_runs, env, mode, end, supply)
                      for mode, end, supply in POINTS}
        macro_run = {(mode, end): pool.submit(run_transistors, env, mode, end, supply)
                     for mode, end, supply in sorted(POINTS, key=lambda point: -MODE[point[0]].period)}
        found = collect(blocks_run)
        target = write_parameters(env, found, "compare")
        print_parameters(found)
        model = {(mode, end): run_model(folder, target.parent, mode, end, supply) for mode, end, supply in POINTS}
        macro = collect(macro_run)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    compared = {mode: {} for mode in MODE}
    for mode, end, _ in POINTS:
        compared[mode][end] = comparison(model[mode, end], macro[mode][end])
        note(PROGRAM, f"{mode} mode, {end} end: the model's access is set by {model[mode, end]['set_by']}")
    print_comparison(compared)
    return 0


# ------------------------------------------------------------------------
# Record of every corner, outside CI
# ------------------------------------------------------------------------

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
RECORDED = ("vdd_{mode}_{end}_v", "model_access_{mode}_{end}_ns", "macro_access_{mode}_{end}_ns",
            "access_early_{mode}_{end}_pct", "model_hold_{mode}_{end}_ns", "macro_hold_{mode}_{end}_ns",
            "hold_excess_{mode}_{end}_ns", "model_rbl_path_{mode}_{end}_ns", "model_latch_path_{mode}_{end}_ns")
CONFIG = ROOT / "signoff" / "brulat.toml"
EARLY_ROWS = ("model_early_fast", "model_early_lp")


def early_limit_pct(config=CONFIG):
    """The bound of the rows on an early model access, which the record
    applies at every corner."""
    rows = {row.get("name"): row for row in tomllib.loads(Path(config).read_text()).get("spec", [])}
    limits = {rows[name].get("max") for name in EARLY_ROWS if name in rows}
    if len(limits) != 1 or None in limits or any(name not in rows for name in EARLY_ROWS):
        raise DataError(config, f"rows {', '.join(EARLY_ROWS)} give no single max")
    return float(limits.pop())


def corner_figures(folder, corner):
    path = Path(folder) / "spec" / "model" / corner / "command.log"
    if not path.exists():
        raise DataError(path, f"no model bench run at {corner}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DataError(path, f"unreadable figure: {line.strip()}") from None
    wanted = [name.format(mode=mode, end=end) for mode, end, _ in POINTS for name in RECORDED]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise DataError(path, f"no {', '.join(missing)}")
    return found


def record_table(figures, mode):
    rows = [["Corner", "VDD (V)", "Model access (ns)", "Transistor access (ns)", "Model early (%)",
             "Model hold (ns)", "Transistor hold (ns)", "Model hold less transistors (ns)", "Access set by"]]
    for corner, found in figures.items():
        for end in blocks.END_NAMES:
            def value(name):
                return found[name.format(mode=mode, end=end)]
            rbl = value("model_rbl_path_{mode}_{end}_ns") > value("model_latch_path_{mode}_{end}_ns")
            rows.append([corner, f"{value('vdd_{mode}_{end}_v'):.2f}",
                         f"{value('model_access_{mode}_{end}_ns'):.3f}",
                         f"{value('macro_access_{mode}_{end}_ns'):.3f}",
                         f"{value('access_early_{mode}_{end}_pct'):+.1f}",
                         f"{value('model_hold_{mode}_{end}_ns'):.3f}",
                         f"{value('macro_hold_{mode}_{end}_ns'):.3f}",
                         f"{value('hold_excess_{mode}_{end}_ns'):+.3f}", "RBL" if rbl else "LAT_EN"])
    return rst_table(rows)


def record_verdicts(figures):
    """Points where the model holds DOUT longer than the transistors, and
    where its access is early by more than the project rows allow."""
    longer, early = [], []
    limit = early_limit_pct()
    for corner, found in figures.items():
        for mode, end, supply in POINTS:
            label = f"{corner} {MODE_WORDS[mode]} {supply:.2f} V"
            if found[f"hold_excess_{mode}_{end}_ns"] > 0:
                longer.append(label)
            if found[f"access_early_{mode}_{end}_pct"] > limit:
                early.append(label)
    return longer, early


MODE_WORDS = {"fast": "fast", "lp": "low-power"}


def command_record(args):
    figures = {corner: corner_figures(args.folder, corner) for corner in args.corners}
    limit = early_limit_pct()
    stamp = Path(args.stamp)
    if not stamp.exists():
        raise DataError(stamp, "no run stamp")
    run = dict(line.split(None, 1) for line in stamp.read_text().splitlines() if line.strip())
    longer, early = record_verdicts(figures)
    latest = max((found[f"access_early_{mode}_{end}_pct"], corner, mode, supply)
                 for corner, found in figures.items() for mode, end, supply in POINTS)
    closest = max((found[f"hold_excess_{mode}_{end}_ns"], corner, mode, supply)
                  for corner, found in figures.items() for mode, end, supply in POINTS)
    verdict = [
        "The model never holds DOUT longer than the transistors. The closest point is "
        f"{closest[1]}, {MODE_WORDS[closest[2]]} mode, {closest[3]:.2f} V, at {closest[0] * 1000:+.0f} ps."
        if not longer else
        f"The model holds DOUT longer than the transistors at {', '.join(longer)}.", "",
        f"The model's access is never early by more than {limit:g}%. "
        if not early else
        f"The model's access is early by more than {limit:g}% at {', '.join(early)}. ",
    ]
    verdict[-1] += ("The model's access is never below the transistors'."
                    if latest[0] <= 0 else
                    f"Its earliest point is {latest[1]}, {MODE_WORDS[latest[2]]} mode, {latest[3]:.2f} V, "
                    f"{latest[0]:.1f}% below the transistors.")
    lines = [f".. Generated by {GENERATOR} record (make model-record) from the runs under {args.folder}; "
             f"commit {run.get('commit', '?')[:7]}, {run.get('dirty', '?')} changed files, run from "
             f"{run.get('date', '?')} to {run.get('end', '?')}. Do not edit.", "",
             "=========================================",
             "Brulat model against the transistor macro",
             "=========================================", "",
             "The model bench (``signoff sim signoff/brulat.toml model``) ran at every corner at its own "
             "temperature. Each run takes the model's parameters from its own block runs at both ends of "
             "each mode's supply range, and reads the read benches' cycles at each end on the model in "
             "Icarus and on the transistor macro with the extracted edge column.", "",
             "Access is the time from RCLK rising to the last DOUT bit crossing half supply, the latest "
             "of the read cycles that change every bit. Hold is the time to the first DOUT bit leaving its "
             "old word by a tenth of the supply, the earliest of the same cycles. Early is "
             "100 (transistors - model) / transistors, so a negative figure is a model access later than "
             "the transistors'. A model hold longer than the transistors' would hide a hold violation, "
             "and an early model access would hide a late path, so the model must never hold DOUT longer "
             f"and must never be early by more than {limit:g}%.", "",
             "1 Fast mode", "===========", "", "Fast mode gives the following figures.", "",
             record_table(figures, "fast"), "",
             "2 Low-power mode", "================", "", "Low-power mode gives the following figures.", "",
             record_table(figures, "lp"), "",
             "3 Verdict", "=========", "", *verdict, ""]
    Path(args.doc).write_text("\n".join(lines))
    note(PROGRAM, f"wrote {args.doc}")
    return 1 if longer or early else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/model_bench.py")
    parser.add_argument("command", choices=["params", "compare", "record"])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--folder", help="record: signoff sim output of the model bench")
    parser.add_argument("--corners", nargs="+", help="record: corners of that run")
    parser.add_argument("--stamp", help="record: date and commit of that run")
    parser.add_argument("--doc", help="record: table to write")
    args = parser.parse_args(argv)
    if args.command == "record" and not (args.folder and args.corners and args.stamp and args.doc):
        parser.error("record needs --folder, --corners, --stamp and --doc")
    try:
        return {"params": command_params, "compare": command_compare,
                "record": command_record}[args.command](args)
    except (DataError, subprocess.TimeoutExpired, ValueError) as error:
        note(PROGRAM, f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
