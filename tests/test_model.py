# ------------------------------------------------------------------------
# test_model.py  model parameters from block data of known answer
# ------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

from brulat import modelblocks as blocks
from brulat import modelparams as params
from brulat.spicedata import DataError, write_table
from support import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

WIRE_NETLIST = str(ROOT / "tests" / "cases" / "macro_wire.spice")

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
    deck = blocks.write_path_deck("h", WIRE_NETLIST, blocks.FAST, SUPPLY)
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


def model_log(skip=None, extra="", report=True, vdd=1.62, mode="fast"):
    lines = []
    for cycle in range(8):
        if cycle != skip:
            lines.append(f"model cycle {cycle} access_ns = {1.0 + cycle / 10:.4f}")
            lines.append(f"model cycle {cycle} hold_ns = {0.8 + cycle / 100:.4f}")
            lines.append(f"model cycle {cycle} energy_pj = {2.0 + cycle:.5f}")
    if report:
        lines += ["model corner = tt", f"model vdd = {vdd:.4f}", f"model mode = {mode}",
                  "model access_set_by = LAT_EN", "model rbl_path_ns = 1.4000", "model latch_path_ns = 1.5000"]
    return "\n".join(lines) + "\n" + extra


def test_model_report_is_read_by_cycle():
    found = model_bench.parse_model(model_log(), "log", "fast", 1.62)
    assert max(found["access"][cycle] for cycle in model_bench.ACCESS_CYCLES) == pytest.approx(1.6)
    assert min(found["hold"][cycle] for cycle in model_bench.ACCESS_CYCLES) == pytest.approx(0.83)
    assert found["energy"][7] == pytest.approx(9.0)
    assert found["set_by"] == "LAT_EN"
    assert found["latch_path_ns"] == pytest.approx(1.5)


def test_model_report_with_a_missing_cycle_fails():
    with pytest.raises(DataError):
        model_bench.parse_model(model_log(skip=4), "log", "fast", 1.62)


def test_model_report_without_its_branch_fails():
    with pytest.raises(DataError):
        model_bench.parse_model(model_log(report=False), "log", "fast", 1.62)


def test_model_report_with_a_garbled_figure_fails():
    with pytest.raises(DataError):
        model_bench.parse_model(model_log(extra="model cycle 9 hold_ns = x.y\n"), "log", "fast", 1.62)


def test_model_report_with_a_broken_rule_fails():
    with pytest.raises(DataError):
        model_bench.parse_model(model_log(extra="brulat model 3.000 ns: DOUT is X, RA is unknown\n"), "log",
                                "fast", 1.62)


@pytest.mark.parametrize("vdd, mode", [(1.98, "fast"), (1.62, "lp")])
def test_model_report_at_another_supply_or_mode_fails(vdd, mode):
    with pytest.raises(DataError):
        model_bench.parse_model(model_log(vdd=vdd, mode=mode), "log", "fast", 1.62)


# ------------------------------------------------------------------------
# Output latch from LAT_EN and from RBL
# ------------------------------------------------------------------------

def ramp(time, points):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


WORD_DELAY = 0.1           # select to the word line at half supply, ns


