# ------------------------------------------------------------------------
# test_model.py  model parameters from block data of known answer
# ------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from brulat import modelblocks as blocks
from brulat import modelparams as params
from brulat.spicedata import DataError, write_table
from support import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

SUPPLY = 1.8


# ------------------------------------------------------------------------
# Crossings, energy and current
# ------------------------------------------------------------------------

def test_crossing_finds_each_direction():
    time = np.linspace(0, 4, 401)
    volts = np.interp(time, [0, 1, 2, 3, 4], [0, 1.8, 1.8, 0, 0])
    assert blocks.crossing(time, volts, 0.9, True, 0) == pytest.approx(0.5)
    assert blocks.crossing(time, volts, 0.9, False, 0) == pytest.approx(2.5)
    assert blocks.crossing(time, volts, 0.9, True, 1.0) is None


def test_energy_of_a_known_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -1e-3)      # 1 mA out of the supply
    assert blocks.energy_pj(time, current, 1.5, 0, 4e-9) == pytest.approx(6.0)
    assert blocks.mean_current_ua(time, current, 0, 4e-9) == pytest.approx(1000.0)


def test_energy_window_ends_between_points():
    time = np.linspace(0, 4e-9, 5)
    current = np.full_like(time, -1e-3)
    assert blocks.energy_pj(time, current, 1.0, 0.5e-9, 3.5e-9) == pytest.approx(3.0)


def test_energy_needs_points():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(DataError):
        blocks.energy_pj(time, np.zeros_like(time), 1.8, 1e-9, 1.5e-9)


# ------------------------------------------------------------------------
# Read current and latch trip
# ------------------------------------------------------------------------

def bitline_table(folder, current):
    sweep = np.linspace(0, SUPPLY, 901)
    held = SUPPLY - sweep                          # trips at half supply
    write_table(folder / "bitline.dat", ["v-sweep", "i(vrbl)", "v(xio.held)"],
                [sweep, -current(sweep), held])


def test_bitline_trip_and_constant_current(tmp_path):
    bitline_table(tmp_path, lambda volts: np.full_like(volts, 100e-6))
    found = params.bitline(tmp_path, SUPPLY)
    assert found["v_trip"] == pytest.approx(0.9, abs=1e-3)
    assert found["i_read"] == pytest.approx(100.0, rel=1e-3)


def test_bitline_average_follows_the_swing(tmp_path):
    # current proportional to RBL: the discharge time is C ln(2) / g, so the
    # average over 0.9 to 1.8 V is 0.9 g / ln(2)
    bitline_table(tmp_path, lambda volts: 100e-6 * volts)
    found = params.bitline(tmp_path, SUPPLY)
    assert found["i_read"] == pytest.approx(100 * 0.9 / np.log(2), rel=2e-3)


def test_bitline_rejects_a_current_of_the_wrong_sign(tmp_path):
    bitline_table(tmp_path, lambda volts: np.full_like(volts, -100e-6))
    with pytest.raises(DataError):
        params.bitline(tmp_path, SUPPLY)


def test_bitline_rejects_a_garbled_file(tmp_path):
    (tmp_path / "bitline.dat").write_text(" v-sweep i(vrbl) v(xio.held)\n 0 1e-4 1.8\n 0.1 x 1.7\n")
    with pytest.raises(DataError):
        params.bitline(tmp_path, SUPPLY)


# ------------------------------------------------------------------------
# RBL capacitance
# ------------------------------------------------------------------------

def test_rbl_capacitance_from_the_sink(tmp_path):
    on = blocks.SINK_ON_NS * 1e-9
    time = np.linspace(0, on + 8e-9, 2001)
    sink = blocks.SINK_UA * 1e-6
    column = np.where(time < on, SUPPLY, SUPPLY - sink * (time - on) / 20e-15)
    edge = np.where(time < on, SUPPLY, SUPPLY - sink * (time - on) / 15e-15)
    write_table(tmp_path / "rblcap.dat", ["time", "v(rbl_col)", "v(rbl_edge)"],
                [time, np.maximum(column, 0), np.maximum(edge, 0)])
    found = params.rbl_cap(tmp_path, SUPPLY, 0.9)
    assert found["c_rbl_column"] == pytest.approx(20.0, rel=5e-3)
    assert found["c_rbl_edge"] == pytest.approx(15.0, rel=5e-3)


