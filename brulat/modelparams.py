# ------------------------------------------------------------------------
# modelparams.py  model parameters from the block simulations
# ------------------------------------------------------------------------

import csv
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from brulat import modelblocks as blocks
from brulat.spicedata import DataError, read_table

NS = 1e-9

# Input timing rules of the model and the datasheet, ns. The setup figures
# round up the bisection record (doc/input_timing.rst), which searched setup
# at ss and hold at ff, RA in both directions. The RA hold is the 0.10 ns
# that the ra_window rows move RA after the edge at every corner, and the
# write hold is bounded by WWL falling under 0.4 V within 0.25 ns of the WCLK
# pin at every corner. The WCLK lead is the 0.2 ns that the same-address rows
# hold at every corner; the record found 0.95 ns at ff and more at ss.
INPUT_RULES = {"T_RA_SETUP": 0.15, "T_RA_HOLD": 0.1, "T_W_SETUP": 0.0, "T_W_HOLD": 0.25,
               "T_WCLK_LEAD": 0.2}
RECORD_FIGURES = {"T_RA_SETUP": ["ra_setup_rise", "ra_setup_fall"],
                  "T_RA_HOLD": ["ra_hold_rise", "ra_hold_fall"],
                  "T_W_SETUP": ["wa_setup", "we_setup", "din_setup"],
                  "T_W_HOLD": ["wa_hold", "we_hold", "din_hold"]}
INPUT_RECORD = blocks.ROOT / "doc" / "input_timing.csv"

# The earliest DOUT bit of the macro moves 8 to 14 ps between read cycles of
# the same corner, which one block run can't see, so the model's hold is
# taken this much below the fastest block path to stay under the transistors.
HOLD_GUARD_NS = 0.02


# ------------------------------------------------------------------------
# Reading the block runs
# ------------------------------------------------------------------------

def table(folder, name, width):
    data = read_table(folder / name)
    if len(data.names) != width:
        data.fail(f"holds {len(data.names)} columns, expected {width}")
    return data


def edge(mode, cycle):
    return (blocks.START_NS + cycle * mode.period) * NS


def cycle_energy(time, current, supply, mode, cycle):
    return blocks.energy_pj(time, current, supply, edge(mode, cycle), edge(mode, cycle + 1))


def clock_path(folder, mode, supply):
    data = table(folder, "clock.dat", 10)
    time, rclk, pre, enable, rwl14, rwl15, latch, probe, current, probe_current = data.values.T
    half = supply / 2
    found = []
    for cycle, rwl in ((blocks.WORD_CYCLES[14], rwl14), (blocks.WORD_CYCLES[15], rwl15)):
        start = edge(mode, cycle)
        end = edge(mode, cycle + 1)
        t_pre = blocks.must(blocks.crossing(time, pre, half, True, start, end), "PRE_B rise", data.path)
        t_enable = blocks.must(blocks.crossing(time, enable, half, False, start, end), "RWL_EN_B fall",
                               data.path)
        t_rwl = blocks.must(blocks.crossing(time, rwl, half, True, start, end), "RWL rise", data.path)
        found.append({"t_clock": (t_pre - start) / NS, "t_p": (t_enable - t_pre) / NS,
                      "t_driver": (t_rwl - t_enable) / NS})
    timing = max(found, key=lambda item: item["t_clock"] + item["t_p"] + item["t_driver"])

    # LAT_EN at the spine, latest for access and earliest for hold
    spine = []
    for cycle in range(1, blocks.CLOCK_CYCLES):
        start, end = edge(mode, cycle), edge(mode, cycle + 1)
        t_pre = blocks.must(blocks.crossing(time, pre, half, True, start, end), "PRE_B rise", data.path)
        t_latch = blocks.must(blocks.crossing(time, latch, half, True, start, end), "LAT_EN rise",
                              data.path)
        t_low = blocks.must(blocks.crossing(time, latch, 0.1 * supply, True, start, end),
                            "LAT_EN rise", data.path)
        t_high = blocks.must(blocks.crossing(time, latch, 0.9 * supply, True, start, end),
                             "LAT_EN rise", data.path)
        spine.append(((t_latch - t_pre) / NS, (t_latch - start) / NS, (t_high - t_low) / NS, cycle))
    late = max(item[0] for item in spine)
    earliest = min(item[1] for item in spine)
    # the edge of the cycles whose latches all flip, as in the reads timed
    latch_edge = np.mean([item[2] for item in spine if item[3] in blocks.PROBE_CYCLES])

    # the timed probe's DOUT leaving its old word on the real spine
    leaves = []
    for cycle in blocks.PROBE_CYCLES:
        start, end = edge(mode, cycle), edge(mode, cycle + 1)
        zero = cycle in blocks.PROBE_ZEROS
        level = 0.9 * supply if zero else 0.1 * supply
        t_leave = blocks.must(blocks.crossing(time, probe, level, not zero, start, end),
                              "probe DOUT leaving its word", data.path)
        leaves.append((t_leave - start) / NS)

    # Both supplies count in the held cycles. The address cycles take the
    # main supply alone, so the probes' clock share cancels in the difference.
    total = current + probe_current
    held = np.mean([cycle_energy(time, total, supply, mode, cycle) for cycle in blocks.HELD_CYCLES])
    held_main = np.mean([cycle_energy(time, current, supply, mode, cycle) for cycle in blocks.HELD_CYCLES])
    moving = np.mean([cycle_energy(time, current, supply, mode, cycle) for cycle in blocks.ADDRESS_CYCLES])
    stop = edge(mode, blocks.CLOCK_CYCLES)
    leakage = blocks.mean_current_ua(time, total, stop + 0.3 * mode.period * NS,
                                     stop + mode.period * NS)
    return timing | {"t_latch": late, "t_latch_early": earliest, "t_latch_edge": latch_edge,
                     "t_hold_spine": min(leaves), "e_clock": held, "e_address": moving - held_main,
                     "i_read_side": leakage}