def output_table(folder, latch_to_dout=0.3, trip_to_dout=0.2, early_trip=False, opens=None,
                 name="output.dat"):
    """A read sequence of the output block with known delays, every edge a
    straight 40 ps ramp. opens places the late cycles' LAT_EN as the timed
    run does."""
    mode = blocks.FAST
    ns = 1e-9
    trip = 0.9
    rbl, dout, latch = [(0, SUPPLY)], [(0, SUPPLY)], [(0, 0)]
    rwl = {14: [(0, 0)], 15: [(0, 0)]}
    previous = None
    for cycle, word in enumerate(blocks.OUTPUT_READS):
        rise, _, select, opens_at = blocks.output_times(mode, cycle, opens)
        half = rise + mode.period / 2
        zero = word == 15
        t_trip = select + 0.3
        if early_trip and cycle < blocks.LATE_CYCLES:
            opens_at = t_trip - 0.1
        latch += [(opens_at - 0.02, 0), (opens_at + 0.02, SUPPLY), (half - 0.02, SUPPLY), (half + 0.02, 0)]
        rwl[word] += [(select + WORD_DELAY - 0.02, 0), (select + WORD_DELAY + 0.02, SUPPLY),
                      (half + 0.08, SUPPLY), (half + 0.12, 0)]
        if zero:
            rbl += [(t_trip - 0.5, SUPPLY), (t_trip + 0.5, 0), (half + 0.5, 0), (half + 0.6, SUPPLY)]
        if word != previous:
            moment = max(opens_at + latch_to_dout, t_trip + trip_to_dout) if zero else opens_at + latch_to_dout
            level = 0 if zero else SUPPLY
            dout += [(moment - 0.02, SUPPLY - level), (moment + 0.02, level)]
        previous = word
    stop = blocks.START_NS + len(blocks.OUTPUT_READS) * mode.period
    time = np.arange(0, stop, 0.005)
    current = np.full_like(time, -1e-4)
    # the schematic column leaves its word 10 ps before the drawn one
    faster = [(moment - 0.01, level) for moment, level in dout]
    write_table(folder / name,
                ["time", "v(rbl)", "v(dout)", "v(rbl_col)", "v(dout_col)", "v(lat_en)", "v(rwl14)", "v(rwl15)",
                 "i(vsupply)"],
                [time * ns, ramp(time, rbl), ramp(time, dout), ramp(time, rbl), ramp(time, faster),
                 ramp(time, latch), ramp(time, rwl[14]), ramp(time, rwl[15]), current])
    return trip


def test_output_times_both_paths(tmp_path):
    trip = output_table(tmp_path)
    found = params.output(tmp_path, blocks.FAST, SUPPLY, trip)
    assert found["t_out_settled"] == pytest.approx(0.3, abs=0.005)
    assert found["t_out_bitline"] == pytest.approx(0.2, abs=0.005)
    # DOUT leaves its word by a tenth of the supply 16 ps before half supply
    assert found["t_open_settled"] == pytest.approx(0.274, abs=0.005)
    assert found["t_word"][14] == pytest.approx(WORD_DELAY, abs=0.002)
    assert found["t_word"][15] == pytest.approx(WORD_DELAY, abs=0.002)
    assert found["t_latch_offset"] == pytest.approx(0.0, abs=0.002)


def test_output_with_the_latch_open_before_the_trip_fails(tmp_path):
    trip = output_table(tmp_path, early_trip=True)
    with pytest.raises(DataError):
        params.output(tmp_path, blocks.FAST, SUPPLY, trip)


def timed_found(gap):
    return {"t_gap": gap, "t_word": {14: WORD_DELAY, 15: WORD_DELAY}, "t_latch_offset": 0.0}


def test_timed_run_opens_the_latch_a_gap_after_the_word_line(tmp_path):
    # LAT_EN opens 0.2 ns after the word line, as RBL reaches the trip, so
    # a zero read waits for the slower path from the trip
    opens = params.latch_opens(timed_found(0.2))
    assert opens == {14: pytest.approx(WORD_DELAY + 0.2), 15: pytest.approx(WORD_DELAY + 0.2)}
    output_table(tmp_path, latch_to_dout=0.25, trip_to_dout=0.4, opens=opens, name="timed.dat")
    found = params.output_timed(tmp_path, blocks.FAST, SUPPLY, 0.2)
    assert found["t_out_latch"] == pytest.approx(0.4, abs=0.005)
    assert found["t_open_timed"] == pytest.approx(0.25 - 0.026, abs=0.005)
    assert found["v_rbl_open"] == pytest.approx(0.9, abs=0.02)


def test_timed_run_with_the_latch_elsewhere_fails(tmp_path):
    output_table(tmp_path, opens=params.latch_opens(timed_found(0.2)), name="timed.dat")
    with pytest.raises(DataError):
        params.output_timed(tmp_path, blocks.FAST, SUPPLY, 0.25)


# ------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------

