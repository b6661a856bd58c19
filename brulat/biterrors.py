# ------------------------------------------------------------------------
# biterrors.py  bit errors of the array test sequence
# ------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass

import numpy as np

from brulat.sequence import BITS, array_sequence, checked_bits
from brulat.spicedata import (bare_name, check_scale, cycle_parser, figure,
                              note, read_table, run)

PROGRAM = "brulat.biterrors"

HIGH_LEVEL = 0.8
LOW_LEVEL = 0.2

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


def check_reads(outputs, vdd, start_ns, period_ns, sample=0.9,
                cycles=None):
    if cycles is None:
        cycles = array_sequence()
    checks = []
    for cycle in cycles:
        if cycle.read is None:
            continue
        when = (start_ns + (cycle.index + sample) * period_ns) * 1e-9
        for bit in range(BITS):
            expected = (cycle.expect >> bit) & 1
            volts = None
            right = False

            # a sample outside the file is never a pass
            if outputs.covers(when):
                volts = outputs.sample(bit, when)
                if expected:
                    right = volts > HIGH_LEVEL * vdd
                else:
                    right = volts < LOW_LEVEL * vdd
            checks.append(BitCheck(cycle.index, cycle.read, bit, expected,
                                   volts, right, cycle.same_address,
                                   cycle.ra_window))
    return checks


def describe(check):
    level = "not sampled" if check.volts is None else f"{check.volts:.4f} V"
    return (f"wrong bit: cycle {check.cycle} word {check.word} "
            f"bit {check.bit} expected {check.expected} read {level}")


# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

def main(argv=None):
    return run(PROGRAM, body, argv)


def body(argv):
    parser = cycle_parser(PROGRAM)
    parser.add_argument("--sample", type=float, default=0.9,
                        help="sample point as a fraction of the period")
    args = parser.parse_args(argv)

    if args.vdd <= 0 or args.period <= 0 or not 0 < args.sample < 1:
        parser.error("--vdd and --period must be positive and --sample "
                     "must lie between 0 and 1")

    outputs = Outputs(args.file)
    checks = check_reads(outputs, args.vdd, args.start, args.period,
                         args.sample)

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

    # the figures above already count the bits past the end as errors
    unsampled = [check for check in checks if check.volts is None]
    if unsampled:
        first = min(check.cycle for check in unsampled)
        note(PROGRAM, f"error: {args.file}: file covers "
                      f"{outputs.begin * 1e9:.4g} to {outputs.end * 1e9:.4g} "
                      f"ns and misses {len(unsampled)} samples from cycle "
                      f"{first} on, the run was cut short")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
