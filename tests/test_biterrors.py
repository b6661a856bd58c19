# ------------------------------------------------------------------------
# test_biterrors.py  bit counts on streams of known errors
# ------------------------------------------------------------------------

import re

import numpy as np
import pytest

from brulat.sequence import (BITS, WINDOW_DATA, array_sequence,
                             checked_bits, main_sequence,
                             same_address_sequence, window_sequence)
from brulat.biterrors import main
from brulat.spicedata import write_table
from support import call

START = 20.0
PERIOD = 10.0
EDGE = 0.05


def run_biterrors(path, vdd=1.8, *extra):
    return call(main, [path, "--vdd", vdd, "--start", START,
                       "--period", PERIOD, *extra])


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def dout_stream(path, vdd=1.8, faults=None, end_cycle=None, names=None,
                order=None):
    """DOUT of a macro that reads every word right, except for faults.

    faults maps (cycle, bit) to the volts that bit holds in that cycle.
    DOUT changes 0.3 of a period after each read edge and holds until the
    next read changes it.
    """
    faults = faults or {}
    cycles = array_sequence()
    levels = np.zeros(BITS)
    time = [0.0]
    rows = [levels.copy()]
    for cycle in cycles:
        if cycle.read is None:
            continue
        change = START + (cycle.index + 0.3) * PERIOD
        new = np.array([(cycle.expect >> bit) & 1 for bit in range(BITS)],
                       dtype=float) * vdd
        for bit in range(BITS):
            new[bit] = faults.get((cycle.index, bit), new[bit])
        time += [change, change + EDGE]
        rows += [levels.copy(), new]
        levels = new

    finish = START + (len(cycles) + 1) * PERIOD
    if end_cycle is not None:
        finish = START + end_cycle * PERIOD
    time.append(max(finish, time[-1] + EDGE))
    rows.append(levels.copy())

    time = np.array(time)
    rows = np.array(rows)
    keep = time <= finish
    columns = [time[keep] * 1e-9] + [rows[keep, bit] for bit in range(BITS)]
    names = names or [f"v(dout{bit})" for bit in range(BITS)]
    order = order or list(range(BITS))
    write_table(path, ["time"] + [names[bit] for bit in order],
                [columns[0]] + [columns[1 + bit] for bit in order])
    return path


# ------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------

def test_main_sequence_checks_752_bits():
    assert checked_bits(main_sequence()) == 752
    assert checked_bits(same_address_sequence()) == 64
    assert checked_bits(window_sequence()) == 96
    main = [cycle for cycle in array_sequence()
            if not (cycle.same_address or cycle.ra_window)]
    assert checked_bits(main) == 752


def test_window_words_hold_data_of_their_own():
    # a read of any other word, or of a mix, must show as wrong bits
    others = {0x5555, 0xAAAA, 0xFFFF, 0x0000}
    assert len(set(WINDOW_DATA.values()) | others) == len(others) + 2
    tight = [cycle for cycle in window_sequence()
             if cycle.ra_setup is not None or cycle.ra_hold is not None]
    assert [cycle.index for cycle in tight] == [52, 53, 55, 56]

    # every RA bit moves in both directions into and out of a timed read
    reads = {cycle.index: cycle.read for cycle in array_sequence()}
    for cycle in (53, 56):
        assert reads[cycle - 1] ^ reads[cycle] == 0xF
        assert reads[cycle + 1] ^ reads[cycle] == 0xF
    assert reads[53] ^ reads[56] == 0xF


# ------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------

