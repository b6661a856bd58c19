# ------------------------------------------------------------------------
# test_snm.py  butterfly squares on curves of known answer
# ------------------------------------------------------------------------


import numpy as np
import pytest

from brulat.snm import lobe_squares, main
from brulat.spicedata import write_table
from support import CASES, call

VDD = 1.8


def run_snm(path):
    return call(main, [path])


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def step(sweep, threshold, width=1e-3):
    return np.clip((threshold + width - sweep) / width, 0, 1) * VDD


def fine_sweep(points=1801):
    return np.linspace(0, VDD, points)


def butterfly_file(tmp_path, sweep, out_a, out_b, name="butterfly.dat"):
    path = tmp_path / name
    write_table(path, ["v-sweep", "v(out_a)", "v(out_b)"],
                [sweep, out_a, out_b])
    return path


# ------------------------------------------------------------------------
# Piecewise-linear inverters
# ------------------------------------------------------------------------

# Curve A falls from 1.8 V at 0.6 V to 0 at 1.0 V, curve B from 1.8 V at
# 0.8 V to 0 at 1.0 V. High lobe: corner (0, 1.0) on B, (s, 1 + s) on
# A's slope, 1 + s = 4.5 (1 - s), s = 7/11 V. Low lobe: corner (1.0, 0) on
# A, (1.8, 0.8) on B's knee, s = 0.8 V.
PWL_HIGH = 7 / 11
PWL_LOW = 0.8


def test_pwl_from_case_file():
    result = run_snm(CASES / "butterfly_pwl.dat")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["snm_mv", "snm_low_mv", "snm_high_mv"]
    assert values["snm_high_mv"] == pytest.approx(PWL_HIGH * 1e3, abs=0.01)
    assert values["snm_low_mv"] == pytest.approx(PWL_LOW * 1e3, abs=0.01)
    assert values["snm_mv"] == pytest.approx(PWL_HIGH * 1e3, abs=0.01)


def test_pwl_swapped_halves(tmp_path):
    lines = (CASES / "butterfly_pwl.dat").read_text().splitlines()
    swapped = []
    for line in lines:
        sweep, out_a, out_b = line.split()
        swapped.append(f" {sweep}  {out_b}  {out_a}")
    path = tmp_path / "swapped.dat"
    path.write_text("\n".join(swapped) + "\n")

    values = figures(run_snm(path).stdout)
    assert values["snm_high_mv"] == pytest.approx(PWL_LOW * 1e3, abs=0.01)
    assert values["snm_low_mv"] == pytest.approx(PWL_HIGH * 1e3, abs=0.01)
    assert values["snm_mv"] == pytest.approx(PWL_HIGH * 1e3, abs=0.01)


def test_pwl_on_fine_grid():
    sweep = fine_sweep()
    out_a = np.clip((1.0 - sweep) / 0.4, 0, 1) * VDD
    out_b = np.clip((1.0 - sweep) / 0.2, 0, 1) * VDD
    low, high = lobe_squares(sweep, out_a, out_b)
    assert high == pytest.approx(PWL_HIGH, abs=1e-6)
    assert low == pytest.approx(PWL_LOW, abs=1e-6)


# ------------------------------------------------------------------------
# Step inverters
# ------------------------------------------------------------------------

# Thresholds ta and tb give the high lobe [0, ta] x [tb, vdd] and the low
# lobe [ta, vdd] x [0, tb].
@pytest.mark.parametrize("ta, tb", [(0.6, 0.9), (0.9, 0.6), (0.5, 0.5)])
def test_step_inverters(ta, tb):
    sweep = fine_sweep()
    low, high = lobe_squares(sweep, step(sweep, ta), step(sweep, tb))
    assert high == pytest.approx(min(ta, VDD - tb), abs=1.5e-3)
    assert low == pytest.approx(min(VDD - ta, tb), abs=1.5e-3)


def test_sweep_direction_does_not_matter(tmp_path):
    sweep = fine_sweep()[::-1]
    path = butterfly_file(tmp_path, sweep, step(sweep, 0.6), step(sweep, 0.9))
    values = figures(run_snm(path).stdout)
    assert values["snm_mv"] == pytest.approx(600, abs=1.5)
    assert values["snm_low_mv"] == pytest.approx(900, abs=1.5)


# ------------------------------------------------------------------------
# Smooth inverters
# ------------------------------------------------------------------------