def test_rbl_capacitance_needs_a_precharged_line(tmp_path):
    time = np.linspace(0, 14e-9, 101)
    low = np.full_like(time, 0.5)
    write_table(tmp_path / "rblcap.dat", ["time", "v(rbl_col)", "v(rbl_edge)"], [time, low, low])
    with pytest.raises(DataError):
        params.rbl_cap(tmp_path, SUPPLY, 0.9)


# ------------------------------------------------------------------------
# Write path
# ------------------------------------------------------------------------

def write_table_of(folder, idle_pj, write_pj, bitline_pj, leakage_ua):
    """Supply current that is constant within each cycle of the write block."""
    mode = blocks.FAST
    ns = 1e-9
    period = mode.period * ns
    start = blocks.START_NS * ns
    stop = start + (blocks.WRITE_CYCLES + 1) * period
    time = np.arange(0, stop, 0.01 * ns)
    cycle = np.floor((time - start) / period).astype(int)
    energy = np.where(cycle >= blocks.SAME_CYCLES[0], idle_pj + write_pj, idle_pj)
    energy = np.where(cycle >= blocks.FLIP_CYCLES[0], energy + 16 * bitline_pj, energy)
    current = -energy * 1e-12 / (SUPPLY * period)
    current = np.where(cycle >= blocks.WRITE_CYCLES, -leakage_ua * 1e-6, current)
    flat = np.zeros_like(time)
    write_table(folder / "write.dat", ["time", "v(wclk)", "v(wwl15)", "i(vsupply)"],
                [time, flat, flat, current])


def test_write_path_splits_clock_write_and_bitline(tmp_path):
    write_table_of(tmp_path, 0.2, 0.25, 0.08, 0.05)
    found = params.write_path(tmp_path, blocks.FAST, SUPPLY)
    assert found["e_wclock"] == pytest.approx(0.2, rel=2e-3)
    assert found["e_write"] == pytest.approx(0.25, rel=2e-3)
    assert found["e_bitline"] == pytest.approx(0.08, rel=2e-3)
    assert found["i_write_side"] == pytest.approx(0.05, rel=2e-3)


