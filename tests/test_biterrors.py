# ------------------------------------------------------------------------
# test_biterrors.py  bit counts on streams of known errors
# ------------------------------------------------------------------------

import re
import sys

import numpy as np
import pytest

from brulat.sequence import (BITS, T_ACC_NS, WINDOW_DATA, array_sequence,
                             checked_bits, main_sequence,
                             same_address_sequence, window_sequence)
from brulat.biterrors import Outputs, check_reads, main
from brulat.spicedata import DataError, write_table
from support import CASES, ROOT, call

START = 20.0
PERIOD = 10.0
EDGE = 0.05
ACCESS = 1.5        # DOUT crosses VDD/2 this long after each read edge
PERIODS = {"fast": 10.0, "lp": 40.0}


def run_biterrors(path, vdd=1.8, *extra, mode="fast", period=PERIOD):
    return call(main, [path, "--vdd", vdd, "--start", START,
                       "--period", period, "--mode", mode, *extra])


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def dout_stream(path, vdd=1.8, faults=None, end_cycle=None, names=None,
                order=None, period=PERIOD, late=None, pulses=()):
    """DOUT of a macro that reads every word right, except for faults.

    faults maps (cycle, bit) to the volts that bit holds in that cycle.
    Each bit ramps over EDGE to its new level and crosses VDD/2 ACCESS
    after the read edge, or the time that late maps (cycle, bit) to, and
    holds until the next read changes it. pulses holds (cycle, bit, start,
    stop), times in ns after the edge over which the bit swings to the
    other rail and back.
    """
    faults = faults or {}
    late = late or {}
    cycles = array_sequence()
    finish = START + (len(cycles) + 1) * period
    if end_cycle is not None:
        finish = START + end_cycle * period

    waves = []
    for bit in range(BITS):
        points = [(0.0, 0.0)]
        for cycle in cycles:
            if cycle.read is None:
                continue
            edge = START + cycle.index * period
            new = faults.get((cycle.index, bit),
                             vdd * ((cycle.expect >> bit) & 1))
            old = points[-1][1]
            if new != old:
                cross = edge + late.get((cycle.index, bit), ACCESS)
                points += [(cross - EDGE / 2, old), (cross + EDGE / 2, new)]
            for index, pulsed, start, stop in pulses:
                if (index, pulsed) == (cycle.index, bit):
                    other = vdd - new
                    points += [(edge + start - EDGE / 2, new),
                               (edge + start + EDGE / 2, other),
                               (edge + stop - EDGE / 2, other),
                               (edge + stop + EDGE / 2, new)]
        points.append((finish + period, points[-1][1]))
        waves.append(points)

    grid = np.unique(np.concatenate([[time for time, _ in wave]
                                     for wave in waves] + [[finish]]))
    grid = grid[grid <= finish]
    columns = [grid * 1e-9]
    for wave in waves:
        times, volts = zip(*wave)
        columns.append(np.interp(grid, times, volts))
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
                                      "ra_window_bits_checked": 96,
                                      "ra_window_access_ns": ACCESS}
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
    result = run_biterrors(path, 1.8, "--sample", "0.1")
    assert result.returncode == 0, result.stderr
    # at 0.1 of the period DOUT still holds the previous read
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
# RA window cycles at t_acc
# ------------------------------------------------------------------------

# cycle 56 reads word 10 with RA arriving at the setup and leaving at the
# hold, and every DOUT bit changes there
WINDOW_READ = 56


def late_word(cycle, ns):
    return {(cycle, bit): ns for bit in range(BITS)}


@pytest.mark.parametrize("mode", sorted(T_ACC_NS))
def test_window_read_after_t_acc_fails(tmp_path, mode):
    period = PERIODS[mode]
    late = late_word(WINDOW_READ, T_ACC_NS[mode] + 0.01)
    path = dout_stream(tmp_path / "dout.dat", period=period, late=late)
    result = run_biterrors(path, mode=mode, period=period)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # the word at 90% of the cycle is right, so the main count is clean
    assert values["ra_window_errors"] == BITS
    assert values["bit_errors"] == 0
    assert values["ra_window_access_ns"] == pytest.approx(T_ACC_NS[mode] + 0.01)
    assert f"cycle {WINDOW_READ} word 10" in result.stderr
    assert "not settled by t_acc" in result.stderr


