# ------------------------------------------------------------------------
# test_inputtiming.py  input timing pass criteria and search
# ------------------------------------------------------------------------

import csv
import json
import sys

import numpy as np
import pytest

from brulat.biterrors import Outputs
from brulat.inputtiming import (HOLD_CYCLES, HOLD_FIGURES, LAUNCH_NS, MASK, NEW, OLD,
                                RA_CYCLES, RA_FIGURES, RESOLUTION_NS, SETUP_CYCLES,
                                SETUP_FIGURES, TABLES, Figure, Read, Search, judge)
from brulat.sequence import BITS, T_ACC_NS
from brulat.spicedata import DataError, write_table
from support import CASES, ROOT

VDD = 1.62
START = 20.0
PERIOD = 10.0
RAMP = 0.1
ACCESS = 1.5        # every bit crosses VDD/2 this long after the edge
T_ACC = T_ACC_NS["fast"]


def expected_words(cycles):
    """What an ideal macro reads in each cycle of a table."""
    memory = {}
    words = []
    for cycle in cycles:
        words.append(memory.get(cycle.read, 0))
        if cycle.write is not None:
            memory[cycle.write] = cycle.data
    return words


def dout_record(path, words, late=None):
    """DOUT stepping to each cycle's word ACCESS after its edge, with the
    cycles in late (cycle to ns) slower by that much."""
    late = late or {}
    end = START + (len(words) + 1) * PERIOD
    waves = []
    for bit in range(BITS):
        points = [(0.0, 0.0)]
        level = 0
        for cycle, word in enumerate(words):
            new = (word >> bit) & 1
            if new == level:
                continue
            moment = START + cycle * PERIOD + ACCESS + late.get(cycle, 0.0)
            points += [(moment - RAMP / 2, level * VDD),
                       (moment + RAMP / 2, new * VDD)]
            level = new
        points.append((end, level * VDD))
        waves.append(points)

    grid = np.unique(np.concatenate([[time for time, _ in wave]
                                     for wave in waves]))
    columns = [grid * 1e-9]
    for wave in waves:
        times, volts = zip(*wave)
        columns.append(np.interp(grid, times, volts))
    write_table(path, ["time"] + [f"v(dout{bit})" for bit in range(BITS)],
                columns)
    return Outputs(path)


# ------------------------------------------------------------------------
# Cycle tables
# ------------------------------------------------------------------------

@pytest.mark.parametrize("cycles, figures", [(SETUP_CYCLES, SETUP_FIGURES),
                                             (HOLD_CYCLES, HOLD_FIGURES),
                                             (RA_CYCLES, RA_FIGURES)])
def test_tables_expect_what_an_ideal_macro_reads(cycles, figures):
    words = expected_words(cycles)
    for item in figures:
        for read in item.reads:
            assert words[read.cycle] == read.expect, (item.name, read.cycle)


@pytest.mark.parametrize("cycles, figures", [(SETUP_CYCLES, SETUP_FIGURES),
                                             (HOLD_CYCLES, HOLD_FIGURES),
                                             (RA_CYCLES, RA_FIGURES)])
def test_timed_reads_change_every_bit(cycles, figures):
    words = expected_words(cycles)
    for item in figures:
        for read in item.reads:
            if read.timed:
                assert words[read.cycle - 1] ^ words[read.cycle] == MASK


# the moved launch takes every RA bit the named way
@pytest.mark.parametrize("name, before, after", [
    ("ra_setup_rise", 0, 15), ("ra_setup_fall", 15, 0),
    ("ra_hold_rise", 0, 15), ("ra_hold_fall", 15, 0)])
def test_ra_figures_move_every_bit_their_way(name, before, after):
    item = next(item for item in RA_FIGURES if item.name == name)
    assert RA_CYCLES[item.cycle].read == before
    assert RA_CYCLES[item.cycle + 1].read == after
    timed = [read.cycle for read in item.reads if read.timed]
    assert timed == [item.cycle + (1 if item.kind == "setup" else 0)]


