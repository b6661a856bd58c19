# ------------------------------------------------------------------------
# snm.py  hold static noise margin from a butterfly
# ------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from brulat.spicedata import (check_width, figure, monotonic_direction,
                              note, read_table, run)

PROGRAM = "brulat.snm"

# A transfer curve may rise by this much between two points and still
# count as falling, which covers solver noise at the rails.
RISE_TOLERANCE = 1e-3

# A lobe whose largest square is smaller than this is reported as closed.
CLOSED_LOBE = 1e-3


# ------------------------------------------------------------------------
# Largest squares
# ------------------------------------------------------------------------

def lobe_squares(sweep, out_a, out_b):
    """Side in volts of the largest square in each lobe, as (low, high).

    Curve A is (v, out_a), curve B is (out_b, v). The high lobe holds the
    state with half cell A's output high (upper left of the butterfly),
    the low lobe the state with it low (lower right).
    """
    # clean the tolerated noise so each curve is strictly one-to-one in u
    fall_a = np.minimum.accumulate(out_a)
    fall_b = np.minimum.accumulate(out_b)

    # each curve meets every line y = x + u once
    u_a = fall_a - sweep
    u_b = sweep - fall_b
    lowest = max(u_a.min(), u_b.min())
    highest = min(u_a.max(), u_b.max())

    # Both curves are linear between samples, so the gap along u is linear
    # between the union of their breakpoints and peaks on one of them.
    grid = np.union1d(u_a, u_b)
    grid = grid[(grid >= lowest) & (grid <= highest)]
    x_a = np.interp(grid, u_a[::-1], sweep[::-1])
    x_b = np.interp(grid, u_b, fall_b)
    gap = x_a - x_b

    high = max(float(gap.max()), 0.0)
    low = max(float((-gap).max()), 0.0)
    return low, high


# ------------------------------------------------------------------------
# Checks of the sweep
# ------------------------------------------------------------------------

def butterfly(path):
    table = read_table(path)
    check_width(table, 3, "input sweep, out_a, out_b")

    order = slice(None, None, monotonic_direction(table, 0))
    sweep = table.column(0)[order]
    outputs = {"A": table.column(1)[order], "B": table.column(2)[order]}
    step = float(np.diff(sweep).max())

    # range
    top = max(float(curve.max()) for curve in outputs.values())
    if abs(sweep[0]) > step or sweep[-1] < top - step:
        table.fail(f"sweep covers {sweep[0]:.4g} to {sweep[-1]:.4g} V, "
                   f"it must run from 0 V to the top output {top:.4g} V")

    # inverters
    for label, index in (("A", 1), ("B", 2)):
        rise = np.diff(outputs[label])
        worst = int(rise.argmax())
        if rise[worst] > RISE_TOLERANCE:
            table.fail(f"curve {label} (column '{table.names[index]}') rises "
                       f"by {rise[worst] * 1e3:.3g} mV at "
                       f"{sweep[worst + 1]:.4g} V, an inverter must fall")

    return sweep, outputs["A"], outputs["B"]


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    return run(PROGRAM, body, argv)


def body(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m {PROGRAM}")
    parser.add_argument("file", help="wrdata table: sweep, out_a, out_b")
    args = parser.parse_args(argv)

    sweep, out_a, out_b = butterfly(args.file)
    low, high = lobe_squares(sweep, out_a, out_b)

    lobes = {"low": low, "high": high}
    for name, side in lobes.items():
        if side < CLOSED_LOBE:
            note(PROGRAM, f"{args.file}: {name} lobe is closed, no square "
                          f"fits (largest {side * 1e3:.3g} mV), taken as 0")
            lobes[name] = 0.0

    # high lobe: half cell A's output high, low lobe: A's output low
    figure("snm_mv", min(lobes.values()) * 1e3)
    figure("snm_low_mv", lobes["low"] * 1e3)
    figure("snm_high_mv", lobes["high"] * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
