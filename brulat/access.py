# ------------------------------------------------------------------------
# access.py  read access from RCLK rise to DOUT
# ------------------------------------------------------------------------

import sys

import numpy as np

from brulat.biterrors import Outputs
from brulat.sequence import BITS
from brulat.spicedata import DataError, cycle_parser, figure, run

PROGRAM = "brulat.access"


# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------

def last_crossing(time, volts, level, begin, end):
    """Time of the last crossing of level in [begin, end), or None.

    A point exactly at the level counts as below it.
    """
    offset = volts - level
    above = offset > 0
    segments = np.nonzero(above[1:] != above[:-1])[0]
    if segments.size == 0:
        return None
    head = offset[segments]
    tail = offset[segments + 1]
    share = head / (head - tail)
    crossings = time[segments] + share * (time[segments + 1] - time[segments])
    inside = crossings[(crossings >= begin) & (crossings < end)]
    if inside.size == 0:
        return None
    return float(inside.max())


def cycle_access(outputs, vdd, edge, period):
    """Latest last crossing of vdd/2 over the DOUT bits, less the edge."""
    if outputs.begin > edge or outputs.end < edge + period:
        raise DataError(outputs.path,
                        f"file covers {outputs.begin * 1e9:.4g} to "
                        f"{outputs.end * 1e9:.4g} ns, not the cycle from "
                        f"{edge * 1e9:.4g} to {(edge + period) * 1e9:.4g} ns")

    latest = None
    for bit in range(BITS):
        crossing = last_crossing(outputs.time, outputs.volts[bit], vdd / 2,
                                 edge, edge + period)
        if crossing is None:
            raise DataError(outputs.path,
                            f"dout{bit} never crosses {vdd / 2:.4g} V in the "
                            f"cycle from {edge * 1e9:.4g} ns, the read bench "
                            f"changes every bit there")
        latest = crossing if latest is None else max(latest, crossing)
    return latest - edge


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    return run(PROGRAM, body, argv)


def body(argv):
    parser = cycle_parser(PROGRAM)
    parser.add_argument("--cycles", type=int, nargs="+", required=True,
                        help="cycles whose read access is taken")
    args = parser.parse_args(argv)

    if args.vdd <= 0 or args.period <= 0 or min(args.cycles) < 0:
        parser.error("--vdd and --period must be positive and every cycle "
                     "at least 0")

    outputs = Outputs(args.file)
    period = args.period * 1e-9
    access = {}
    for cycle in dict.fromkeys(args.cycles):
        edge = (args.start + cycle * args.period) * 1e-9
        access[cycle] = cycle_access(outputs, args.vdd, edge, period)

    figure("access_ns", max(access.values()) * 1e9)
    for cycle, seconds in access.items():
        figure(f"access_c{cycle}_ns", seconds * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