def block_decks():
    yield blocks.clock_path_deck("h", WIRE_NETLIST, blocks.FAST, SUPPLY)
    yield blocks.rbl_cap_deck("h", WIRE_NETLIST, blocks.FAST, SUPPLY)
    yield blocks.output_deck("h", WIRE_NETLIST, blocks.FAST, SUPPLY, 0.08)
    yield blocks.output_deck("h", WIRE_NETLIST, blocks.FAST, SUPPLY, 0.08, {14: 0.5, 15: 0.5}, "timed.dat")
    yield blocks.write_path_deck("h", WIRE_NETLIST, blocks.FAST, SUPPLY)


def test_block_decks_carry_no_estimated_wire():
    for deck in block_decks():
        for line in deck.splitlines():
            words = line.split()
            if line.startswith("c") and len(words) == 4:
                assert "wire" not in words[3], line


def test_clock_path_times_lat_en_at_the_spine():
    deck = blocks.clock_path_deck("h", WIRE_NETLIST, blocks.FAST, SUPPLY)
    assert "v(lat_en)" in deck and "lat_loc" not in deck
    assert "crwl_en_b  rwl_en_b  0  15.000f" in deck


# ------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------

def ends_found(low=1.0, high=2.0):
    """Block figures of both modes at both supply ends: every field is low
    at the low end and high at the high end."""
    return {mode.name: {end: {field: value for _, field, _ in params.FIELDS} | {"supply": supply}
                        for end, supply, value in zip(blocks.END_NAMES, mode.ends, (low, high))}
            for mode in blocks.MODES}


def parameter_text(found=None):
    return params.parameter_file("tt", 25, found or ends_found(), dict(params.INPUT_RULES), "rules", "generator")


def test_parameter_file_names_every_field_at_both_ends():
    text = parameter_text()
    for name, _, _ in params.FIELDS:
        for suffix in ("FAST_LOW", "FAST_HIGH", "LP_LOW", "LP_HIGH"):
            assert f"localparam real {name}_{suffix} " in text
    assert "localparam real VDD_FAST_LOW              = 1.6200;" in text
    assert "localparam real VDD_LP_HIGH               = 1.6500;" in text
    assert "Generated by generator" in text
    assert "hold at 25 C only" in text


def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "brulat_params.svh"
    path.write_text(parameter_text())
    values = params.read_parameter_file(path)
    assert values["CORNER"] == "tt" and values["TEMP_C"] == pytest.approx(25.0)
    assert values["T_LATCH_FAST_HIGH"] == pytest.approx(2.0)
    assert values["VDD_LP_LOW"] == pytest.approx(1.45)
    assert values["T_RA_SETUP"] == pytest.approx(params.INPUT_RULES["T_RA_SETUP"])


@pytest.mark.parametrize("change", [
    ("localparam real T_OUT_LATCH_LP_HIGH", "// localparam real T_OUT_LATCH_LP_HIGH"),
    ("localparam real VDD_FAST_HIGH", "// localparam real VDD_FAST_HIGH"),
    ("localparam real VDD_FAST_HIGH             = 1.9800", "localparam real VDD_FAST_HIGH             = 1.5000"),
    ("localparam real I_LEAK_FAST_LOW           = 1;", "localparam real I_LEAK_FAST_LOW           = 1.0.2;"),
    ("localparam real T_HOLD_LP_LOW             = 1;", "localparam real T_HOLD_LP_LOW             = nan1;"),
    ("localparam real E_ZERO_LP_LOW             = 1;", "localparam real E_ZERO_LP_LOW             = 1"),
])
def test_parameter_file_with_a_missing_end_or_a_bad_value_fails(tmp_path, change):
    text = parameter_text()
    assert change[0] in text
    path = tmp_path / "brulat_params.svh"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(DataError):
        params.read_parameter_file(path)


def test_parameter_file_that_is_missing_fails(tmp_path):
    with pytest.raises(DataError):
        params.read_parameter_file(tmp_path / "brulat_params.svh")


