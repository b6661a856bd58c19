#!/usr/bin/env python3
# ------------------------------------------------------------------------
# bist_sim.py  self-test controller around good and faulty models
# ------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "brulat_bist.sv"
BENCH = ROOT / "benches" / "bist" / "tb_bist.sv"
FAULTS = ROOT / "tests" / "faults"
RESULT = re.compile(r"^bist result: (.*)$", re.MULTILINE)
FIELDS = re.compile(r"(\w+) (\d+)")


@dataclass
class Model:
    name: str
    patch: str | None
    fail_addr: int | None = None
    fail_bit: int | None = None


@dataclass
class Mode:
    name: str
    period_ns: float
    speed: int
    vdd: float


# The stuck bit is found first by the inverse read-back of the checkerboard,
# at the word and bit that its patch plants.
MODELS = [
    Model("good", None),
    Model("stuck_bit", "model_stuck_bit.patch", fail_addr=9, fail_bit=5),
    Model("coupling", "model_coupling.patch"),
    Model("address_alias", "model_address_alias.patch"),
]

MODES = [
    Mode("fast", 10.0, 1, 1.80),
    Mode("lp", 40.0, 0, 1.55),
]

CYCLE_LIMIT = 400


class CaseError(Exception):
    pass


def run(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode:
        raise CaseError(f"{Path(command[0]).name} exit status {result.returncode}, see {log}")
    return result.stdout


# ------------------------------------------------------------------------
# Model copy, patch and compile
# ------------------------------------------------------------------------

def build(model, source, folder):
    if not (source / "brulat.sv").is_file():
        raise CaseError(f"no model at {source / 'brulat.sv'}")
    copy = folder / model.name
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(source, copy / "model")

    if model.patch:
        patch = FAULTS / model.patch
        if not patch.is_file():
            raise CaseError(f"patch {patch.relative_to(ROOT)} is missing")
        run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(patch)],
            copy / "patch.log")

    image = copy / "bench.vvp"
    run(["iverilog", "-g2012", "-I", str(copy / "model" / "params" / "tt"), "-o", str(image),
         str(copy / "model" / "brulat.sv"), str(RTL), str(BENCH)], copy / "compile.log")
    return image


# ------------------------------------------------------------------------
# One run and its verdict
# ------------------------------------------------------------------------

def simulate(image, mode):
    log = image.parent / f"{mode.name}.log"
    output = run(["vvp", "-n", str(image), f"+period_ns={mode.period_ns}", f"+speed={mode.speed}",
                  f"+vdd={mode.vdd}", f"+limit={CYCLE_LIMIT}"], log)
    lines = RESULT.findall(output)
    if not lines:
        raise CaseError(f"no result line in {log}")
    return lines


def verdict(model, lines):
    if any("timeout" in line for line in lines):
        return False, f"never finished within {CYCLE_LIMIT} cycles"
    if any("left" in line for line in lines):
        return False, "the second start did not clear the first result"
    runs = [{name: int(value) for name, value in FIELDS.findall(line)} for line in lines]
    if len(runs) != 2:
        return False, f"{len(runs)} results where two runs were started"
    first, second = ({key: run[key] for key in ("fail", "fail_addr", "fail_bit")} for run in runs)
    if first != second:
        return False, "the second run disagrees with the first"

    where = f"word {first['fail_addr']} bit {first['fail_bit']}"
    if model.patch is None:
        return (not first["fail"]), (f"fail at {where}" if first["fail"] else "no fail")
    if not first["fail"]:
        return False, "fault missed"
    if model.fail_addr is not None and (first["fail_addr"], first["fail_bit"]) != (model.fail_addr, model.fail_bit):
        return False, f"fail at {where}, planted at word {model.fail_addr} bit {model.fail_bit}"
    return True, f"fail at {where}"


def main():
    parser = argparse.ArgumentParser(description="Run the self-test controller around good and faulty macro models.")
    parser.add_argument("--model", type=Path, default=ROOT / "model",
                        help="folder holding brulat.sv and params/tt/brulat_params.svh")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bist" / "sim")))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    failures = 0
    broken = 0
    for model in MODELS:
        try:
            image = build(model, args.model, args.out)
        except CaseError as error:
            for mode in MODES:
                print(f"case {model.name:<14} {mode.name:<5} FAIL  {error}")
            failures += len(MODES)
            broken += len(MODES)
            continue

        for mode in MODES:
            try:
                good, words = verdict(model, simulate(image, mode))
            except CaseError as error:
                good, words = False, str(error)
                broken += 1
            failures += not good
            print(f"case {model.name:<14} {mode.name:<5} {'pass' if good else 'FAIL'}  {words}")

    print(f"failures = {failures}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