def test_write_path_moves_din_only_in_idle_and_flip_cycles():
    deck = blocks.write_path_deck("h", "n", blocks.FAST)
    din = next(line for line in deck.splitlines() if line.startswith("vdin "))
    edges = [float(word[:-1]) for word in din.split("pwl(")[1].rstrip(")").split()[0::2]]
    centres = sorted({round(edges[index] + blocks.EDGE_NS / 2, 3) for index in range(1, len(edges), 2)})
    moved = [int((centre - blocks.START_NS) // blocks.FAST.period) for centre in centres]
    assert moved == [*blocks.IDLE_CYCLES, *blocks.FLIP_CYCLES]
    enable = next(line for line in deck.splitlines() if line.startswith("vwe "))
    assert enable.count("{supply}") == 1


# ------------------------------------------------------------------------
# Cell leakage and the model's own report
# ------------------------------------------------------------------------

def test_leakage_is_read_once(tmp_path):
    (tmp_path / "leakage.log").write_text("Circuit: x\ncell_leakage = 1.250000e-11\n")
    assert params.leakage(tmp_path)["i_cell"] == pytest.approx(1.25e-5)
    (tmp_path / "leakage.log").write_text("Circuit: x\n")
    with pytest.raises(DataError):
        params.leakage(tmp_path)


def model_log(skip=None, extra="", branches=True):
    lines = []
    for cycle in range(8):
        if cycle != skip:
            lines.append(f"model cycle {cycle} access_ns = {1.0 + cycle / 10:.4f}")
            lines.append(f"model cycle {cycle} hold_ns = {0.8 + cycle / 100:.4f}")
            lines.append(f"model cycle {cycle} energy_pj = {2.0 + cycle:.5f}")
    if branches:
        lines += ["model access_fast_set_by = LAT_EN", "model access_lp_set_by = RBL"]
    return "\n".join(lines) + "\n" + extra


def test_model_report_is_read_by_cycle():
    access, hold, energy, set_by = model_bench.parse_model(model_log(), "log")
    assert max(access[cycle] for cycle in model_bench.ACCESS_CYCLES) == pytest.approx(1.6)
    assert min(hold[cycle] for cycle in model_bench.ACCESS_CYCLES) == pytest.approx(0.83)
    assert energy[7] == pytest.approx(9.0)
    assert set_by == {"fast": "LAT_EN", "lp": "RBL"}


def test_model_report_with_a_missing_cycle_fails():
    with pytest.raises(DataError):
        model_bench.parse_model(model_log(skip=4), "log")


def test_model_report_without_its_branch_fails():
    with pytest.raises(DataError):
        model_bench.parse_model(model_log(branches=False), "log")


def test_model_report_with_a_garbled_figure_fails():
    with pytest.raises(DataError):
        model_bench.parse_model(model_log(extra="model cycle 9 hold_ns = x.y\n"), "log")


def test_model_report_with_a_broken_rule_fails():
    with pytest.raises(DataError):
        model_bench.parse_model(model_log(extra="brulat model 3.000 ns: DOUT is X, RA is unknown\n"), "log")


# ------------------------------------------------------------------------
# Output latch from LAT_EN and from RBL
# ------------------------------------------------------------------------

def ramp(time, points):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def output_table(folder, latch_to_dout=0.3, trip_to_dout=0.2, early_trip=False):
    """A read sequence of the output block with known delays, every edge a
    straight 40 ps ramp."""
    mode = blocks.FAST
    ns = 1e-9
    trip = 0.9
    rbl, dout, latch = [(0, SUPPLY)], [(0, SUPPLY)], [(0, 0)]
    previous = None
    for cycle, word in enumerate(blocks.OUTPUT_READS):
        rise, _, select, opens = blocks.output_times(mode, cycle)
        half = rise + mode.period / 2
        zero = word == 15
        t_trip = select + 0.3
        if early_trip and cycle < blocks.LATE_CYCLES:
            opens = t_trip - 0.1
        latch += [(opens - 0.02, 0), (opens + 0.02, SUPPLY), (half - 0.02, SUPPLY), (half + 0.02, 0)]
        if zero:
            rbl += [(t_trip - 0.5, SUPPLY), (t_trip + 0.5, 0), (half + 0.5, 0), (half + 0.6, SUPPLY)]
        if word != previous:
            moment = max(opens + latch_to_dout, t_trip + trip_to_dout) if zero else opens + latch_to_dout
            level = 0 if zero else SUPPLY
            dout += [(moment - 0.02, SUPPLY - level), (moment + 0.02, level)]
        previous = word
    stop = blocks.START_NS + len(blocks.OUTPUT_READS) * mode.period
    time = np.arange(0, stop, 0.005)
    current = np.full_like(time, -1e-4)
    # the schematic column leaves its word 10 ps before the drawn one
    faster = [(moment - 0.01, level) for moment, level in dout]
    write_table(folder / "output.dat",
                ["time", "v(rbl)", "v(dout)", "v(rbl_col)", "v(dout_col)", "v(lat_en)", "i(vsupply)"],
                [time * ns, ramp(time, rbl), ramp(time, dout), ramp(time, rbl), ramp(time, faster),
                 ramp(time, latch), current])
    return trip


def test_output_times_both_paths(tmp_path):
    trip = output_table(tmp_path)
    found = params.output(tmp_path, blocks.FAST, SUPPLY, trip)
    assert found["t_out_latch"] == pytest.approx(0.3, abs=0.005)
    assert found["t_out_bitline"] == pytest.approx(0.2, abs=0.005)
    # DOUT leaves its word by a tenth of the supply 16 ps before half supply
    assert found["t_open"] == pytest.approx(0.274, abs=0.005)


def test_output_with_the_latch_open_before_the_trip_fails(tmp_path):
    trip = output_table(tmp_path, early_trip=True)
    with pytest.raises(DataError):
        params.output(tmp_path, blocks.FAST, SUPPLY, trip)


# ------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------

def block_decks():
    yield blocks.clock_path_deck("h", "n", blocks.FAST)
    yield blocks.rbl_cap_deck("h", "n", blocks.FAST)
    yield blocks.output_deck("h", "n", blocks.FAST, 0.08)
    yield blocks.write_path_deck("h", "n", blocks.FAST)


def test_every_wire_estimate_scales_by_the_corner():
    import gen_netlists
    assert (blocks.BITLINE_FF, blocks.WORDLINE_FF, blocks.SPINE_FF) == \
        (gen_netlists.BITLINE_FF, gen_netlists.WORDLINE_FF, gen_netlists.SPINE_FF)
    for deck in block_decks():
        for line in deck.splitlines():
            words = line.split()
            if line.startswith("c") and len(words) == 4 and words[3] != "10f":
                assert words[3].endswith("f*wire}"), line


def test_clock_path_times_lat_en_at_the_spine():
    deck = blocks.clock_path_deck("h", "n", blocks.FAST)
    assert "v(lat_en)" in deck and "lat_loc" not in deck
    assert "crwl_en_b  rwl_en_b  0  {12f*wire}" in deck


# ------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------

def test_parameter_file_names_every_field():
    found = {mode: {field: 1.0 for _, field, _ in params.FIELDS} | {"supply": 1.8} for mode in ("fast", "lp")}
    text = params.parameter_file("tt", 25, found, dict(params.INPUT_RULES), "rules", "generator")
    for name, _, _ in params.FIELDS:
        assert f"localparam real {name}_FAST" in text
        assert f"localparam real {name}_LP" in text
    assert "Generated by generator" in text


# ------------------------------------------------------------------------
# Input rules against the bisection record
# ------------------------------------------------------------------------

def record(path, change=None):
    text = (ROOT / "doc" / "input_timing.csv").read_text()
    if change:
        text = text.replace(*change)
    path.write_text(text)
    return path


def test_input_rules_hold_against_the_record(tmp_path):
    rules, _ = params.input_rules(record(tmp_path / "record.csv"))
    assert rules["T_W_HOLD"] == pytest.approx(0.25)


def test_input_rule_shorter_than_a_measured_setup_fails(tmp_path):
    path = record(tmp_path / "record.csv", ("ra_setup_fall,fast,RCLK rising,ss,1.62,0,found,0.08,0.08,",
                                            "ra_setup_fall,fast,RCLK rising,ss,1.62,0,found,0.24,0.24,"))
    with pytest.raises(DataError):
        params.input_rules(path)


def test_input_rules_need_the_record(tmp_path):
    with pytest.raises(DataError):
        params.input_rules(tmp_path / "missing.csv")


# ------------------------------------------------------------------------
# Read decks on the macro
# ------------------------------------------------------------------------

def test_read_deck_runs_from_the_named_supply():
    from brulat import macrodeck
    deck = macrodeck.read_deck("title", "h.spice", "n.spice", "w.inc", "read_lp", "vdd_lp",
                               supply_current=True)
    assert "{vdd}" not in deck and "{vdd_lp}" in deck
    assert ".tran 0.25n 341n" in deck
    assert "wrdata supply.dat i(vvdd)" in deck
    assert f".include {macrodeck.ROOT}/ip/brulat.sp" in deck and ".include w.inc" in deck


def test_replace_once_needs_exactly_one():
    from brulat import macrodeck
    with pytest.raises(DataError):
        macrodeck.replace_once("a a", "a", "b", "text")
    with pytest.raises(DataError):
        macrodeck.replace_once("c", "a", "b", "text")


def test_clock_path_probe_has_a_supply_of_its_own():
    deck = blocks.clock_path_deck("h", "n", blocks.FAST)
    probe = [line for line in deck.splitlines() if line.startswith(f"xio{blocks.PROBE} ")]
    assert len(probe) == 1 and "rbl_probe" in probe[0] and "vdd_probe" in probe[0]
    assert sum(line.startswith("xio") for line in deck.splitlines()) == 16


def test_read_deck_takes_the_read_bench_tran_and_option_lines():
    from brulat import macrodeck
    for name, tran, options in (("read_fast", ".tran 0.1n 101n 0 0.1n", [".option trtol=1"]),
                                ("read_lp", ".tran 0.25n 341n 0 0.25n", [".option trtol=1"])):
        deck = macrodeck.read_deck("t", "h", "n", "w", name, "vdd")
        assert [line for line in deck.splitlines() if line.startswith(".tran")] == [tran]
        assert [line for line in deck.splitlines() if line.startswith(".option")] == options


@pytest.mark.parametrize("lines", [[], [".tran 0.1n 10n", ".tran 0.1n 20n"]])
def test_bench_without_one_tran_line_fails(tmp_path, monkeypatch, lines):
    from brulat import macrodeck
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "read_x.sp").write_text("title\n" + "\n".join(lines) + "\n.end\n")
    monkeypatch.setattr(macrodeck, "ROOT", tmp_path)
    with pytest.raises(DataError):
        macrodeck.bench_tran("read_x")