def test_interpolation_between_the_ends(tmp_path):
    path = tmp_path / "brulat_params.svh"
    path.write_text(parameter_text())
    values = params.read_parameter_file(path)
    assert params.at_supply(values, "T_CLOCK", "fast", 1.62) == pytest.approx(1.0)
    assert params.at_supply(values, "T_CLOCK", "fast", 1.98) == pytest.approx(2.0)
    # a time through its reciprocal, halfway from 1 to 1/2
    assert params.at_supply(values, "T_CLOCK", "fast", 1.80) == pytest.approx(1 / 0.75)
    # anything else on a straight line
    assert params.at_supply(values, "E_ZERO", "lp", 1.50) == pytest.approx(1.25)
    assert params.at_supply(values, "I_LEAK", "fast", 1.80) == pytest.approx(1.5)


# ------------------------------------------------------------------------
# The model itself in Icarus
# ------------------------------------------------------------------------

REPORT_BENCH = """
`timescale 1ns / 1ps
module tb_report;
    real vdd = `SUPPLY;
    logic [15:0] dout;
    brulat dut (.VDD(vdd), .VSS(0.0), .RCLK(1'b0), .RA(4'd0), .DOUT(dout), .WCLK(1'b0), .WE(1'b0),
                .WA(4'd0), .DIN(16'd0), .SPEED(`SPEED));
    initial begin
        #1 dut.report();
        $finish;
    end
endmodule
"""


def model_report(tmp_path, found, speed, supply):
    """The model's own report at one supply, with a parameter file of known values."""
    (tmp_path / "brulat_params.svh").write_text(parameter_text(found))
    (tmp_path / "tb_report.sv").write_text(REPORT_BENCH)
    binary = tmp_path / f"report_{speed}_{supply}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-D", f"SPEED={speed}",
                               "-D", f"SUPPLY={supply}", "-o", str(binary),
                               str(ROOT / "model" / "brulat.sv"), str(tmp_path / "tb_report.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    report = dict(line[len("model "):].split(" = ") for line in ran.stdout.splitlines()
                  if line.startswith("model ") and " = " in line)
    return report


def model_found():
    """Block figures whose access follows the latch path: every time at
    the high end is 0.8 of the low end's."""
    found = ends_found()
    for mode in blocks.MODES:
        for end, scale in zip(blocks.END_NAMES, (1.0, 0.8)):
            found[mode.name][end] |= {"t_clock": 0.3 * scale, "t_p": 0.3 * scale, "t_driver": 0.3 * scale,
                                      "c_rbl": 20.0, "v_trip": 0.8, "i_read": 200.0 * (2 - scale),
                                      "t_latch": 0.9 * scale, "t_out_latch": 0.3 * scale,
                                      "t_out_bitline": 0.2 * scale, "t_hold": 1.0 * scale,
                                      "i_leak": 0.05 * (2 - scale)}
    return found


@pytest.mark.parametrize("speed, mode", [(1, "fast"), (0, "lp")])
def test_model_follows_vdd_between_the_ends(tmp_path, speed, mode):
    found = model_found()
    ends = blocks.FAST.ends if speed else blocks.LOW_POWER.ends
    middle = sum(ends) / 2
    # halfway, a time is 1 / (1 + 1.25) * 2 of the low end's and a leakage 1.1 times 0.05 uA
    for supply, scale, leakage in ((ends[0], 1.0, 0.05), (middle, 2 / 2.25, 0.055), (ends[1], 0.8, 0.06)):
        report = model_report(tmp_path, found, speed, supply)
        assert report["mode"] == mode
        assert report["access_set_by"] == "LAT_EN"
        assert float(report["access_ns"]) == pytest.approx((0.3 + 0.9 + 0.3) * scale, abs=1e-4)
        assert float(report["hold_ns"]) == pytest.approx(1.0 * scale, abs=1e-4)
        assert float(report["standby_ua"]) == pytest.approx(leakage, abs=1e-4)