def bitline(folder, supply):
    data = table(folder, "bitline.dat", 3)
    sweep, current, held = data.values.T
    if not (np.diff(sweep) > 0).all():
        data.fail("RBL sweep is not rising")
    trip = blocks.must(blocks.crossing(sweep, held, supply / 2, False, 0.0), "latch trip", data.path)
    read = -current
    inside = sweep >= trip
    if inside.sum() < 10 or (read[inside] <= 0).any():
        data.fail("read current is not positive from the trip point to VDD")
    # average current over the swing, as the discharge sees it
    average = (sweep[inside][-1] - sweep[inside][0]) / np.trapezoid(1 / read[inside], sweep[inside])
    return {"v_trip": trip, "i_read": average * 1e6, "i_read_top": read[-1] * 1e6}


def rbl_cap(folder, supply, trip):
    data = table(folder, "rblcap.dat", 3)
    time, column, edge_column = data.values.T
    on = blocks.SINK_ON_NS * NS
    found = {}
    for name, volts in (("c_rbl_column", column), ("c_rbl_edge", edge_column)):
        start = float(np.interp(on, time, volts))
        if start < 0.95 * supply:
            data.fail(f"{name}: RBL precharged to {start:.3f} V only")
        reach = blocks.must(blocks.crossing(time, volts, trip, False, on), f"{name} trip", data.path)
        found[name] = blocks.SINK_UA * (reach - on) / NS / (start - trip)
    return found


def latch_to_dout(time, dout, supply, zero, t_latch, start, end, path):
    """LAT_EN to DOUT at half supply, and LAT_EN to DOUT leaving its old
    word by a tenth of the supply, in ns."""
    t_dout = blocks.must(blocks.crossing(time, dout, supply / 2, not zero, t_latch, end), "DOUT edge", path)
    level = 0.9 * supply if zero else 0.1 * supply
    t_leave = blocks.must(blocks.crossing(time, dout, level, not zero, start, end), "DOUT leaving its word", path)
    return (t_dout - t_latch) / NS, (t_leave - t_latch) / NS


