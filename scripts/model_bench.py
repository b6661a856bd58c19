#!/usr/bin/env python3
# ------------------------------------------------------------------------
# model_bench.py  model parameters and the model against the transistors
# ------------------------------------------------------------------------

import argparse
import os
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
from brulat.access import cycle_access  # noqa: E402
from brulat.biterrors import Outputs  # noqa: E402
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
        for key in ("t_clock", "t_p", "t_driver", "t_bitline", "t_output", "t_hold", "c_rbl_column",
                    "c_rbl_edge", "v_trip", "i_read", "e_clock", "e_address", "e_zero", "e_rise", "e_fall", "e_wclock", "e_write",
                    "e_bitline", "i_leak"):
            unit = {"t": "ns", "c": "ff", "v": "v", "i": "ua", "e": "pj"}[key[0]]
            name = key if key.endswith(unit) else f"{key}_{unit}"
            figure(f"{name}_{mode}", found[mode][key])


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


def parse_model(text, path):
    access = {}
    energy = {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("model cycle") and len(words) == 6 and words[3] == "access_ns":
            access[int(words[2])] = float(words[5])
        elif line.startswith("model cycle") and len(words) == 6 and words[3] == "energy_pj":
            energy[int(words[2])] = float(words[5])
        elif "DOUT is X" in line or "is X" in line:
            raise DataError(path, f"the model broke a rule on the read sequence: {line.strip()}")
    missing = [cycle for cycle in ACCESS_CYCLES if cycle not in access]
    if missing:
        raise DataError(path, f"no model access for cycles {missing}")
    missing = [cycle for cycle in ENERGY_CYCLES if cycle not in energy]
    if missing:
        raise DataError(path, f"no model energy for cycles {missing}")
    return access, energy


# ------------------------------------------------------------------------
# The same reads on the transistor macro with the extracted edge column
# ------------------------------------------------------------------------

def transistor_deck(env, mode):
    name, plan = READS[mode]
    return macrodeck.read_deck(f"Brulat model comparison: {name} on the transistor macro",
                               env["HEADER"], env["NETLIST"], ROOT / "benches" / "wireloads.inc",
                               name, "vdd" if mode == "fast" else "vdd_lp", plan.period,
                               0.1 if mode == "fast" else 0.25, supply_current=True)


def run_transistors(env, mode, supply):
    name, plan = READS[mode]
    folder = Path(env["DIR"]) / "macro" / name
    blocks.simulate(folder, name, transistor_deck(env, mode), timeout=3600)
    outputs = Outputs(folder / "dout.dat")
    access = {}
    for cycle in ACCESS_CYCLES:
        start = (READ_START_NS + cycle * plan.period) * 1e-9
        access[cycle] = cycle_access(outputs, supply, start, plan.period * 1e-9) * 1e9
    current = read_table(folder / "supply.dat")
    time, amps = current.values[:, 0], current.values[:, 1]
    energy = {}
    for cycle in ENERGY_CYCLES:
        start = (READ_START_NS + cycle * plan.period) * 1e-9
        energy[cycle] = blocks.energy_pj(time, amps, supply, start, start + plan.period * 1e-9)
    return access, energy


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
        model_access = max(model[mode][0].values())
        macro_access = max(macro[mode][0].values())
        figure(f"model_access_{mode}_ns", model_access)
        figure(f"macro_access_{mode}_ns", macro_access)
        figure(f"access_error_{mode}_pct", 100 * abs(model_access - macro_access) / macro_access)
        model_energy = np.mean([model[mode][1][cycle] for cycle in ENERGY_CYCLES])
        macro_energy = np.mean([macro[mode][1][cycle] for cycle in ENERGY_CYCLES])
        figure(f"model_read_energy_{mode}_pj", model_energy)
        figure(f"macro_read_energy_{mode}_pj", macro_energy)
        figure(f"read_energy_error_{mode}_pct", 100 * abs(model_energy - macro_energy) / macro_energy)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/model_bench.py")
    parser.add_argument("command", choices=["params", "compare"])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        return {"params": command_params, "compare": command_compare}[args.command](args)
    except (DataError, subprocess.TimeoutExpired, ValueError) as error:
        note(PROGRAM, f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
