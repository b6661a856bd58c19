#!/usr/bin/env python3
# ------------------------------------------------------------------------
# bist_reset.py  reset test of the self-test controller
# ------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "brulat_bist.sv"
BENCH = ROOT / "benches" / "bist" / "tb_bist_reset.sv"
FIGURE = re.compile(r"^unknown_outputs = \d+$", re.MULTILINE)


def run(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode:
        sys.exit(f"{Path(command[0]).name} exit status {result.returncode}:\n{result.stdout}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="Reset test of the self-test controller in Icarus.")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bist" / "reset")))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    image = args.out / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(BENCH)], args.out / "compile.log")
    output = run(["vvp", "-n", str(image)], args.out / "reset.log")

    # the figure is printed by the testbench, and only once
    if len(FIGURE.findall(output)) != 1:
        sys.exit(f"no single unknown_outputs line in {args.out / 'reset.log'}")
    for line in output.splitlines():
        if line.startswith("unknown"):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