def output(folder, mode, supply, trip):
    data = table(folder, "output.dat", 9)
    time, rbl_edge, dout_edge, rbl_column, dout_column, latch, rwl14, rwl15, current = data.values.T
    half = supply / 2
    reads = blocks.OUTPUT_READS
    rwl = {14: rwl14, 15: rwl15}

    outputs, opens, trips, delays, offsets = [], [], [], {14: [], 15: []}, []
    for cycle in range(blocks.LATE_CYCLES):
        start, end = edge(mode, cycle), edge(mode, cycle + 1)
        _, _, select, latch_at = blocks.output_times(mode, cycle)
        word = reads[cycle]
        t_rwl = blocks.must(blocks.crossing(time, rwl[word], half, True, start, end), "RWL rise", data.path)
        t_latch = blocks.must(blocks.crossing(time, latch, half, True, start, end), "LAT_EN rise", data.path)
        delays[word].append((t_rwl - select * NS) / NS)
        offsets.append((t_latch - latch_at * NS) / NS)

    for rbl, dout in ((rbl_edge, dout_edge), (rbl_column, dout_column)):
        # late cycles that change DOUT: from LAT_EN to DOUT at half supply,
        # and to DOUT leaving its old level by a tenth of the supply
        for cycle in range(1, blocks.LATE_CYCLES):
            if reads[cycle] == reads[cycle - 1]:
                continue
            start, end = edge(mode, cycle), edge(mode, cycle + 1)
            zero = reads[cycle] == 15
            t_latch = blocks.must(blocks.crossing(time, latch, half, True, start, end), "LAT_EN rise",
                                  data.path)
            if zero:
                t_trip = blocks.must(blocks.crossing(time, rbl, trip, False, start, end), "RBL trip",
                                     data.path)
                if t_trip > t_latch:
                    data.fail(f"cycle {cycle}: RBL reaches the trip after LAT_EN opens")
            output, opened = latch_to_dout(time, dout, supply, zero, t_latch, start, end, data.path)
            outputs.append(output)
            opens.append(opened)

        # early cycles that read a zero after a one: from RBL at the trip
        for cycle in range(blocks.LATE_CYCLES, len(reads)):
            if reads[cycle] != 15 or reads[cycle - 1] != 14:
                continue
            start, end = edge(mode, cycle), edge(mode, cycle + 1)
            t_latch = blocks.must(blocks.crossing(time, latch, half, True, start, end), "LAT_EN rise",
                                  data.path)
            t_trip = blocks.must(blocks.crossing(time, rbl, trip, False, start, end), "RBL trip",
                                 data.path)
            if t_latch > t_trip:
                data.fail(f"cycle {cycle}: LAT_EN opens after RBL reaches the trip")
            t_dout = blocks.must(blocks.crossing(time, dout, half, False, t_trip, end), "DOUT fall",
                                 data.path)
            trips.append((t_dout - t_trip) / NS)
    if not outputs or not trips:
        data.fail("the read sequence has no cycle that changes DOUT")

    # 15, 15, 14, 14, 15, 14, 15: word 15 holds zeros, 14 ones
    energy = [cycle_energy(time, current, supply, mode, cycle) for cycle in range(blocks.LATE_CYCLES)]
    zero_after_zero, one_after_one = energy[1], energy[3]
    rise = np.mean([energy[2], energy[5]]) - one_after_one
    fall = np.mean([energy[4], energy[6]]) - zero_after_zero
    return {"t_out_settled": max(outputs), "t_out_bitline": max(trips), "t_open_settled": min(opens),
            "t_word": {word: float(np.mean(values)) for word, values in delays.items()},
            "t_latch_offset": float(np.mean(offsets)),
            "e_zero_edge": zero_after_zero - one_after_one, "e_rise": rise, "e_fall": fall}


def latch_opens(found):
    """LAT_EN rise of the timed run after each word's select: the word line's
    delay from its select, then the clock path's gap from the word line to
    LAT_EN, less the source's own delay to half supply."""
    return {word: delay + found["t_gap"] - found["t_latch_offset"] for word, delay in found["t_word"].items()}


# The timed run places LAT_EN to within a few ps of the clock path's gap
GAP_TOLERANCE_NS = 0.005