def test_model_and_package_read_the_file_alike(tmp_path):
    found = model_found()
    path = tmp_path / "brulat_params.svh"
    for supply in (1.62, 1.71, 1.93):
        report = model_report(tmp_path, found, 1, supply)
        values = params.read_parameter_file(path)
        expected = sum(params.at_supply(values, name, "fast", supply) for name in ("T_CLOCK", "T_LATCH", "T_OUT_LATCH"))
        assert float(report["access_ns"]) == pytest.approx(expected, abs=1e-4)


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
    deck = macrodeck.read_deck("title", "h.spice", "n.spice", "read_lp", "vdd_lp",
                               supply_current=True)
    assert "{vdd}" not in deck and "{vdd_lp}" in deck
    assert ".tran 0.25n 341n" in deck
    assert "wrdata supply.dat i(vvdd)" in deck
    assert ".include n.spice" in deck and "ip/brulat.sp" not in deck


def test_read_deck_runs_from_a_supply_level():
    from brulat import macrodeck
    deck = macrodeck.read_deck("title", "h.spice", "n.spice", "read_lp", 1.45)
    assert "{vdd}" not in deck and "{vdd_lp}" not in deck and "{read_supply}" in deck
    assert ".param read_supply=1.4500" in deck.splitlines()
    assert deck.index(".param read_supply") < deck.index("vvdd vdd 0")


def test_clock_path_probes_flip_on_a_supply_of_their_own():
    deck = blocks.clock_path_deck("h", WIRE_NETLIST, blocks.FAST, SUPPLY)
    probes = [line for line in deck.splitlines() if line.startswith("xio")]
    assert len(probes) == 16
    assert all(" rbl_probe " in line and " vdd_probe " in line for line in probes)
    assert f"xio{blocks.PROBE}  rbl_probe pre_b lat_en dout{blocks.PROBE} " in deck


def test_read_deck_takes_the_read_bench_tran_and_option_lines():
    from brulat import macrodeck
    for name, tran, options in (("read_fast", ".tran 0.1n 101n 0 0.1n", [".option trtol=1"]),
                                ("read_lp", ".tran 0.25n 341n 0 0.25n", [".option trtol=1"])):
        deck = macrodeck.read_deck("t", "h", "n", name, "vdd")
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


# ------------------------------------------------------------------------
# Comparison at both supply ends and the record of every corner
# ------------------------------------------------------------------------

def cycles(values):
    return dict(zip(model_bench.ACCESS_CYCLES, values))


def side(access, hold, energy):
    return {"access": cycles([access - 0.01, access, access - 0.02]), "hold": cycles([hold + 0.01, hold, hold]),
            "energy": {cycle: energy for cycle in model_bench.ENERGY_CYCLES},
            "rbl_path_ns": access - 0.1, "latch_path_ns": access}


def test_comparison_of_one_end():
    found = model_bench.comparison(side(1.47, 1.00, 2.0), side(1.50, 1.05, 2.1))
    assert found["access_error"] == pytest.approx(2.0)
    assert found["access_early"] == pytest.approx(2.0)
    assert found["hold_excess"] == pytest.approx(-0.05)
    assert found["read_energy_error"] == pytest.approx(100 * 0.1 / 2.1)


def compared():
    low = model_bench.comparison(side(1.52, 1.00, 2.0), side(1.50, 1.05, 2.1))
    high = model_bench.comparison(side(0.99, 0.80, 3.0), side(1.00, 0.79, 3.0))
    return {mode: {"low": low, "high": high} for mode in ("fast", "lp")}


def printed(capsys, found):
    model_bench.print_comparison(found)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_rows_judge_the_worse_end(capsys):
    figures = printed(capsys, compared())
    # access: 1.3% at the low end, 1.0% at the high end
    assert figures["access_error_fast_pct"] == pytest.approx(100 * 0.02 / 1.5, rel=1e-5)
    assert figures["model_access_fast_ns"] == pytest.approx(1.52)
    # hold: 4.8% at the low end, 1.3% at the high end
    assert figures["hold_error_lp_pct"] == pytest.approx(100 * 0.05 / 1.05, rel=1e-5)
    # the high end holds DOUT 10 ps long and is 1% early
    assert figures["hold_excess_fast_ns"] == pytest.approx(0.01, rel=1e-5)
    assert figures["access_early_lp_pct"] == pytest.approx(1.0, rel=1e-5)
    assert figures["read_energy_error_fast_pct"] == pytest.approx(100 * 0.1 / 2.1, rel=1e-5)
    assert figures["vdd_lp_high_v"] == pytest.approx(1.65)


