# ------------------------------------------------------------------------
# test_access.py  read access on crossings of known time
# ------------------------------------------------------------------------


import numpy as np
import pytest

from brulat.access import last_crossing, main
from brulat.sequence import BITS
from brulat.spicedata import write_table
from support import call

VDD = 1.8
START = 20.0
PERIOD = 10.0
EDGE_3 = START + 3 * PERIOD
EDGE_4 = START + 4 * PERIOD
END = START + 6 * PERIOD


def run_access(path, *cycles):
    return call(main, [path, "--vdd", VDD, "--start", START,
                       "--period", PERIOD, "--cycles", *(cycles or (3, 4))])


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def ramp(at, start, stop, width=0.1):
    return [(at, start), (at + width, stop)]


def read_waves(late_bit=None, late_cycle=3, late_ns=1.6):
    """Every bit rises in cycle 2, falls in cycle 3 and rises in cycle 4.

    Ramps take 0.1 ns, so a bit crosses VDD/2 0.05 ns after its ramp
    starts. Bit 2 pulses high early in cycle 4, as DOUT can when the
    output latch opens on a precharged bitline.
    """
    waves = []
    for bit in range(BITS):
        fall = EDGE_3 + 1.0
        rise = EDGE_4 + 1.2
        if bit == late_bit and late_cycle == 3:
            fall = EDGE_3 + late_ns
        if bit == late_bit and late_cycle == 4:
            rise = EDGE_4 + late_ns
        points = [(0.0, 0.0)]
        points += ramp(START + 2 * PERIOD + 1.0, 0.0, VDD)
        points += ramp(fall, VDD, 0.0)
        if bit == 2:
            points += ramp(EDGE_4 + 0.4, 0.0, VDD)
            points += ramp(EDGE_4 + 0.7, VDD, 0.0)
        points += ramp(rise, 0.0, VDD)
        points.append((END, VDD))
        waves.append(points)
    return waves


def write_waves(path, waves, end=END):
    grid = np.unique(np.concatenate([[time for time, _ in wave]
                                     for wave in waves]))
    grid = grid[grid <= end]
    columns = [grid * 1e-9]
    for wave in waves:
        times, volts = zip(*wave)
        columns.append(np.interp(grid, times, volts))
    names = ["time"] + [f"v(dout{bit})" for bit in range(BITS)]
    write_table(path, names, columns)
    return path


# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------

def test_last_crossing_in_window():
    time = np.array([0.0, 1.0, 1.02, 1.1, 2.0, 2.1, 5.0])
    volts = np.array([0.0, 0.0, 0.54, 1.8, 1.8, 0.0, 0.0])
    assert last_crossing(time, volts, 0.9, 0.0, 2.0) == pytest.approx(
        1.02 + 0.08 * 0.36 / 1.26)
    assert last_crossing(time, volts, 0.9, 0.0, 3.0) == pytest.approx(2.05)
    assert last_crossing(time, volts, 0.9, 2.1, 5.0) is None


# ------------------------------------------------------------------------
# Known access
# ------------------------------------------------------------------------

# bit 2 pulses before its late rise in cycle 4, so only its last crossing
# gives 2.35 ns
@pytest.mark.parametrize(
    "late_bit, late_cycle, late_ns, access_3, access_4", [
    (5, 3, 1.6, 1.65, 1.25),
    (5, 4, 2.3, 1.05, 2.35),
    (2, 4, 2.3, 1.05, 2.35),
])
def test_late_bit(tmp_path, late_bit, late_cycle, late_ns, access_3,
                  access_4):
    waves = read_waves(late_bit=late_bit, late_cycle=late_cycle,
                       late_ns=late_ns)
    result = run_access(write_waves(tmp_path / "dout.dat", waves))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["access_ns", "access_c3_ns", "access_c4_ns",
                            "dout_hold_ns"]
    assert values["access_c3_ns"] == pytest.approx(access_3, abs=1e-4)
    assert values["access_c4_ns"] == pytest.approx(access_4, abs=1e-4)
    assert values["access_ns"] == pytest.approx(max(access_3, access_4),
                                                abs=1e-4)
    # bit 2's pulse in cycle 4 is 0.18 V up 0.01 ns into its ramp
    assert values["dout_hold_ns"] == pytest.approx(0.41, abs=1e-4)


