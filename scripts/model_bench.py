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
        return {name: os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST", "CORNER",
                                                                   "TEMP", "VDD", "VDD_LP")}
    except KeyError as missing:
        raise DataError("environment", f"{missing.args[0]} is not set; run under signoff") from None


# ------------------------------------------------------------------------
# Block runs and the parameter file
# ------------------------------------------------------------------------

def block_parameters(env, jobs, command):
    folder = Path(env["DIR"]) / "blocks"
    supplies = {"fast": float(env["VDD"]), "lp": float(env["VDD_LP"])}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {mode.name: pool.submit(params.mode_parameters, folder, env["HEADER"], env["NETLIST"],
                                          mode, supplies[mode.name], max(1, jobs // 2))
                   for mode in blocks.MODES}
        found = {name: future.result() for name, future in futures.items()}
    rules, origin = params.input_rules()
    text = params.parameter_file(env["CORNER"], float(env["TEMP"]), found, rules, origin,
                                 f"{GENERATOR} {command}")
    target = Path(env["DIR"]) / "params" / "brulat_params.svh"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return found, target


def print_parameters(found):
    for mode in ("fast", "lp"):
        for key in ("t_clock", "t_p", "t_driver", "t_bitline", "t_latch", "t_wait", "t_out_latch",
                    "t_out_bitline", "t_latch_early", "t_latch_edge", "t_open", "t_hold_spine",
                    "t_hold_sum", "t_hold", "c_rbl_column",
                    "c_rbl_edge", "v_trip", "i_read", "e_clock", "e_address", "e_zero", "e_rise", "e_fall",
                    "e_wclock", "e_write", "e_bitline", "i_leak"):
            unit = {"t": "ns", "c": "ff", "v": "v", "i": "ua", "e": "pj"}[key[0]]
            name = key if key.endswith(unit) else f"{key}_{unit}"
            figure(f"{name}_{mode}", found[mode][key])
        # a positive wait means that LAT_EN, not the bitline, sets access
        note(PROGRAM, f"{mode} mode: access set by {'LAT_EN' if found[mode]['t_wait'] > 0 else 'RBL'}")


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


def run_model(folder, params_dir, mode, supply):
    name, _ = READS[mode]
    steps = read_steps(name)
    vectors = folder / f"{name}.vec"
    vectors.write_text("".join(f"{read:x}{int(write < 0):x}{max(write, 0):x}{data:04x}\n"
                               for read, write, data in steps))
    binary = folder / f"{name}.vvp"
    compile_args = ["iverilog", "-g2012", "-I", str(params_dir), "-o", str(binary),
                    "-D", f"PERIOD={READS[mode][1].period}", "-D", f"SPEED={READS[mode][1].speed}",
                    "-D", f"SUPPLY={supply}", "-D", f"CYCLES={len(steps)}",
                    "-D", f'VECTORS="{vectors}"',
                    str(ROOT / "model" / "brulat.sv"), str(ROOT / "model" / "tb_read.sv")]
    result = subprocess.run(compile_args, capture_output=True, text=True)
    if result.returncode != 0:
        raise DataError(binary, f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    (folder / f"{name}.model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DataError(binary, f"vvp failed: {result.stderr.strip()}")
    return parse_model(result.stdout, folder / f"{name}.model.log")


MODEL_LINE = re.compile(r"^model cycle (\d+) (access_ns|hold_ns|energy_pj) = (\S+)$")
SET_BY = re.compile(r"^model access_(fast|lp)_set_by = (RBL|LAT_EN)$")


def parse_model(text, path):
    found = {"access_ns": {}, "hold_ns": {}, "energy_pj": {}}
    set_by = {}
    for line in text.splitlines():
        line = line.strip()
        match = MODEL_LINE.match(line)
        if match:
            try:
                found[match.group(2)][int(match.group(1))] = float(match.group(3))
            except ValueError:
                raise DataError(path, f"unreadable figure: {line}") from None
            continue
        match = SET_BY.match(line)
        if match:
            set_by[match.group(1)] = match.group(2)
        elif "is X" in line:
            raise DataError(path, f"the model broke a rule on the read sequence: {line}")
    for name, cycles in (("access_ns", ACCESS_CYCLES), ("hold_ns", ACCESS_CYCLES),
                         ("energy_pj", ENERGY_CYCLES)):
        missing = [cycle for cycle in cycles if cycle not in found[name]]
        if missing:
            raise DataError(path, f"no model {name} for cycles {missing}")
    if len(set_by) != 2:
        raise DataError(path, "the model names no branch that sets access")
    return found["access_ns"], found["hold_ns"], found["energy_pj"], set_by


# ------------------------------------------------------------------------
# The same reads on the transistor macro with the extracted edge column
# ------------------------------------------------------------------------

def transistor_deck(env, mode):
    name, _ = READS[mode]
    return macrodeck.read_deck(f"Brulat model comparison: {name} on the transistor macro",
                               env["HEADER"], env["NETLIST"], ROOT / "benches" / "wireloads.inc",
                               name, "vdd" if mode == "fast" else "vdd_lp", supply_current=True)


def run_transistors(env, mode, supply):
    name, plan = READS[mode]
    folder = Path(env["DIR"]) / "macro" / name
    blocks.simulate(folder, name, transistor_deck(env, mode), timeout=3600)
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
    return access, hold, energy


# ------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------

def command_params(args):
    env = environment()
    found, target = block_parameters(env, args.jobs, "params")
    print_parameters(found)
    note(PROGRAM, f"parameter file {target}")
    return 0


def command_compare(args):
    env = environment()
    found, target = block_parameters(env, args.jobs, "compare")
    print_parameters(found)
    supplies = {"fast": float(env["VDD"]), "lp": float(env["VDD_LP"])}
    folder = Path(env["DIR"]) / "icarus"
    folder.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        macro = {mode: pool.submit(run_transistors, env, mode, supplies[mode]) for mode in READS}
        model = {mode: run_model(folder, target.parent, mode, supplies[mode]) for mode in READS}
        macro = {mode: future.result() for mode, future in macro.items()}

    for mode in READS:
        model_access, model_hold, model_energy, set_by = model[mode]
        macro_access, macro_hold, macro_energy = macro[mode]
        compare("access", mode, max(model_access.values()), max(macro_access.values()), "ns")
        compare("hold", mode, min(model_hold.values()), min(macro_hold.values()), "ns")
        # a model that holds DOUT longer than the transistors hides a hold violation
        figure(f"hold_excess_{mode}_ns", min(model_hold.values()) - min(macro_hold.values()))
        note(PROGRAM, f"{mode} mode: the model's access is set by {set_by[mode]}")
        compare("read_energy", mode, np.mean([model_energy[cycle] for cycle in ENERGY_CYCLES]),
                np.mean([macro_energy[cycle] for cycle in ENERGY_CYCLES]), "pj")
    return 0


def compare(quantity, mode, model, macro, unit):
    figure(f"model_{quantity}_{mode}_{unit}", model)
    figure(f"macro_{quantity}_{mode}_{unit}", macro)
    figure(f"{quantity}_error_{mode}_pct", 100 * abs(model - macro) / macro)


# ------------------------------------------------------------------------
# Hold record of every corner, outside CI
# ------------------------------------------------------------------------

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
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
    wanted = [f"{name}_{mode}_ns" for mode in READS
              for name in ("model_hold", "macro_hold", "hold_excess", "model_access", "macro_access")]
    wanted += [f"t_wait_ns_{mode}" for mode in READS]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise DataError(path, f"no {', '.join(missing)}")
    return found


def record_table(figures, mode):
    rows = [["Corner", "Model hold (ns)", "Transistor hold (ns)", "Model less transistors (ns)",
             "Model access (ns)", "Transistor access (ns)", "Access set by"]]
    for corner, found in figures.items():
        rows.append([corner, f"{found[f'model_hold_{mode}_ns']:.3f}", f"{found[f'macro_hold_{mode}_ns']:.3f}",
                     f"{found[f'hold_excess_{mode}_ns']:+.3f}", f"{found[f'model_access_{mode}_ns']:.3f}",
                     f"{found[f'macro_access_{mode}_ns']:.3f}",
                     "LAT_EN" if found[f"t_wait_ns_{mode}"] > 0 else "RBL"])
    return rst_table(rows)


def command_record(args):
    figures = {corner: corner_figures(args.folder, corner) for corner in args.corners}
    stamp = Path(args.stamp)
    if not stamp.exists():
        raise DataError(stamp, "no run stamp")
    run = dict(line.split(None, 1) for line in stamp.read_text().splitlines() if line.strip())
    longer = [f"{corner} {mode}" for corner, found in figures.items() for mode in READS
              if found[f"hold_excess_{mode}_ns"] > 0]
    verdict = ("The model never holds DOUT longer than the transistors."
               if not longer else f"The model holds DOUT longer than the transistors at {', '.join(longer)}.")
    lines = [f".. Generated by {GENERATOR} record (make model-hold) from the runs under {args.folder}; "
             f"commit {run.get('commit', '?')[:7]}, {run.get('dirty', '?')} changed files, run on "
             f"{run.get('date', '?')}. Do not edit.", "",
             "=================================", "Brulat model DOUT hold by corner", "=================================", "",
             "DOUT hold is the time from RCLK rising to the first DOUT bit leaving its old word by a tenth "
             "of the supply, over the read cycles that change every bit. The model bench "
             "(``signoff sim signoff/brulat.toml model``) ran at each corner with model parameters. "
             "Each run takes the model's parameters from its own block runs, reads the read benches' "
             "cycles on the model in Icarus and on the transistor macro with the extracted edge column, "
             "with fast mode at the corner's supply and low-power mode at its low-power supply. "
             "A model hold longer than the transistors' would hide a hold violation, so the model "
             "must stay at or below the transistors at every corner.", "",
             "1 Fast mode", "===========", "", "Fast mode gives the following figures.", "",
             record_table(figures, "fast"), "",
             "2 Low-power mode", "================", "", "Low-power mode gives the following figures.", "",
             record_table(figures, "lp"), "", verdict, ""]
    Path(args.doc).write_text("\n".join(lines))
    note(PROGRAM, f"wrote {args.doc}")
    return 1 if longer else 0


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