def command_log(folder, corner, capsys, found):
    path = folder / "spec" / "model" / corner / "command.log"
    path.parent.mkdir(parents=True)
    model_bench.print_comparison(found)
    path.write_text(capsys.readouterr().out)
    return path


def test_record_finds_a_long_hold_and_an_early_access(tmp_path, capsys):
    command_log(tmp_path, "tt", capsys, compared())
    figures = {"tt": model_bench.corner_figures(tmp_path, "tt")}
    longer, early = model_bench.record_verdicts(figures)
    assert longer == ["tt fast 1.98 V", "tt low-power 1.65 V"]
    assert early == []
    table = model_bench.record_table(figures, "fast")
    assert "1.62" in table and "1.98" in table and "+0.010" in table


def test_record_of_a_corner_that_did_not_run_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        model_bench.corner_figures(tmp_path, "ss")
    path = command_log(tmp_path, "tt", capsys, compared())
    path.write_text(path.read_text().replace("macro_hold_lp_high_ns", "macro_hold_lp_top_ns"))
    with pytest.raises(DataError):
        model_bench.corner_figures(tmp_path, "tt")


def test_comparison_reads_cap_the_bench_step():
    from brulat import macrodeck
    assert macrodeck.bench_step("read_fast") == pytest.approx(0.1)
    assert macrodeck.capped_tran("read_fast", 0.02) == ".tran 0.1n 101n 0 0.02n"
    assert macrodeck.capped_tran("read_lp", 0.2) == ".tran 0.25n 341n 0 0.2n"
    assert macrodeck.capped_tran("read_lp", 0.3) == ".tran 0.25n 341n 0 0.25n"
    deck = macrodeck.read_deck("t", "h", "n", "read_fast", 1.62, largest_step=blocks.FAST.step)
    assert [line for line in deck.splitlines() if line.startswith(".tran")] == [".tran 0.1n 101n 0 0.02n"]
    assert blocks.FAST.step == pytest.approx(0.02) and blocks.LOW_POWER.step == pytest.approx(0.05)


def test_bench_step_that_is_not_a_time_fails(tmp_path, monkeypatch):
    from brulat import macrodeck
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "read_x.sp").write_text("title\n.tran 0.1n 10n 0 0.1q\n.end\n")
    monkeypatch.setattr(macrodeck, "ROOT", tmp_path)
    with pytest.raises(DataError):
        macrodeck.bench_step("read_x")


def test_early_limit_comes_from_the_rows(tmp_path):
    assert model_bench.early_limit_pct() == pytest.approx(2.0)
    config = tmp_path / "brulat.toml"
    config.write_text('[[spec]]\nname = "model_early_fast"\nmax = 2\n\n[[spec]]\nname = "model_early_lp"\nmax = 3\n')
    with pytest.raises(DataError):
        model_bench.early_limit_pct(config)
    config.write_text('[[spec]]\nname = "model_early_fast"\nmax = 2\n')
    with pytest.raises(DataError):
        model_bench.early_limit_pct(config)


def test_block_decks_take_wire_from_the_macro_extraction():
    deck = blocks.clock_path_deck("h", WIRE_NETLIST, blocks.FAST, SUPPLY)
    assert "clat_en  lat_en  0  47.000f" in deck.splitlines()
    assert "cwire15  rwl15  0  29.000f" in deck.splitlines()
    assert "xrdec.high" not in deck


def test_block_deck_without_the_net_in_the_extraction_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt brulat a vss\nCw0 a vss 1f\n.ends\n")
    with pytest.raises(DataError, match="no capacitance on pre_b"):
        blocks.clock_path_deck("h", str(netlist), blocks.FAST, SUPPLY)