def test_uneven_ramp_is_interpolated(tmp_path):
    waves = read_waves()
    fall = EDGE_3 + 1.7
    waves[9] = [(0.0, 0.0), (START + 2 * PERIOD + 1.0, 0.0),
                (START + 2 * PERIOD + 1.1, VDD), (fall, VDD),
                (fall + 0.02, 1.26), (fall + 0.1, 0.0),
                (EDGE_4 + 1.2, 0.0), (EDGE_4 + 1.3, VDD), (END, VDD)]
    result = run_access(write_waves(tmp_path / "dout.dat", waves), 3)
    assert result.returncode == 0, result.stderr
    # 1.26 V down to 0 over 0.08 ns passes 0.9 V 0.08 * 0.36 / 1.26 later
    expected = 1.72 + 0.08 * 0.36 / 1.26
    assert figures(result.stdout) == {
        "access_ns": pytest.approx(expected, abs=1e-4),
        "access_c3_ns": pytest.approx(expected, abs=1e-4),
        "dout_hold_ns": pytest.approx(1.01, abs=1e-4)}


# ------------------------------------------------------------------------
# Known hold and glitch
# ------------------------------------------------------------------------

def repeat_waves(pulses):
    """DOUT low from cycle 2, read again in cycles 5 and 6, then high.

    pulses maps (bit, cycle) to the peak in V of a pulse 0.4 ns into that
    cycle, which rises and falls in 0.2 ns each.
    """
    end = START + 8 * PERIOD + 1.0
    waves = []
    for bit in range(BITS):
        points = [(0.0, VDD), (START + 2 * PERIOD + 1.0, VDD),
                  (START + 2 * PERIOD + 1.1, 0.0)]
        for cycle in (5, 6):
            peak = pulses.get((bit, cycle))
            if peak:
                edge = START + cycle * PERIOD
                points += [(edge + 0.4, 0.0), (edge + 0.6, peak),
                           (edge + 0.8, 0.0)]
        rise = START + 7 * PERIOD + 1.3
        points += [(rise, 0.0), (rise + 0.1, VDD), (end, VDD)]
        waves.append(points)
    return waves, end


def run_repeat(path, pulses, same=(5, 6)):
    waves, end = repeat_waves(pulses)
    write_waves(path, waves, end)
    return call(main, [path, "--vdd", VDD, "--start", START, "--period",
                       PERIOD, "--cycles", 7, "--same", *same])


@pytest.mark.parametrize("pulses, percent", [
    ({}, 0.0),
    ({(3, 5): 0.36, (12, 6): 0.9}, 50.0),
    ({(3, 5): 0.9, (12, 6): 0.36}, 50.0),
    ({(0, 6): 1.8}, 100.0),
])
def test_glitch_is_largest_excursion(tmp_path, pulses, percent):
    result = run_repeat(tmp_path / "dout.dat", pulses)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["dout_glitch_pct"] == pytest.approx(percent, abs=1e-6)
    # every bit rises 1.3 ns into cycle 7, 0.18 V up after 0.01 ns
    assert values["dout_hold_ns"] == pytest.approx(1.31, abs=1e-4)
    assert values["access_ns"] == pytest.approx(1.35, abs=1e-4)


def test_glitch_cycle_off_a_rail_fails(tmp_path):
    # dout6 stops half way down in cycle 2, so it holds no word in cycle 5
    waves, end = repeat_waves({})
    rise = START + 7 * PERIOD + 1.3
    waves[6] = [(0.0, VDD), (START + 2 * PERIOD + 1.0, VDD),
                (START + 2 * PERIOD + 1.1, 0.9), (rise, 0.9),
                (rise + 0.1, VDD), (end, VDD)]
    path = write_waves(tmp_path / "dout.dat", waves, end)
    result = call(main, [path, "--vdd", VDD, "--start", START, "--period",
                         PERIOD, "--cycles", 7, "--same", 5])
    assert result.returncode != 0
    assert "dout6 is at 0.9 V" in result.stderr
    assert result.stdout == ""