def test_ra_figures_judge_reads_no_other_moves():
    # a read judged by one figure lies outside every other figure's move
    for item in RA_FIGURES:
        for other in RA_FIGURES:
            if other is item:
                continue
            moved = other.cycle + 1 if other.kind == "setup" else other.cycle
            assert moved not in [read.cycle for read in item.reads], (item.name, other.name)


def test_written_data_differs_in_every_bit():
    assert OLD ^ NEW == MASK


# ------------------------------------------------------------------------
# Known pass and fail
# ------------------------------------------------------------------------

def test_ideal_record_passes_every_figure(tmp_path):
    outputs = dout_record(tmp_path / "dout.dat", expected_words(SETUP_CYCLES))
    for item in SETUP_FIGURES:
        verdict = judge(outputs, VDD, START, PERIOD, item.reads, T_ACC)
        assert verdict.passed, (item.name, verdict.faults)
    verdict = judge(outputs, VDD, START, PERIOD, SETUP_FIGURES[0].reads, T_ACC)
    assert verdict.access[3] == pytest.approx(ACCESS)


def test_disturbed_word_fails_only_its_figure(tmp_path):
    words = expected_words(SETUP_CYCLES)
    words[11] = NEW                  # word 3 took the write meant for word 2
    outputs = dout_record(tmp_path / "dout.dat", words)
    failed = [item.name for item in SETUP_FIGURES
              if not judge(outputs, VDD, START, PERIOD, item.reads,
                           T_ACC).passed]
    assert failed == ["wa_setup"]


# the timed read of ra_setup_rise is cycle 3 and returns the right word
@pytest.mark.parametrize("mode", sorted(T_ACC_NS))
def test_right_word_after_t_acc_fails(tmp_path, mode):
    words = expected_words(RA_CYCLES)
    reads = RA_FIGURES[0].reads
    t_acc = T_ACC_NS[mode]
    over = dout_record(tmp_path / "over.dat", words, {3: t_acc - ACCESS + 0.005})
    verdict = judge(over, VDD, START, PERIOD, reads, t_acc)
    assert not verdict.passed
    assert verdict.faults == [f"cycle 3 access {t_acc + 0.005:.4f} ns over "
                              f"t_acc {t_acc:g} ns"]


@pytest.mark.parametrize("mode", sorted(T_ACC_NS))
def test_read_just_inside_t_acc_passes(tmp_path, mode):
    words = expected_words(RA_CYCLES)
    reads = RA_FIGURES[0].reads
    t_acc = T_ACC_NS[mode]
    inside = dout_record(tmp_path / "inside.dat", words, {3: t_acc - ACCESS - 0.005})
    verdict = judge(inside, VDD, START, PERIOD, reads, t_acc)
    assert verdict.passed, verdict.faults
    assert verdict.access[3] == pytest.approx(t_acc - 0.005)


def test_slow_read_within_t_acc_passes(tmp_path):
    # 30% slower than the other reads, still inside t_acc
    words = expected_words(RA_CYCLES)
    slow = dout_record(tmp_path / "slow.dat", words, {3: 0.45})
    assert judge(slow, VDD, START, PERIOD, RA_FIGURES[0].reads, T_ACC).passed


def test_missing_t_acc_is_an_error(tmp_path):
    outputs = dout_record(tmp_path / "dout.dat", expected_words(RA_CYCLES))
    with pytest.raises(DataError, match="no t_acc"):
        judge(outputs, VDD, START, PERIOD, RA_FIGURES[0].reads, None)
    untimed = tuple(read for read in RA_FIGURES[0].reads if not read.timed)
    assert judge(outputs, VDD, START, PERIOD, untimed, None).passed


def test_search_job_takes_the_mode_t_acc():
    sys.path.insert(0, str(ROOT / "scripts"))
    from input_timing import MODES
    assert set(MODES) == set(T_ACC_NS)


def test_read_of_the_new_address_fails_hold(tmp_path):
    words = expected_words(HOLD_CYCLES)
    words[3] = words[4]              # RA moved before the latch closed
    outputs = dout_record(tmp_path / "dout.dat", words)
    ra_hold = HOLD_FIGURES[0]
    verdict = judge(outputs, VDD, START, PERIOD, ra_hold.reads, T_ACC)
    assert not verdict.passed


