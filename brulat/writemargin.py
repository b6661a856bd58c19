# ------------------------------------------------------------------------
# writemargin.py  write margin from two write-bitline sweeps
# ------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from brulat.spicedata import check_width, figure, note, read_table, run

PROGRAM = "brulat.writemargin"


# ------------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------------

def trip_point(bitline, high_node, low_node):
    """Bitline voltage where high_node first falls below low_node, or None.

    The crossing is interpolated on (high_node - low_node) between the
    last unflipped and the first flipped point.
    """
    split = high_node - low_node
    flipped = np.nonzero(split < 0)[0]
    if flipped.size == 0:
        return None
    after = int(flipped[0])
    before = after - 1
    share = split[before] / (split[before] - split[after])
    return float(bitline[before] + share * (bitline[after] - bitline[before]))


def side_margin(path, side, high_index):
    table = read_table(path)
    check_width(table, 3, "write bitline, v(q), v(qb)")
    bitline = table.column(0)
    high_node = table.column(high_index)
    low_node = table.column(3 - high_index)
    high_name = table.names[high_index]
    low_name = table.names[3 - high_index]

    # sweep from the top down to 0 V
    steps = np.diff(bitline)
    if not (steps < 0).all():
        table.fail(f"bitline '{table.names[0]}' must fall at every point "
                   f"from its highest value")
    step = float(-steps.min())
    if bitline[-1] > step:
        table.fail(f"sweep stops at {bitline[-1]:.4g} V, it must reach 0 V "
                   f"within one step ({step:.4g} V)")
    start_level = max(high_node[0], low_node[0])
    if bitline[0] < start_level - step:
        table.fail(f"sweep starts at {bitline[0]:.4g} V, below the cell's "
                   f"high node at {start_level:.4g} V")

    # start state
    if high_node[0] <= low_node[0]:
        table.fail(f"wrong start state, side {side} needs {high_name} above "
                   f"{low_name} at the first point but has "
                   f"{high_node[0]:.4g} V against {low_node[0]:.4g} V")

    trip = trip_point(bitline, high_node, low_node)
    if trip is None:
        note(PROGRAM, f"{path}: side {side} never flips down to 0 V, the "
                      f"cell cannot be written from this side, margin 0")
        return 0.0
    return trip


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    return run(PROGRAM, body, argv)


def body(argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m {PROGRAM}")
    parser.add_argument("file_a", help="sweep of the bitline of q, q high")
    parser.add_argument("file_b", help="sweep of the bitline of qb, qb high")
    args = parser.parse_args(argv)

    margin_a = side_margin(args.file_a, "A", 1)
    margin_b = side_margin(args.file_b, "B", 2)

    figure("margin_mv", min(margin_a, margin_b) * 1e3)
    figure("margin_a_mv", margin_a * 1e3)
    figure("margin_b_mv", margin_b * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