def test_cycle_both_changing_and_repeated_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        run_repeat(tmp_path / "dout.dat", {}, same=(5, 7))
    assert stop.value.code != 0


# ------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------

def test_bit_without_crossing_fails(tmp_path):
    waves = read_waves()
    waves[11] = [(0.0, 0.0), (END, 0.0)]
    result = run_access(write_waves(tmp_path / "dout.dat", waves))
    assert result.returncode != 0
    assert "dout11 never crosses" in result.stderr
    assert result.stdout == ""


def test_crossing_after_the_cycle_does_not_count(tmp_path):
    waves = read_waves(late_bit=4, late_cycle=3, late_ns=PERIOD + 0.5)
    result = run_access(write_waves(tmp_path / "dout.dat", waves), 3)
    assert result.returncode != 0
    assert "dout4 never crosses" in result.stderr


def test_file_ending_inside_cycle_fails(tmp_path):
    end = EDGE_4 + 5.0
    result = run_access(write_waves(tmp_path / "dout.dat", read_waves(), end))
    assert result.returncode != 0
    assert "not the cycle from 60 to 70 ns" in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------------
# Words read
# ------------------------------------------------------------------------

def words_waves(wrong_bit=None, wrong_cycle=None):
    """DOUT settling 1 ns after each edge to the word the read benches expect.

    Cycles 0 and 1 read words not yet written, shown here as ones. A wrong
    bit is the complement of its expected level in one cycle.
    """
    levels = {0: 0xFFFF, 1: 0xFFFF, 2: 0x0000, 3: 0xFFFF, 4: 0x0000, 5: 0x0000, 6: 0xFFFF, 7: 0xFFFF}
    waves = []
    for bit in range(BITS):
        points = [(0.0, VDD)]
        level = VDD
        for cycle in range(8):
            value = (levels[cycle] >> bit) & 1
            if bit == wrong_bit and cycle == wrong_cycle:
                value ^= 1
            target = VDD if value else 0.0
            if target != level:
                points += ramp(START + cycle * PERIOD + 1.0, level, target)
                level = target
        points.append((START + 8 * PERIOD + 1.0, level))
        waves.append(points)
    return waves


def run_words(path):
    return call(main, [path, "--vdd", VDD, "--start", START, "--period", PERIOD,
                       "--cycles", 3, 4, 6, "--same", 5, 7, "--check-reads"])


def test_right_words_count_no_error(tmp_path):
    path = tmp_path / "dout.dat"
    write_waves(path, words_waves(), START + 8 * PERIOD + 1.0)
    result = run_words(path)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["read_errors"] == 0
    assert found["read_bits_checked"] == 6 * BITS


@pytest.mark.parametrize("bit", [0, 7, 15])
def test_one_wrong_bit_is_counted(tmp_path, bit):
    cycle = 7
    path = tmp_path / "dout.dat"
    write_waves(path, words_waves(bit, cycle), START + 8 * PERIOD + 1.0)
    result = run_words(path)
    assert figures(result.stdout)["read_errors"] == 1
    assert f"cycle {cycle} word" in result.stderr and f"bit {bit} " in result.stderr


def test_wrong_bit_that_stops_a_change_fails(tmp_path):
    path = tmp_path / "dout.dat"
    write_waves(path, words_waves(0, 2), START + 8 * PERIOD + 1.0)
    assert run_words(path).returncode != 0


def test_unwritten_words_are_not_checked(tmp_path):
    path = tmp_path / "dout.dat"
    write_waves(path, words_waves(3, 0), START + 8 * PERIOD + 1.0)
    assert figures(run_words(path).stdout)["read_errors"] == 0


def test_inverted_words_are_all_wrong(tmp_path):
    path = tmp_path / "dout.dat"
    waves = [[(time, VDD - volts) for time, volts in wave] for wave in words_waves()]
    write_waves(path, waves, START + 8 * PERIOD + 1.0)
    assert figures(run_words(path).stdout)["read_errors"] == 6 * BITS
