# ------------------------------------------------------------------------
# test_writemargin.py  write trip points of known answer
# ------------------------------------------------------------------------


import numpy as np
import pytest

from brulat.spicedata import write_table
from brulat.writemargin import main, trip_point
from support import CASES, call

VDD = 1.8


def run_margin(file_a, file_b):
    return call(main, [file_a, file_b])


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def cell_sweep(trip, points=181, top=VDD, bottom=0.0):
    """Bitline and the written node and its partner, flipping at trip.

    The node split is 10 (bitline - trip) near the trip, so linear
    interpolation between any two points gives trip exactly.
    """
    bitline = np.linspace(top, bottom, points)
    written = np.clip(VDD / 2 + 5 * (bitline - trip), 0, VDD)
    return bitline, written, VDD - written


def side_file(tmp_path, name, side, trip, **sweep):
    bitline, written, partner = cell_sweep(trip, **sweep)
    q, qb = (written, partner) if side == "a" else (partner, written)
    path = tmp_path / name
    write_table(path, ["v-sweep", "v(q)", "v(qb)"], [bitline, q, qb])
    return path


# ------------------------------------------------------------------------
# Known trip points
# ------------------------------------------------------------------------

def test_case_files():
    result = run_margin(CASES / "write_a.dat", CASES / "write_b.dat")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["margin_mv", "margin_a_mv", "margin_b_mv"]
    assert values["margin_a_mv"] == pytest.approx(620, abs=0.01)
    assert values["margin_b_mv"] == pytest.approx(430, abs=0.01)
    assert values["margin_mv"] == pytest.approx(430, abs=0.01)


@pytest.mark.parametrize("trip_a, trip_b", [(0.412, 0.287), (0.287, 0.412)])
def test_smaller_side_is_reported(tmp_path, trip_a, trip_b):
    file_a = side_file(tmp_path, "a.dat", "a", trip_a)
    file_b = side_file(tmp_path, "b.dat", "b", trip_b)
    result = run_margin(file_a, file_b)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["margin_a_mv"] == pytest.approx(trip_a * 1e3, abs=0.01)
    assert values["margin_b_mv"] == pytest.approx(trip_b * 1e3, abs=0.01)
    assert values["margin_mv"] == pytest.approx(287, abs=0.01)


def test_interpolation_between_points():
    bitline = np.array([1.8, 0.6, 0.5, 0.4, 0.0])
    q = np.array([1.8, 1.6, 1.2, 0.1, 0.0])
    qb = np.array([0.0, 0.1, 0.4, 1.5, 1.8])
    # split 0.8 at 0.5 V and -1.4 at 0.4 V, zero at 0.5 - 0.1 * 0.8 / 2.2
    assert trip_point(bitline, q, qb) == pytest.approx(0.5 - 0.08 / 2.2)


def test_unwritable_side_gives_zero(tmp_path):
    file_a = side_file(tmp_path, "a.dat", "a", 0.35)
    file_b = side_file(tmp_path, "b.dat", "b", -0.2)
    result = run_margin(file_a, file_b)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == {"margin_mv": 0, "margin_a_mv": pytest.approx(350),
                      "margin_b_mv": 0}
    assert "side B never flips" in result.stderr


# ------------------------------------------------------------------------
# Faults of the sweep
# ------------------------------------------------------------------------

def test_wrong_start_state(tmp_path):
    file_a = side_file(tmp_path, "a.dat", "a", 0.4)
    file_b = side_file(tmp_path, "b.dat", "a", 0.4)
    result = run_margin(file_a, file_b)
    assert result.returncode != 0
    assert "wrong start state" in result.stderr and "b.dat" in result.stderr
    assert result.stdout == ""


def test_already_flipped_at_first_point(tmp_path):
    file_a = side_file(tmp_path, "a.dat", "a", 1.9)
    file_b = side_file(tmp_path, "b.dat", "b", 0.4)
    result = run_margin(file_a, file_b)
    assert result.returncode != 0
    assert "wrong start state" in result.stderr and "a.dat" in result.stderr


def test_upward_sweep_fails(tmp_path):
    file_a = side_file(tmp_path, "a.dat", "a", 0.4, top=0.0, bottom=VDD)
    file_b = side_file(tmp_path, "b.dat", "b", 0.4)
    result = run_margin(file_a, file_b)
    assert result.returncode != 0
    assert "highest value" in result.stderr
    assert result.stdout == ""


def test_sweep_stopping_short_fails(tmp_path):
    file_a = side_file(tmp_path, "a.dat", "a", 0.4)
    file_b = side_file(tmp_path, "b.dat", "b", 0.6, bottom=0.3, points=151)
    result = run_margin(file_a, file_b)
    assert result.returncode != 0
    assert "must reach 0 V" in result.stderr
    assert result.stdout == ""


def test_sweep_starting_low_fails(tmp_path):
    file_a = side_file(tmp_path, "a.dat", "a", 0.4, top=1.2, points=121)
    file_b = side_file(tmp_path, "b.dat", "b", 0.4)
    result = run_margin(file_a, file_b)
    assert result.returncode != 0
    assert "below the cell's high node" in result.stderr


def test_last_step_within_reach_of_zero(tmp_path):
    file_a = side_file(tmp_path, "a.dat", "a", 0.4, bottom=0.005, points=181)
    file_b = side_file(tmp_path, "b.dat", "b", 0.5)
    result = run_margin(file_a, file_b)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["margin_mv"] == pytest.approx(400, abs=0.01)