def test_unsettled_bit_fails(tmp_path):
    path = tmp_path / "dout.dat"
    outputs = dout_record(path, expected_words(SETUP_CYCLES))
    outputs.volts[0] = np.full_like(outputs.volts[0], VDD / 2)
    verdict = judge(outputs, VDD, START, PERIOD, SETUP_FIGURES[3].reads, T_ACC)
    assert not verdict.passed
    assert "unsettled" in verdict.faults[0]


def test_record_short_of_a_read_is_an_error(tmp_path):
    words = expected_words(SETUP_CYCLES)[:10]
    outputs = dout_record(tmp_path / "dout.dat", words)
    with pytest.raises(DataError):
        judge(outputs, VDD, START, PERIOD, SETUP_FIGURES[3].reads, T_ACC)


def test_garbled_record_is_an_error():
    with pytest.raises(DataError, match="garbled"):
        Outputs(CASES / "input_timing_garbled.dat")


# ------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------

def run_search(figure, passes, probes=1):
    search = Search(figure)
    for index in search.bounds():
        search.record(index, passes(search.value(index)))
    rounds = 0
    while not search.done:
        points = search.probes(probes)
        assert points, "an open search must offer a probe"
        for index in points:
            search.record(index, passes(search.value(index)))
        rounds += 1
    return search, rounds


SETUP = Figure("x_setup", "setup", "wa", 0, -1.0, 1.0, True,
               (Read(0, 0),), "test")
LEAD = Figure("x_lead", "lead", "wclk", 0, 0.0, 2.0, False,
              (Read(0, 0),), "test")


@pytest.mark.parametrize("threshold", [-0.995, -0.4137, 0.0, 0.2349, 0.999])
@pytest.mark.parametrize("probes", [1, 3])
def test_setup_search_brackets_threshold(threshold, probes):
    search, rounds = run_search(SETUP, lambda value: value >= threshold,
                                probes)
    summary = search.summary()
    assert summary["outcome"] == "found"
    last_pass, first_fail = summary["last_pass_ns"], summary["first_fail_ns"]
    assert first_fail < threshold <= last_pass
    assert last_pass - first_fail == pytest.approx(RESOLUTION_NS)
    assert rounds <= (8 if probes == 1 else 4)


def test_lead_search_takes_greatest_pass():
    search, _ = run_search(LEAD, lambda value: value <= 0.4321)
    summary = search.summary()
    assert summary["last_pass_ns"] == pytest.approx(0.43)
    assert summary["first_fail_ns"] == pytest.approx(0.44)


def test_range_with_no_fail_gives_no_figure():
    search, rounds = run_search(SETUP, lambda value: True)
    assert search.outcome == "passes_range"
    assert rounds == 0
    assert "first_fail_ns" not in search.summary()
    assert search.summary()["last_pass_ns"] == -1.0


def test_safe_end_that_fails_gives_no_figure():
    search, _ = run_search(SETUP, lambda value: False)
    assert search.outcome == "fails_safe_end"
    assert "last_pass_ns" not in search.summary()


# ------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------

def pin_changes(plan, pin):
    """Centre times of a pin's edges, in ns."""
    sys.path.insert(0, str(ROOT / "scripts"))
    from gen_stimulus import waves
    points = waves(plan)[pin].points
    return [(points[index][0] + points[index + 1][0]) / 2
            for index in range(1, len(points) - 1, 2)]


def moves_at(plan, pin, moment):
    return any(abs(change - moment) < 1e-6 for change in pin_changes(plan, pin))