def test_clean_stream(tmp_path):
    result = run_biterrors(dout_stream(tmp_path / "dout.dat"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"bit_errors": 0,
                                      "same_address_errors": 0,
                                      "ra_window_errors": 0,
                                      "bits_checked": 752,
                                      "ra_window_bits_checked": 96}
    assert "wrong bit" not in result.stderr


def test_flipped_bits_are_counted(tmp_path):
    faults = {(5, 3): 1.8 * (1 - ((0x5555 >> 3) & 1)),
              (20, 0): 1.8 * (1 - (0x5555 & 1)),
              (47, 15): 1.8 * (1 - ((0x5555 >> 15) & 1))}
    result = run_biterrors(dout_stream(tmp_path / "dout.dat", faults=faults))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bit_errors"] == 3
    assert values["same_address_errors"] == 0
    listed = re.findall(r"cycle (\d+) word (\d+) bit (\d+)", result.stderr)
    assert listed == [("5", "4", "3"), ("20", "4", "0"), ("47", "15", "15")]


# word 0 holds 0x5555 in cycle 1, so bit 0 is a one and bit 1 a zero
@pytest.mark.parametrize("bit, fraction, counted", [
    (0, 0.85, False), (0, 0.75, True), (0, 0.5, True),
    (1, 0.15, False), (1, 0.25, True), (1, 0.5, True)])
def test_levels_against_thresholds(tmp_path, bit, fraction, counted):
    vdd = 1.62
    faults = {(1, bit): fraction * vdd}
    result = run_biterrors(dout_stream(tmp_path / "dout.dat", vdd=vdd,
                                       faults=faults), vdd)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bit_errors"] == (1 if counted else 0)


def test_same_address_counted_apart(tmp_path):
    faults = {(49, 2): 0.0, (50, 9): 1.8, (51, 0): 0.9}
    result = run_biterrors(dout_stream(tmp_path / "dout.dat", faults=faults))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bit_errors"] == 0
    assert values["same_address_errors"] == 3
    assert values["ra_window_errors"] == 0


# word 10 read in cycle 56 as word 15 would give 0x5555, not 0xF00F
def test_window_counted_apart(tmp_path):
    faults = {(56, bit): 1.8 * ((0x5555 >> bit) & 1) for bit in range(BITS)}
    faults[(47, 4)] = 0.9
    result = run_biterrors(dout_stream(tmp_path / "dout.dat", faults=faults))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    wrong = bin(0x5555 ^ WINDOW_DATA[10]).count("1")
    assert values["ra_window_errors"] == wrong
    assert values["bit_errors"] == 1
    assert values["same_address_errors"] == 0
    assert "cycle 56 word 10" in result.stderr


def test_sample_point_moves(tmp_path):
    path = dout_stream(tmp_path / "dout.dat")
    result = run_biterrors(path, 1.8, "--sample", "0.2")
    assert result.returncode == 0, result.stderr
    # at 0.2 of the period DOUT still holds the previous read
    previous = 0
    expected_errors = 0
    for cycle in array_sequence():
        if cycle.read is None or cycle.same_address or cycle.ra_window:
            continue
        expected_errors += bin(previous ^ cycle.expect).count("1")
        previous = cycle.expect
    assert expected_errors > 0
    assert figures(result.stdout)["bit_errors"] == expected_errors


# ------------------------------------------------------------------------
# Column names
# ------------------------------------------------------------------------

def test_columns_in_any_order_and_case(tmp_path):
    names = [f"DOUT{bit}" if bit % 2 else f"V(Dout{bit})"
             for bit in range(BITS)]
    order = [7, 3, 15, 0, 1, 2, 4, 5, 6, 8, 9, 10, 11, 12, 13, 14]
    faults = {(3, 7): 0.9}
    path = dout_stream(tmp_path / "dout.dat", names=names, order=order,
                       faults=faults)
    result = run_biterrors(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bit_errors"] == 1
    assert "cycle 3 word 2 bit 7" in result.stderr


def test_missing_bit_column(tmp_path):
    names = [f"v(dout{bit})" for bit in range(BITS)]
    names[12] = "v(rclk)"
    result = run_biterrors(dout_stream(tmp_path / "dout.dat", names=names))
    assert result.returncode != 0
    assert "missing columns dout12" in result.stderr
    assert result.stdout == ""


def test_bit_held_twice(tmp_path):
    names = [f"v(dout{bit})" for bit in range(BITS)]
    names[12] = "DOUT3"
    result = run_biterrors(dout_stream(tmp_path / "dout.dat", names=names))
    assert result.returncode != 0
    assert "both hold DOUT bit 3" in result.stderr


# ------------------------------------------------------------------------
# Short runs
# ------------------------------------------------------------------------

def test_cut_short_counts_and_fails(tmp_path):
    # samples of cycles 45 and later fall past the end of the file
    path = dout_stream(tmp_path / "dout.dat", end_cycle=45.5)
    result = run_biterrors(path)
    assert result.returncode != 0
    assert figures(result.stdout) == {"bit_errors": 3 * BITS,
                                      "same_address_errors": 4 * BITS,
                                      "ra_window_errors": 6 * BITS,
                                      "bits_checked": 752,
                                      "ra_window_bits_checked": 96}
    assert "cut short" in result.stderr
    assert "not sampled" in result.stderr