def output_timed(folder, mode, supply, gap):
    data = table(folder, "timed.dat", 9)
    time, rbl_edge, dout_edge, rbl_column, dout_column, latch, rwl14, rwl15, _ = data.values.T
    half = supply / 2
    reads = blocks.OUTPUT_READS
    rwl = {14: rwl14, 15: rwl15}

    outputs, opens, levels = [], [], []
    for cycle in range(1, blocks.LATE_CYCLES):
        if reads[cycle] == reads[cycle - 1]:
            continue
        start, end = edge(mode, cycle), edge(mode, cycle + 1)
        zero = reads[cycle] == 15
        t_rwl = blocks.must(blocks.crossing(time, rwl[reads[cycle]], half, True, start, end), "RWL rise",
                            data.path)
        t_latch = blocks.must(blocks.crossing(time, latch, half, True, start, end), "LAT_EN rise", data.path)
        if abs((t_latch - t_rwl) / NS - gap) > GAP_TOLERANCE_NS:
            data.fail(f"cycle {cycle}: LAT_EN opens {(t_latch - t_rwl) / NS:.4f} ns after the word line, "
                      f"not {gap:.4f} ns")
        for rbl, dout in ((rbl_edge, dout_edge), (rbl_column, dout_column)):
            output, opened = latch_to_dout(time, dout, supply, zero, t_latch, start, end, data.path)
            outputs.append(output)
            opens.append(opened)
            if zero:
                levels.append(float(np.interp(t_latch, time, rbl)))
    if not outputs or not levels:
        data.fail("the timed run has no cycle that changes DOUT")
    return {"t_out_latch": max(outputs), "t_open_timed": min(opens), "v_rbl_open": max(levels)}


def write_path(folder, mode, supply):
    data = table(folder, "write.dat", 4)
    time, wclk, wwl, current = data.values.T
    energy = [cycle_energy(time, current, supply, mode, cycle) for cycle in range(blocks.WRITE_CYCLES)]
    idle = np.mean([energy[cycle] for cycle in blocks.IDLE_CYCLES])
    write = np.mean([energy[cycle] for cycle in blocks.SAME_CYCLES])
    flips = np.mean([energy[cycle] for cycle in blocks.FLIP_CYCLES])
    stop = edge(mode, blocks.WRITE_CYCLES)
    leakage = blocks.mean_current_ua(time, current, stop + 0.3 * mode.period * NS,
                                     stop + mode.period * NS)
    return {"e_wclock": idle, "e_write": write - idle, "e_bitline": (flips - write) / 16,
            "i_write_side": leakage}


PRINTED = re.compile(r"^cell_leakage\s*=\s*(\S+)\s*$", re.MULTILINE)


def leakage(folder):
    path = folder / "leakage.log"
    found = PRINTED.findall(path.read_text())
    if len(found) != 1:
        raise DataError(path, "cell leakage not printed once")
    try:
        return {"i_cell": float(found[0]) * 1e6}
    except ValueError:
        raise DataError(path, f"cell leakage '{found[0]}' is not a number") from None


# ------------------------------------------------------------------------
# One mode at the corner in the header
# ------------------------------------------------------------------------

def mode_parameters(folder, header, netlist, mode, supply, jobs=1):
    folder = Path(folder)
    decks = {"clock": blocks.clock_path_deck(header, netlist, mode, supply),
             "bitline": blocks.bitline_deck(header, netlist, mode, supply),
             "rblcap": blocks.rbl_cap_deck(header, netlist, mode, supply),
             "write": blocks.write_path_deck(header, netlist, mode, supply),
             "leakage": blocks.leakage_deck(header, netlist, mode, supply)}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(blocks.simulate, folder, name, text) for name, text in decks.items()]:
            future.result()

    found = clock_path(folder, mode, supply)
    found |= bitline(folder, supply)
    found |= rbl_cap(folder, supply, found["v_trip"])
    found |= write_path(folder, mode, supply)
    found |= leakage(folder)
    blocks.simulate(folder, "output", blocks.output_deck(header, netlist, mode, supply, found["t_latch_edge"]))
    found |= output(folder, mode, supply, found["v_trip"])
    found["t_gap"] = found["t_latch"] - found["t_p"] - found["t_driver"]
    blocks.simulate(folder, "timed", blocks.output_deck(header, netlist, mode, supply, found["t_latch_edge"],
                                                        latch_opens(found), "timed.dat"))
    found |= output_timed(folder, mode, supply, found["t_gap"])

    found["supply"] = supply
    found["c_rbl"] = max(found["c_rbl_column"], found["c_rbl_edge"])
    # fifteen schematic columns and the drawn one; the read of a zero in a
    # schematic column recharges its larger RBL
    extra = (found["c_rbl_column"] - found["c_rbl_edge"]) * supply ** 2 * 1e-3
    found["e_zero"] = found["e_zero_edge"] + 15 / 16 * extra
    found["t_bitline"] = found["c_rbl"] * (supply - found["v_trip"]) / found["i_read"]
    # the shorter of the probe on the real spine and the sum of the spine
    # and the output block, so that the hold is the fastest path seen
    found["t_open"] = min(found["t_open_settled"], found["t_open_timed"])
    found["t_hold_sum"] = found["t_latch_early"] + found["t_open"]
    found["t_hold"] = min(found["t_hold_spine"], found["t_hold_sum"]) - HOLD_GUARD_NS
    found["t_wait"] = found["t_latch"] - (found["t_p"] + found["t_driver"] + found["t_bitline"])
    found["i_leak"] = found["i_read_side"] + found["i_write_side"] + 256 * found["i_cell"]
    return found