def plan_with(mode, kind, **moved):
    sys.path.insert(0, str(ROOT / "scripts"))
    from input_timing import MODES, build_plan
    period = MODES[mode]["period"]
    figures = TABLES[kind][1]
    values = {item.name: item.normal(period) for item in figures} | moved
    return build_plan(mode, kind, values), period


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_setup_moves_land_before_their_edge(mode):
    plan, period = plan_with(mode, "setup", wa_setup=0.3, ra_setup=-0.2,
                             wclk_lead=0.7)
    wclk_rise_9 = START + 9 * period + period / 2
    assert moves_at(plan, "wa0", wclk_rise_9 - 0.3)
    assert moves_at(plan, "ra0", START + 3 * period + 0.2)
    assert moves_at(plan, "wclk", START + 6 * period + period / 2 - 0.7)


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_hold_moves_land_after_their_edge(mode):
    plan, period = plan_with(mode, "hold", din_hold=-0.25, we_hold=0.8)
    assert moves_at(plan, "din0", START + 10 * period - 0.25)
    assert moves_at(plan, "we", START + 7 * period + 0.8)
    assert moves_at(plan, "wa0", START + 12 * period + LAUNCH_NS)


@pytest.mark.parametrize("mode", ["fast", "lp"])
def test_ra_moves_land_on_both_sides_of_their_edge(mode):
    plan, period = plan_with(mode, "ra", ra_setup_rise=0.2, ra_setup_fall=-0.1,
                             ra_hold_fall=0.3, ra_hold_rise=-0.4)
    assert moves_at(plan, "ra3", START + 3 * period - 0.2)
    assert moves_at(plan, "ra3", START + 5 * period + 0.1)
    assert moves_at(plan, "ra3", START + 7 * period + 0.3)
    assert moves_at(plan, "ra3", START + 10 * period - 0.4)


def test_normal_plan_launches_everything_at_half_a_nanosecond():
    plan, period = plan_with("fast", "setup")
    for pin in ("ra0", "wa0", "we", "din0"):
        for moment in pin_changes(plan, pin):
            assert (moment - START) % period == pytest.approx(LAUNCH_NS)


# ------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------

def record_module():
    sys.path.insert(0, str(ROOT / "scripts"))
    import input_timing_record
    return input_timing_record


def earlier_table(record, path, drop=None, extra=()):
    """A committed table with one row a write figure and the old RA rows."""
    rows = [["ra_setup", "fast", "RCLK rising", "ss", "1.62", "0", "found", "0.04",
             "0.04", "0.03", "-1.00", "1.00", "b996735", "2026-12-24 18:13 UTC"]]
    for figure, mode, corner in sorted(record.write_figures_expected()):
        if (figure, mode, corner) == drop:
            continue
        rows.append([figure, mode, "WCLK rising", corner, "1.62", "0", "found",
                     "0.10", "0.10", "0.09", "-1.00", "1.00", "b996735",
                     "2026-12-24 18:13 UTC"])
    lines = ["# Generated by scripts/input_timing_record.py. Do not edit.",
             ",".join(record.COLUMNS)] + [",".join(row) for row in rows] + list(extra)
    path.write_text("\n".join(lines) + "\n")


def ra_runs(record, out, skip=None, status=0, t_acc=None):
    """RA job records in which every figure is found, plus the summary."""
    entries = {}
    for job in record.RA_JOBS:
        entries[job.name] = {"commit": "abc1234", "cores": 3, "command": "signoff sim",
                             "start": "s", "end": "e", "seconds": 60, "status": status}
        if job.name == skip:
            continue
        figures = [{"name": item.name, "low_ns": -1.0, "high_ns": 1.0,
                    "outcome": "found", "last_pass_ns": 0.05, "first_fail_ns": 0.04,
                    "runs": [{"value_ns": 1.0, "passed": True, "faults": []},
                             {"value_ns": -1.0, "passed": False,
                              "faults": ["cycle 3 read 0x0000, expected 0xFFFF"]}]}
                   for item in RA_FIGURES]
        folder = out / job.name / "spec" / job.bench / "corner"
        folder.mkdir(parents=True)
        (folder / "input_timing.json").write_text(json.dumps(
            {"mode": job.mode, "corner": job.corner, "vdd": job.vdd, "temp": job.temp,
             "t_acc_ns": T_ACC_NS[job.mode] if t_acc is None else t_acc,
             "runs": 5, "reference_access_ns": {"3": 1.8}, "figures": figures}))
    (out / "run_ra.json").write_text(json.dumps({"jobs": entries}))


