# ------------------------------------------------------------------------
# biterrors.py  bit errors of the array test sequence
# ------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass

import numpy as np

from brulat.sequence import BITS, T_ACC_NS, array_sequence, checked_bits
from brulat.spicedata import (DataError, bare_name, check_scale, cycle_parser,
                              figure, note, read_table, run)

PROGRAM = "brulat.biterrors"

HIGH_LEVEL = 0.8
LOW_LEVEL = 0.2

# Every cycle is sampled this far into the period against the two levels
# above. The RA window cycles are also judged at t_acc (check_reads).
SAMPLE = 0.9

DOUT = re.compile(r"^dout(\d+)$")


# ------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------

class Outputs:
    """Time and the DOUT waveforms of a transient, bit by bit."""

    def __init__(self, path):
        table = read_table(path)
        check_scale(table, "time")

        columns = {}
        for index, name in enumerate(table.names[1:], start=1):
            match = DOUT.match(bare_name(name))
            if not match:
                continue
            bit = int(match.group(1))
            if bit in columns:
                table.fail(f"columns '{table.names[columns[bit]]}' and "
                           f"'{name}' both hold DOUT bit {bit}")
            columns[bit] = index

        missing = [bit for bit in range(BITS) if bit not in columns]
        if missing:
            listed = " ".join(f"dout{bit}" for bit in missing)
            table.fail(f"missing columns {listed}")

        self.path = path
        self.time = table.column(0)
        if (np.diff(self.time) < 0).any():
            table.fail("time runs backwards")
        self.volts = [table.column(columns[bit]) for bit in range(BITS)]

    @property
    def begin(self):
        return float(self.time[0])

    @property
    def end(self):
        return float(self.time[-1])

    def covers(self, when):
        return self.time[0] <= when <= self.time[-1]

    def sample(self, bit, when):
        return float(np.interp(when, self.time, self.volts[bit]))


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


# ------------------------------------------------------------------------
# Checking
# ------------------------------------------------------------------------

@dataclass
class BitCheck:
    cycle: int
    word: int
    bit: int
    expected: int
    volts: float | None
    right: bool
    same_address: bool
    ra_window: bool
    crossing_ns: float | None = None    # last VDD/2 crossing after the edge
    in_time: bool = True                # on its side of VDD/2 from t_acc on


def check_reads(outputs, vdd, start_ns, period_ns, sample=SAMPLE,
                cycles=None, access_ns=None):
    """Every read bit against the 80 and 20% levels at sample of the period.

    A bit of an RA window cycle must also be on its own side of VDD/2
    access_ns after the edge and stay there to the end of the cycle, as
    brulat.access times access, so these cycles need access_ns.
    """
    if cycles is None:
        cycles = array_sequence()
    if access_ns is None and any(cycle.ra_window for cycle in cycles):
        raise DataError(outputs.path, "no t_acc is given for the RA window "
                                      "cycles")

    checks = []
    for cycle in cycles:
        if cycle.read is None:
            continue
        edge = (start_ns + cycle.index * period_ns) * 1e-9
        end = edge + period_ns * 1e-9
        when = edge + sample * period_ns * 1e-9
        covered = outputs.covers(when)
        if cycle.ra_window:
            covered = covered and outputs.covers(end)

        for bit in range(BITS):
            expected = (cycle.expect >> bit) & 1
            check = BitCheck(cycle.index, cycle.read, bit, expected, None,
                             False, cycle.same_address, cycle.ra_window)
            checks.append(check)

            # a sample outside the file is never a pass
            if not covered:
                continue
            check.volts = outputs.sample(bit, when)
            if expected:
                check.right = check.volts > HIGH_LEVEL * vdd
            else:
                check.right = check.volts < LOW_LEVEL * vdd
            if not cycle.ra_window:
                continue

            # last crossing before t_acc and the right side at t_acc, so
            # the bit holds that side to the end of the cycle
            crossing = last_crossing(outputs.time, outputs.volts[bit],
                                     vdd / 2, edge, end)
            if crossing is not None:
                check.crossing_ns = (crossing - edge) * 1e9
            settled = edge + access_ns * 1e-9
            level = outputs.sample(bit, settled)
            side = level > vdd / 2 if expected else level < vdd / 2
            check.in_time = side and (crossing is None or crossing <= settled)
            check.right = check.right and check.in_time
    return checks


def describe(check):
    level = "not sampled" if check.volts is None else f"{check.volts:.4f} V"
    text = (f"wrong bit: cycle {check.cycle} word {check.word} "
            f"bit {check.bit} expected {check.expected} read {level}")
    if check.volts is not None and not check.in_time:
        crossed = ("no crossing of VDD/2" if check.crossing_ns is None else
                   f"last crossing of VDD/2 {check.crossing_ns:.4f} ns")
        text += f", not settled by t_acc ({crossed} after RCLK)"
    return text


def window_access(checks):
    """Latest last crossing of VDD/2 in the RA window cycles, in ns after
    the edge, or None when no bit crosses there."""
    crossings = [check.crossing_ns for check in checks
                 if check.ra_window and check.crossing_ns is not None]
    return max(crossings) if crossings else None


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    return run(PROGRAM, body, argv)


def body(argv):
    parser = cycle_parser(PROGRAM)
    parser.add_argument("--mode", choices=sorted(T_ACC_NS), required=True,
                        help="sets the t_acc that the RA window cycles meet")
    parser.add_argument("--sample", type=float, default=SAMPLE,
                        help="sample point as a fraction of the period")
    args = parser.parse_args(argv)

    if args.vdd <= 0 or args.period <= 0 or not 0 < args.sample < 1:
        parser.error("--vdd and --period must be positive and --sample "
                     "must lie between 0 and 1")

    outputs = Outputs(args.file)
    checks = check_reads(outputs, args.vdd, args.start, args.period,
                         args.sample, access_ns=T_ACC_NS[args.mode])

    wrong = [check for check in checks if not check.right]
    for check in wrong:
        note(PROGRAM, describe(check))

    # every wrong bit falls in exactly one of the three counts
    main_cycles = [cycle for cycle in array_sequence()
                   if not (cycle.same_address or cycle.ra_window)]
    window_cycles = [cycle for cycle in array_sequence() if cycle.ra_window]
    figure("bit_errors", sum(not (check.same_address or check.ra_window)
                             for check in wrong))
    figure("same_address_errors", sum(check.same_address for check in wrong))
    figure("ra_window_errors", sum(check.ra_window for check in wrong))
    figure("bits_checked", checked_bits(main_cycles))
    figure("ra_window_bits_checked", checked_bits(window_cycles))

    # latest DOUT in the window cycles, no row
    latest = window_access(checks)
    if latest is not None:
        figure("ra_window_access_ns", latest)

    # the figures above already count the bits past the end as errors
    unsampled = [check for check in checks if check.volts is None]
    if unsampled:
        first = min(check.cycle for check in unsampled)
        note(PROGRAM, f"error: {args.file}: file covers "
                      f"{outputs.begin * 1e9:.4g} to {outputs.end * 1e9:.4g} "
                      f"ns and misses {len(unsampled)} samples from cycle "
                      f"{first} on, the run was cut short")
        return 1
    if latest is None:
        note(PROGRAM, f"error: {args.file}: no DOUT bit crosses "
                      f"{args.vdd / 2:.4g} V in the RA window cycles")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