@pytest.mark.parametrize("mode", sorted(T_ACC_NS))
def test_window_read_just_inside_t_acc_passes(tmp_path, mode):
    period = PERIODS[mode]
    late = late_word(WINDOW_READ, T_ACC_NS[mode] - 0.01)
    path = dout_stream(tmp_path / "dout.dat", period=period, late=late)
    result = run_biterrors(path, mode=mode, period=period)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ra_window_errors"] == 0
    assert values["ra_window_access_ns"] == pytest.approx(T_ACC_NS[mode] - 0.01)


def test_one_late_bit_is_one_error(tmp_path):
    late = {(55, 9): T_ACC_NS["fast"] + 0.2}
    result = run_biterrors(dout_stream(tmp_path / "dout.dat", late=late))
    assert figures(result.stdout)["ra_window_errors"] == 1
    assert "cycle 55 word 5 bit 9" in result.stderr


def test_window_bit_that_leaves_its_side_after_t_acc_fails(tmp_path):
    # back across VDD/2 from 5 to 6 ns, settled again by 90% of the cycle
    pulses = [(WINDOW_READ, 4, 5.0, 6.0)]
    result = run_biterrors(dout_stream(tmp_path / "dout.dat", pulses=pulses))
    values = figures(result.stdout)
    assert values["ra_window_errors"] == 1
    assert values["ra_window_access_ns"] == pytest.approx(6.0)
    assert f"cycle {WINDOW_READ} word 10 bit 4" in result.stderr


def test_other_cycles_keep_their_sample_point(tmp_path):
    # later than t_acc but settled by 90% of the cycle
    late = late_word(20, 5.0) | late_word(49, 5.0)
    result = run_biterrors(dout_stream(tmp_path / "dout.dat", late=late))
    values = figures(result.stdout)
    assert values["bit_errors"] == 0
    assert values["same_address_errors"] == 0
    assert values["ra_window_errors"] == 0


def test_window_still_needs_the_full_level_late_in_the_cycle(tmp_path):
    # past VDD/2 by t_acc, but short of 80% at 90% of the cycle
    faults = {(WINDOW_READ, 0): 0.7 * 1.8}
    result = run_biterrors(dout_stream(tmp_path / "dout.dat", faults=faults))
    assert figures(result.stdout)["ra_window_errors"] == 1


def test_missing_mode_fails(tmp_path):
    path = dout_stream(tmp_path / "dout.dat")
    with pytest.raises(SystemExit) as stop:
        call(main, [path, "--vdd", 1.8, "--start", START, "--period", PERIOD])
    assert stop.value.code != 0


def test_window_cycles_without_t_acc_are_an_error(tmp_path):
    outputs = Outputs(dout_stream(tmp_path / "dout.dat"))
    with pytest.raises(DataError, match="no t_acc"):
        check_reads(outputs, 1.8, START, PERIOD)

    # the read benches' cycles have no window and need none
    main_only = [cycle for cycle in array_sequence() if not cycle.ra_window]
    assert all(check.right for check in
               check_reads(outputs, 1.8, START, PERIOD, cycles=main_only))


def test_unparsed_dout_fails():
    result = run_biterrors(CASES / "input_timing_garbled.dat")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "garbled" in result.stderr


@pytest.mark.parametrize("mode, speed", [("fast", 1), ("lp", 0)])
def test_window_reads_run_on_a_breakpoint_grid_past_t_acc(mode, speed):
    sys.path.insert(0, str(ROOT / "scripts"))
    from gen_stimulus import GRID_NS, array_plan, grid_source
    period = PERIODS[mode]
    plan = array_plan("array", period, "vdd", speed)
    window = [cycle for cycle in array_sequence() if cycle.ra_window]
    assert len(plan.grid) == len(window)
    for (start, stop), cycle in zip(plan.grid, window):
        edge = START + cycle.index * period
        assert start < edge and stop > edge + T_ACC_NS[mode]

    # one corner every GRID_NS over each span and none between them
    text = " ".join(line.lstrip("+") for line in grid_source(plan.grid[:2])[2:-1])
    corners = np.array([float(word[:-1]) for word in text.split()[2:-1:2]])
    steps = np.diff(corners)
    assert np.isclose(steps, GRID_NS).sum() == len(corners) - 2
    assert corners[0] == pytest.approx(plan.grid[0][0])
    assert corners[-1] >= plan.grid[1][1]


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