def test_record_takes_ra_from_runs_and_write_rows_from_table(tmp_path):
    record = record_module()
    ra_runs(record, tmp_path)
    earlier_table(record, tmp_path / "table.csv")
    record.write_record(tmp_path, tmp_path / "doc.rst", tmp_path / "table.csv")
    rows = list(csv.reader((tmp_path / "table.csv").read_text().splitlines()[1:]))[1:]
    figures = [row[0] for row in rows]
    assert "ra_setup" not in figures and "ra_hold" not in figures
    assert len(rows) == len(record.write_figures_expected()) + 4 * len(RA_FIGURES)
    assert sum(row[12] == "b996735" for row in rows) == len(record.write_figures_expected())
    doc = (tmp_path / "doc.rst").read_text()
    assert doc.count("cycle 3 read 0x0000, expected 0xFFFF") == 4 * len(RA_FIGURES)

    # written again from its own output, the table is unchanged
    first = (tmp_path / "table.csv").read_text()
    record.write_record(tmp_path, tmp_path / "doc.rst", tmp_path / "table.csv")
    assert (tmp_path / "table.csv").read_text() == first


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "row"])
def test_record_refuses_a_bad_earlier_table(tmp_path, damage):
    record = record_module()
    ra_runs(record, tmp_path)
    table = tmp_path / "table.csv"
    if damage == "garbled":
        earlier_table(record, table, extra=["wa_hold,fast,WCLK falling,ff,x"])
    elif damage == "short":
        earlier_table(record, table, drop=("wa_hold", "lp", "ff"))
    elif damage == "row":
        earlier_table(record, table, extra=["wa_hold,fast,WCLK falling,ff,1.98,70,"
                                            "found,-0.57,-0.57,-0.58,-1.00,1.00,"
                                            "b996735,2026-12-24 18:13 UTC"])
    with pytest.raises(SystemExit):
        record.write_record(tmp_path, tmp_path / "doc.rst", table)
    assert not (tmp_path / "doc.rst").exists()


@pytest.mark.parametrize("skip, status", [("lp_ra_ff", 0), (None, 1)])
def test_record_refuses_a_missing_or_failed_ra_job(tmp_path, skip, status):
    record = record_module()
    ra_runs(record, tmp_path, skip=skip, status=status)
    earlier_table(record, tmp_path / "table.csv")
    with pytest.raises(SystemExit):
        record.write_record(tmp_path, tmp_path / "doc.rst", tmp_path / "table.csv")


def test_record_refuses_a_run_judged_against_another_limit(tmp_path):
    record = record_module()
    ra_runs(record, tmp_path, t_acc=2.5)
    earlier_table(record, tmp_path / "table.csv")
    with pytest.raises(SystemExit, match="t_acc"):
        record.write_record(tmp_path, tmp_path / "doc.rst", tmp_path / "table.csv")


def test_mode_runs_only_its_jobs_and_keeps_other_entries(tmp_path, monkeypatch):
    record = record_module()
    (tmp_path / "run_ra.json").write_text(json.dumps(
        {"jobs": {"fast_ra_ss": {"commit": "5dcc75c", "status": 0}}}))
    ran = []

    def fake_run(job, cores, commit, dirty):
        ran.append(job.name)
        return {"commit": commit, "dirty": dirty, "status": 0}

    monkeypatch.setattr(record, "OUT", tmp_path)
    monkeypatch.setattr(record, "run_job", fake_run)
    monkeypatch.setattr(record, "write_record", lambda **_: None)
    assert record.main(["--ra", "--mode", "lp", "--cores", "3"]) == 0
    assert sorted(ran) == ["lp_ra_ff", "lp_ra_ss"]
    entries = json.loads((tmp_path / "run_ra.json").read_text())["jobs"]
    assert entries["fast_ra_ss"]["commit"] == "5dcc75c"
    assert set(entries) == {"fast_ra_ss", "lp_ra_ss", "lp_ra_ff"}