def input_rules(record=None):
    """The input rules, checked against the bisection record: no measured
    setup or hold may need more than its rule."""
    record = Path(record or INPUT_RECORD)
    if not record.exists():
        raise DataError(record, "no input timing record")
    with open(record) as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    for rule, figures in RECORD_FIGURES.items():
        found = [row for row in rows if row.get("figure") in figures]
        for figure in figures:
            for mode in ("fast", "lp"):
                if not any(row["figure"] == figure and row.get("mode") == mode for row in found):
                    raise DataError(record, f"{rule}: no row of {figure} in mode {mode}")
        for row in found:
            # a figure that passed the whole range needs no more than its end
            needed = float(row["last_pass_ns"])
            if needed > INPUT_RULES[rule] + 1e-9:
                raise DataError(record, f"{row['figure']} {row['mode']} needs {needed} ns, "
                                        f"more than {rule} = {INPUT_RULES[rule]} ns")
    leads = [float(row["last_pass_ns"]) for row in rows if row.get("figure") == "wclk_lead"]
    if not leads or min(leads) < INPUT_RULES["T_WCLK_LEAD"]:
        raise DataError(record, f"WCLK lead of the record {leads} does not reach "
                                f"{INPUT_RULES['T_WCLK_LEAD']} ns")
    return dict(INPUT_RULES), "the datasheet, checked against doc/input_timing.csv"


# ------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------

FIELDS = [
    ("T_CLOCK",       "t_clock",       "ns  RCLK pin to PRE_B at the spine"),
    ("T_P",           "t_p",           "ns  PRE_B to RWL_EN, the non-overlap"),
    ("T_DRIVER",      "t_driver",      "ns  RWL_EN to the word line at half supply"),
    ("C_RBL",         "c_rbl",         "fF  RBL, the larger of the two column kinds"),
    ("V_TRIP",        "v_trip",        "V   RBL level that flips the output latch"),
    ("I_READ",        "i_read",        "uA  cell read current, averaged over the swing"),
    ("T_LATCH",       "t_latch",       "ns  PRE_B to LAT_EN, both at the spine"),
    ("T_OUT_LATCH",   "t_out_latch",   "ns  LAT_EN to DOUT at half supply, RBL still falling"),
    ("T_OUT_BITLINE", "t_out_bitline", "ns  RBL at the trip to DOUT at half supply, latch open"),
    ("T_HOLD",        "t_hold",        "ns  RCLK pin to DOUT leaving its old word, earliest"),
    ("E_CLOCK",       "e_clock",       "pJ  read clocks and column I/O, one cycle"),
    ("E_ADDRESS",     "e_address",     "pJ  each RA bit that changes"),
    ("E_ZERO",        "e_zero",        "pJ  each stored zero read, RBL fall and recharge"),
    ("E_RISE",        "e_rise",        "pJ  each DOUT bit that rises"),
    ("E_FALL",        "e_fall",        "pJ  each DOUT bit that falls"),
    ("E_WCLOCK",      "e_wclock",      "pJ  WCLK and write decoder, one cycle"),
    ("E_WRITE",       "e_write",       "pJ  enabled write, drivers and word line"),
    ("E_BITLINE",     "e_bitline",     "pJ  each write bitline that rises"),
    ("I_LEAK",        "i_leak",        "uA  whole macro, clocks stopped"),
]
SUFFIX = {"fast": "FAST", "lp": "LP"}
MODE_NAMES = {"fast": "fast", "lp": "low-power"}