def smooth(sweep, threshold, gain):
    return VDD / 2 * (1 - np.tanh(gain * (sweep - threshold) / VDD))


def brute_force(sweep, out_a, out_b):
    """Largest squares by trying corners along curve B."""
    sides = np.linspace(0, VDD, 3601)
    corner_x = out_b[:, None]
    corner_y = sweep[:, None]

    # high lobe: lower left on B, upper right under A
    top_x = corner_x + sides
    fits = (corner_y + sides) <= np.interp(top_x, sweep, out_a, right=-1)
    high = sides[np.where(fits, np.arange(sides.size), 0).max(axis=1)].max()

    # low lobe: upper right on B, lower left above A
    low_x = corner_x - sides
    fits = (corner_y - sides) >= np.interp(low_x, sweep, out_a, left=VDD + 1)
    low = sides[np.where(fits, np.arange(sides.size), 0).max(axis=1)].max()
    return low, high


def test_smooth_against_brute_force():
    sweep = fine_sweep()
    out_a = smooth(sweep, 0.8, 12)
    out_b = smooth(sweep, 1.0, 6)
    low, high = lobe_squares(sweep, out_a, out_b)
    check_low, check_high = brute_force(sweep, out_a, out_b)
    assert low == pytest.approx(check_low, abs=1.5e-3)
    assert high == pytest.approx(check_high, abs=1.5e-3)
    assert high < low


def test_symmetric_cell_has_equal_lobes():
    sweep = fine_sweep()
    curve = smooth(sweep, VDD / 2, 10)
    low, high = lobe_squares(sweep, curve, curve)
    assert low == pytest.approx(high, abs=1e-6)
    assert 0.5 < low < VDD / 2


def test_rail_noise_is_tolerated(tmp_path):
    sweep = fine_sweep()
    wiggle = 3e-4 * np.sin(np.arange(sweep.size))
    out_a = np.clip((1.0 - sweep) / 0.4, 0, 1) * VDD + wiggle
    out_b = np.clip((1.0 - sweep) / 0.2, 0, 1) * VDD - wiggle
    result = run_snm(butterfly_file(tmp_path, sweep, out_a, out_b))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["snm_mv"] == pytest.approx(PWL_HIGH * 1e3, abs=1.0)


# ------------------------------------------------------------------------
# Closed lobes and bad curves
# ------------------------------------------------------------------------

def test_closed_lobe_gives_zero(tmp_path):
    # Curve A never rises above 0.8 V, under curve B's 0.9 V threshold, so
    # the cell holds only the state with A's output low.
    sweep = fine_sweep()
    out_a = np.clip(0.8 - sweep, 0, VDD)
    out_b = step(sweep, 0.9)
    result = run_snm(butterfly_file(tmp_path, sweep, out_a, out_b))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["snm_mv"] == 0
    assert values["snm_high_mv"] == 0
    assert values["snm_low_mv"] == pytest.approx(900, abs=1.5)
    assert "high lobe is closed" in result.stderr


def test_equal_curves_close_both_lobes(tmp_path):
    sweep = fine_sweep()
    line = VDD - sweep
    result = run_snm(butterfly_file(tmp_path, sweep, line, line))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"snm_mv": 0, "snm_low_mv": 0,
                                      "snm_high_mv": 0}


def test_rising_curve_fails(tmp_path):
    sweep = fine_sweep()
    out_a = step(sweep, 0.6)
    out_a[1300:1310] += 0.05
    result = run_snm(butterfly_file(tmp_path, sweep, out_a, step(sweep, 0.9)))
    assert result.returncode != 0
    assert "curve A" in result.stderr and "rises" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("first, last", [(0.0, 1.2), (0.3, 1.8)])
def test_short_sweep_fails(tmp_path, first, last):
    sweep = np.linspace(first, last, 601)
    result = run_snm(butterfly_file(tmp_path, sweep, step(sweep, 0.6),
                                    step(sweep, 0.9)))
    assert result.returncode != 0
    assert "sweep covers" in result.stderr
    assert result.stdout == ""


def test_unsorted_sweep_fails(tmp_path):
    sweep = fine_sweep()
    sweep[[100, 101]] = sweep[[101, 100]]
    result = run_snm(butterfly_file(tmp_path, sweep, step(sweep, 0.6),
                                    step(sweep, 0.9)))
    assert result.returncode != 0
    assert "monotonic" in result.stderr
