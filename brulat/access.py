# ------------------------------------------------------------------------
# access.py  read access, output hold and glitch from DOUT
# ------------------------------------------------------------------------

import sys

import numpy as np

from brulat.biterrors import Outputs, check_reads, describe, last_crossing
from brulat.sequence import BITS, read_sequence
from brulat.spicedata import DataError, cycle_parser, figure, note, run

PROGRAM = "brulat.access"

# DOUT has left its old word once a bit is this share of VDD away from it
HOLD_BAND = 0.1


# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------

def cycle_access(outputs, vdd, edge, period):
    """Latest last crossing of vdd/2 over the DOUT bits, less the edge."""
    crossings = each_bit(
        outputs, edge, period,
        lambda volts: last_crossing(outputs.time, volts, vdd / 2, edge,
                                    edge + period),
        f"never crosses {vdd / 2:.4g} V")
    return max(crossings) - edge


def each_bit(outputs, edge, period, find, failure):
    """find() of every DOUT bit's trace in the cycle; a bit with no time
    fails, since the read benches change every bit in these cycles."""
    check_cycle(outputs, edge, period)
    found = []
    for bit in range(BITS):
        moment = find(outputs.volts[bit])
        if moment is None:
            raise DataError(outputs.path,
                            f"dout{bit} {failure} in the cycle from "
                            f"{edge * 1e9:.4g} ns, the read bench changes "
                            f"every bit there")
        found.append(moment)
    return found


def check_cycle(outputs, edge, period):
    if outputs.begin > edge or outputs.end < edge + period:
        raise DataError(outputs.path,
                        f"file covers {outputs.begin * 1e9:.4g} to "
                        f"{outputs.end * 1e9:.4g} ns, not the cycle from "
                        f"{edge * 1e9:.4g} to {(edge + period) * 1e9:.4g} ns")


def window(time, volts, begin, end):
    """Samples in [begin, end), with the level at begin placed first."""
    inside = (time > begin) & (time < end)
    start = float(np.interp(begin, time, volts))
    return (np.concatenate([[begin], time[inside]]),
            np.concatenate([[start], volts[inside]]))


# ------------------------------------------------------------------------
# Hold and glitch
# ------------------------------------------------------------------------

def first_departure(time, volts, begin, end, band):
    """First time in [begin, end) that volts is band away from its level at
    begin, or None."""
    times, values = window(time, volts, begin, end)
    offset = np.abs(values - values[0])
    beyond = np.nonzero(offset > band)[0]
    if beyond.size == 0:
        return None
    index = beyond[0]
    share = (band - offset[index - 1]) / (offset[index] - offset[index - 1])
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


def cycle_hold(outputs, vdd, edge, period):
    """Earliest departure of a DOUT bit from its old level, less the edge."""
    departures = each_bit(
        outputs, edge, period,
        lambda volts: first_departure(outputs.time, volts, edge,
                                      edge + period, HOLD_BAND * vdd),
        "never leaves its old level")
    return min(departures) - edge


def cycle_glitch(outputs, vdd, edge, period):
    """Largest excursion of a DOUT bit from its level at the edge, in V.

    The cycle reads the word that DOUT already holds, so every bit should
    stay where it is.
    """
    check_cycle(outputs, edge, period)
    largest = 0.0
    for bit in range(BITS):
        _, values = window(outputs.time, outputs.volts[bit], edge,
                           edge + period)
        level = values[0]
        if min(level, vdd - level) > HOLD_BAND * vdd:
            raise DataError(outputs.path,
                            f"dout{bit} is at {level:.4g} V at "
                            f"{edge * 1e9:.4g} ns, not at a rail, so it holds "
                            f"no word to read again")
        largest = max(largest, float(np.abs(values - level).max()))
    return largest


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    return run(PROGRAM, body, argv)


def body(argv):
    parser = cycle_parser(PROGRAM)
    parser.add_argument("--cycles", type=int, nargs="+", required=True,
                        help="cycles that change every bit, whose access "
                             "and hold are taken")
    parser.add_argument("--same", type=int, nargs="+", default=[],
                        help="cycles that read the word DOUT already holds, "
                             "whose glitch is taken")
    parser.add_argument("--check-reads", action="store_true",
                        help="count the wrong bits of the read benches' "
                             "sequence, sampled at 90%% of each cycle")
    args = parser.parse_args(argv)

    if (args.vdd <= 0 or args.period <= 0
            or min(args.cycles + args.same) < 0):
        parser.error("--vdd and --period must be positive and every cycle "
                     "at least 0")
    if set(args.cycles) & set(args.same):
        parser.error("a cycle can't both change DOUT and read its word again")

    outputs = Outputs(args.file)
    period = args.period * 1e-9

    def edge(cycle):
        return (args.start + cycle * args.period) * 1e-9

    access = {}
    hold = {}
    for cycle in dict.fromkeys(args.cycles):
        access[cycle] = cycle_access(outputs, args.vdd, edge(cycle), period)
        hold[cycle] = cycle_hold(outputs, args.vdd, edge(cycle), period)

    glitch = [cycle_glitch(outputs, args.vdd, edge(cycle), period)
              for cycle in dict.fromkeys(args.same)]

    if args.check_reads:
        checks = check_reads(outputs, args.vdd, args.start, args.period,
                             cycles=read_sequence())
        wrong = [check for check in checks if not check.right]
        for check in wrong:
            note(PROGRAM, describe(check))
        figure("read_errors", len(wrong))
        figure("read_bits_checked", len(checks))

    figure("access_ns", max(access.values()) * 1e9)
    for cycle, seconds in access.items():
        figure(f"access_c{cycle}_ns", seconds * 1e9)
    figure("dout_hold_ns", min(hold.values()) * 1e9)
    if glitch:
        figure("dout_glitch_pct", max(glitch) / args.vdd * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