def parameter_name(field, mode, end):
    return f"{field}_{SUFFIX[mode]}_{end.upper()}"


def parameter_file(corner, temperature, found, rules, origin, command):
    """found[mode][end] holds the block figures of one mode at one end of
    its supply range."""
    rule = "// " + "-" * 72
    lines = [rule, "// brulat_params.svh  model parameters at one corner", rule,
             f"// Generated by {command}. Edit the generator, not this file.",
             f"// Block simulations at corner {corner} and {temperature:g} C, at both ends of each",
             f"// mode's supply range. The parameters hold at {temperature:g} C only.", ""]
    lines.append(f'localparam string CORNER             = "{corner}";')
    lines.append(f"localparam real   TEMP_C             = {temperature:.1f};")
    for mode in ("fast", "lp"):
        for end in blocks.END_NAMES:
            values = found[mode][end]
            lines += ["", f"// {MODE_NAMES[mode]} mode, {values['supply']:.2f} V",
                      f"localparam real {parameter_name('VDD', mode, end):<25} = {values['supply']:.4f};  // V"]
            for name, field, text in FIELDS:
                unit, words = text.split("  ", 1)
                lines.append(f"localparam real {parameter_name(name, mode, end):<25} = {values[field]:.6g};  "
                             f"// {unit:<3} {words.strip()}")
    lines += ["", f"// input timing rules, ns, from {origin}"]
    for name, value in rules.items():
        lines.append(f"localparam real {name:<25} = {value:.4f};")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Reading a parameter file back
# ------------------------------------------------------------------------

PARAMETER = re.compile(r"^localparam\s+(real|string)\s+(\w+)\s*=\s*(.*?);\s*(//.*)?$")


def read_parameter_file(path):
    """Every localparam of a parameter file by name; a value that does not
    read, or a field missing at either end of either mode, fails."""
    path = Path(path)
    if not path.exists():
        raise DataError(path, "no parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("localparam"):
            continue
        match = PARAMETER.match(line.strip())
        if not match:
            raise DataError(path, f"line {number} does not read: {line.strip()}")
        kind, name, text = match.group(1), match.group(2), match.group(3).strip()
        if kind == "string":
            if not (len(text) >= 2 and text[0] == text[-1] == '"'):
                raise DataError(path, f"line {number}: {name} is not a string")
            values[name] = text[1:-1]
            continue
        try:
            values[name] = float(text)
        except ValueError:
            raise DataError(path, f"line {number}: {name} = {text} is not a number") from None
    wanted = ["CORNER", "TEMP_C", *INPUT_RULES]
    wanted += [parameter_name(name, mode, end) for mode in SUFFIX for end in blocks.END_NAMES
               for name in ["VDD", *(field[0] for field in FIELDS)]]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise DataError(path, f"no {', '.join(missing[:6])}" + (" and more" if len(missing) > 6 else ""))
    for mode in SUFFIX:
        low, high = (values[parameter_name("VDD", mode, end)] for end in blocks.END_NAMES)
        if not high > low:
            raise DataError(path, f"{mode} mode: the high supply end {high} V is not above the low one {low} V")
    return values


def share(values, mode, vdd):
    """Where vdd lies in the mode's supply range: 0 at the low end, 1 at the high end."""
    low, high = (values[parameter_name("VDD", mode, end)] for end in blocks.END_NAMES)
    return (vdd - low) / (high - low)


def at_supply(values, name, mode, vdd):
    """A parameter at vdd as model/brulat.sv reads it: a time through its
    reciprocal, every other parameter on a straight line between the ends."""
    low, high = (values[parameter_name(name, mode, end)] for end in blocks.END_NAMES)
    if name.startswith("T_"):
        return 1 / (1 / low + share(values, mode, vdd) * (1 / high - 1 / low))
    return low + share(values, mode, vdd) * (high - low)
