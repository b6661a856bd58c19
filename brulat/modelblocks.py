# ------------------------------------------------------------------------
# modelblocks.py  block simulations behind the macro's model
# ------------------------------------------------------------------------

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brulat.macrodeck import bench_step
from brulat.spicedata import DataError
from brulat.wirecap import net_capacitance


# ------------------------------------------------------------------------
# Wire between the blocks
# ------------------------------------------------------------------------
# The blocks run from their own extractions, and each net that joins them
# carries its capacitance in the drawn macro's extraction, taken from the
# same cell netlist.
_LOADS = {}


def wire_load(netlist, net):
    """A capacitor value for a net between blocks, from the macro's extraction."""
    path = Path(netlist)
    if path not in _LOADS:
        try:
            text = path.read_text()
        except OSError as error:
            raise DataError(path, f"cannot read the cell netlist: {error.strerror}") from None
        _LOADS[path] = net_capacitance(text, "brulat", path)
    loads = _LOADS[path]
    if net not in loads:
        raise DataError(path, f"the macro's extraction has no capacitance on {net}")
    return f"{loads[net]:.3f}f"


ROOT = Path(__file__).resolve().parent.parent
EDGE_NS = 0.1
SOURCE_OHM = "1k"
START_NS = 10.0

NFET = "sky130_fd_pr__nfet_01v8"
READ_GATE = f"{NFET}  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88"
ACCESS_GATE = f"{NFET}  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42"

@dataclass(frozen=True)
class Mode:
    name: str
    period: float        # ns
    speed: int
    bench: str           # read bench whose cycles the model is compared on
    cap: float           # largest transient step of the comparison, ns
    ends: tuple          # supply range, V

    # The block runs and the model bench's transistor reads share one step,
    # the read bench's own or the cap where that is finer. read_fast's
    # 0.1 ns read a zero's access at ss, 1.62 V 58 ps (3%) late against
    # 0.02 ns, more than the 2% by which the model may be early.
    @property
    def step(self):
        return min(bench_step(self.bench), self.cap)


FAST = Mode("fast", 10.0, 1, "read_fast", 0.02, (1.62, 1.98))
LOW_POWER = Mode("lp", 40.0, 0, "read_lp", 0.05, (1.45, 1.65))
MODES = (FAST, LOW_POWER)
END_NAMES = ("low", "high")


# ------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------

class Wave:
    """A digital pin as PWL points, each change an edge centred on its time."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    def set(self, time, level, edge=EDGE_NS):
        if level == self.points[-1][1]:
            return self
        before = time - edge / 2
        if before < self.points[-1][0]:
            raise ValueError(f"edge at {time} ns overlaps the previous one")
        self.points += [(before, self.points[-1][1]), (time + edge / 2, level)]
        return self

    def pwl(self, high="{supply}"):
        return " ".join(f"{time:g}n {high if level else 0}" for time, level in self.points)


def clock(cycles, period, offset=0.0, invert=False):
    wave = Wave(1 if invert else 0)
    for cycle in range(cycles):
        rise = START_NS + cycle * period + offset
        wave.set(rise, 0 if invert else 1)
        wave.set(rise + period / 2, 1 if invert else 0)
    if invert:
        wave.set(START_NS + cycles * period + offset, 0)
    return wave


def source(name, node, wave, high="{supply}"):
    return [f"v{name}  {node}_src  0  pwl({wave.pwl(high)})",
            f"r{name}  {node}_src  {node}  {SOURCE_OHM}"]


def title(text, mode):
    return [f"Brulat model block: {text}, {'fast' if mode.speed else 'low-power'} mode", ""]


def head(header, netlist, supply):
    return [f".include {header}", f".include {netlist}", f".param supply={supply:.4f}", ""]


def tran(mode, stop):
    """The mode's step as the print step, and 2% under it as the largest
    step. With the two equal, ngspice stopped with its step too small where
    a source's edge or the end of the run fell on a whole number of steps
    (the clock block at ss and 0.02 ns, the output block at ss and 0.05 ns)."""
    return f".tran {mode.step:g}n {stop:g}n 0 {0.98 * mode.step:.4g}n"


def control(lines, data, vectors):
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *lines, f"wrdata {data} {' '.join(vectors)}", ".endc", ".end", ""]


# ------------------------------------------------------------------------
# Read clock path: timing block, address latch, decoder, word line
# ------------------------------------------------------------------------
# The sixteen column I/Os are probes on a supply of their own. Their RBL is
# set just after each edge of cycles 1 to 4, zero, one, zero, one, so that
# every DOUT leaves the old word as the real LAT_EN spine opens the latches
# on a settled RBL. Every latch flips in those cycles, as in a read that
# changes every bit, because the flipping latches load the spine: LAT_EN
# at tt, 1.62 V crossed half supply 7 to 10 ps later than with fifteen of
# them held. Column 15's DOUT is the one that is timed.
#
# Cycles 5 and 6 read word 15 with RA and the probes held, which gives the
# clock energy. RA then moves after edges 7, 8 and 9, so cycles 7 to 9 pay
# for one address bit each and cycles 8 to 10 read words 14, 15 and 14.
# The address cycles come after the flips, because the latches' coupling
# into the spine moves charge between the two supplies. Clocks stop low
# after cycle 10 and the last period gives the leakage, six periods after
# the last flip, because the probes' supply was still settling 20 ns after
# one.

CLOCK_CYCLES = 11
PROBE = 15
PROBE_ZEROS = (1, 3)
PROBE_CYCLES = (1, 2, 3, 4)
HELD_CYCLES = (5, 6)
ADDRESS_CYCLES = (7, 8, 9)
WORD_CYCLES = {14: 8, 15: 9}


def clock_path_deck(header, netlist, mode, supply):
    period = mode.period
    lines = title("read clock path into 16 column I/Os and two loaded word lines", mode)
    lines += head(header, netlist, supply)
    lines += ["vsupply  vdd  0  pwl(0 0 1n {supply})", ""]
    lines += source("rclk", "rclk", clock(CLOCK_CYCLES, period))
    lines += source("speed", "speed", Wave(mode.speed))
    address = Wave(1)
    for cycle, word in zip(ADDRESS_CYCLES, (14, 15, 14)):
        address.set(START_NS + cycle * period + 0.5, word & 1)
    lines += source("ra0", "ra0", address)
    lines += [f"vra{bit}  ra{bit}  0  {{supply}}" for bit in (1, 2, 3)]
    lines += ["", "xtiming   rclk speed rclk_d pre_b rwl_en_b lat_en vdd 0 brulat_timing",
              "xralatch  ra0 ra1 ra2 ra3 rclk rclk_d a0 a1 a2 a3 ab0 ab1 ab2 ab3 vdd 0 brulat_ralatch",
              "xrdec     a0 a1 a2 a3 ab0 ab1 ab2 ab3 rwl_en_b " + " ".join(f"rwl{row}" for row in range(16))
              + " vdd 0 brulat_rdec", ""]

    # spines and the column I/O probes, their RBL driven hard through
    # precharge, so that no read current reaches the supply measured here
    lines += [f"c{net}  {net}  0  {wire_load(netlist, net)}" for net in ("pre_b", "rwl_en_b", "lat_en")]
    probe = Wave(1)
    for cycle in PROBE_CYCLES:
        probe.set(START_NS + cycle * period + 0.1, 0 if cycle in PROBE_ZEROS else 1)
    lines += ["vprobe  vdd_probe  0  pwl(0 0 1n {supply})",
              f"vrbl_probe  rbl_probe  0  pwl({probe.pwl()})"]
    for column in range(16):
        lines.append(f"xio{column}  rbl_probe pre_b lat_en dout{column} vdd_probe 0 brulat_colio")
        lines.append(f"cdout{column}  dout{column}  0  10f")

    # word lines 14 and 15: wire and sixteen read-device gates
    for row in (14, 15):
        lines.append(f"cwire{row}  rwl{row}  0  {wire_load(netlist, f'rwl{row}')}")
        lines += [f"xgate{row}_{column}  0 rwl{row} 0 0  {READ_GATE}" for column in range(16)]

    stop = START_NS + CLOCK_CYCLES * period + period
    lines += ["", tran(mode, stop),
              f".save v(rclk) v(pre_b) v(rwl_en_b) v(rwl14) v(rwl15) v(lat_en) v(dout{PROBE}) i(vsupply) "
              "i(vprobe)"]
    lines += control(["run"], "clock.dat",
                     ["v(rclk)", "v(pre_b)", "v(rwl_en_b)", "v(rwl14)", "v(rwl15)", "v(lat_en)",
                      f"v(dout{PROBE})", "i(vsupply)", "i(vprobe)"])
    return "\n".join(lines)


# ------------------------------------------------------------------------
# Read current and latch trip, DC
# ------------------------------------------------------------------------
# The cell is held at a stored zero by its own write port, its read word
# line is high, and RBL is swept; the column I/O on the same RBL is
# transparent, so its held node gives the trip point.

def bitline_deck(header, netlist, mode, supply):
    lines = title("read current of one cell and the latch trip point", mode)
    lines += head(header, netlist, supply)
    lines += ["vsupply  vdd  0  {supply}", "vhigh  high  0  {supply}", "vrbl  rbl  0  {supply}", "",
              "xcell  0 high high rbl high vdd 0 brulat_bitcell",
              "xio    rbl high high dout vdd 0 brulat_colio",
              "cdout  dout  0  10f", "",
              ".dc vrbl 0 {supply} 0.002",
              ".save v(rbl) i(vrbl) v(xio.held)"]
    lines += control(["run"], "bitline.dat", ["i(vrbl)", "v(xio.held)"])
    return "\n".join(lines)


# ------------------------------------------------------------------------
# RBL capacitance, transient
# ------------------------------------------------------------------------
# A 10 uA sink pulls the precharged RBL of each column kind down with
# every word line low; C = I t / dV from VDD to the trip point.

SINK_UA = 10.0
SINK_ON_NS = 6.0


def rbl_cap_deck(header, netlist, mode, supply):
    words = " ".join(["0"] * 16)
    lines = title("RBL capacitance of the schematic column and the drawn edge column", mode)
    lines += head(header, netlist, supply)
    lines += [f".include {ROOT}/ip/brulat_column.sp", ""]
    lines += ["vsupply  vdd  0  pwl(0 0 1n {supply})", "vhigh  high  0  pwl(0 0 1n {supply})", ""]
    lines += source("pre", "pre_b", Wave(0).set(SINK_ON_NS - 1.0, 1))
    lines += source("lat", "lat_en", Wave(0).set(SINK_ON_NS - 1.0, 1))
    lines += ["", f"xcol   high high rbl_col {words} {words} pre_b lat_en dout_col vdd 0 brulat_column",
              f"xedge  high high rbl_edge {words} {words} pre_b lat_en dout_edge vdd 0 brulat_column_edge",
              f"cwire  rbl_col  0  {wire_load(netlist, 'rbl0')}", "cdcol  dout_col  0  10f", "cdedge  dout_edge  0  10f",
              ""]
    ramp = f"pwl(0 0 {SINK_ON_NS}n 0 {SINK_ON_NS + 0.01}n {SINK_UA}u)"
    lines += [f"isinkcol   rbl_col   0  {ramp}", f"isinkedge  rbl_edge  0  {ramp}", "",
              f".tran 0.02n {SINK_ON_NS + 8.0:g}n", ".save v(rbl_col) v(rbl_edge)"]
    lines += control(["run"], "rblcap.dat", ["v(rbl_col)", "v(rbl_edge)"])
    return "\n".join(lines)


# ------------------------------------------------------------------------
# Output stage: reads of the drawn column through its latch
# ------------------------------------------------------------------------
# Word 15 is written to zeros and word 14 to ones through the write port,
# and the columns then read OUTPUT_READS. A schematic column with its RBL
# wire estimate reads beside the drawn one, because the drawn column's
# extracted I/O is the slower and the schematic one the faster; the
# schematic column has a supply of its own, so the energy is the drawn
# column's alone. The word line driver is the decoder's, with the gates of
# the other fourteen columns. PRE_B and LAT_EN come straight into the
# columns' ports, so every time is taken at the spine. LAT_EN rises with
# the spine's own edge, as the clock path block measured it.
#
# The settled run opens the latch in the late cycles once RBL has settled,
# which gives the energy of a read and the word line's delay from its
# select. The cycles from LATE_CYCLES on open the latch before the word
# line, which times it from RBL at the trip.
#
# The timed run opens the latch in the late cycles as the macro does, a
# gap after the word line crosses half supply, while the RBL of a zero
# read is still falling. The gap is the clock path block's LAT_EN less its
# word line, both from PRE_B.

OUTPUT_READS = (15, 15, 14, 14, 15, 14, 15, 14, 15)
LATE_CYCLES = 7
PRE_NS = 0.2             # PRE_B rises after the edge
EARLY_LATCH_NS = 0.3     # LAT_EN rises after the edge in the early cycles
WORD_SHARE = 0.2         # word line select, share of the half period
LATE_SHARE = 0.6         # LAT_EN in the late cycles, share of the half period


def output_times(mode, cycle, opens=None):
    """Edge, PRE_B, word line select and LAT_EN rise of one cycle, ns.
    opens gives, for each word, the late cycles' LAT_EN after the select."""
    rise = START_NS + cycle * mode.period
    half = mode.period / 2
    select = rise + WORD_SHARE * half
    if cycle >= LATE_CYCLES:
        latch = rise + EARLY_LATCH_NS
    elif opens is None:
        latch = rise + LATE_SHARE * half
    else:
        latch = select + opens[OUTPUT_READS[cycle]]
    return rise, rise + PRE_NS, select, latch


def output_deck(header, netlist, mode, supply, latch_edge, opens=None, data="output.dat"):
    """latch_edge is the spine's LAT_EN rise from 10 to 90% of the supply,
    ns; the source's ramp runs the whole swing, so it takes 1/0.8 of it."""
    half = mode.period / 2
    pre = Wave(0)
    lat = Wave(0)
    rwl = {14: Wave(0), 15: Wave(0)}
    for cycle, word in enumerate(OUTPUT_READS):
        rise, pre_rise, select, latch = output_times(mode, cycle, opens)
        pre.set(pre_rise, 1)
        lat.set(latch, 1, edge=latch_edge / 0.8)
        rwl[word].set(select, 1)
        lat.set(rise + half, 0)
        rwl[word].set(rise + half + 0.1, 0)
        pre.set(rise + half + 0.6, 0)

    write = Wave(0).set(2.0, 1).set(4.0, 0)
    first = Wave(0).set(5.0, 1).set(7.0, 0)
    rows_r = [f"rwl{row}" if row in (14, 15) else "0" for row in range(16)]
    rows_w = ["wwl14" if row == 14 else "wwl15" if row == 15 else "0" for row in range(16)]

    kind = "settled" if opens is None else "timed"
    lines = title(f"reads of the drawn and a schematic column through their output latches, {kind}", mode)
    lines += head(header, netlist, supply)
    # The word-line driver is the read decoder's own; the decoder's schematic
    # definition yields to its extraction in the cell netlist above.
    lines += [f".include {ROOT}/ip/brulat_column.sp", f".include {ROOT}/ip/brulat_gates.sp",
              f".include {ROOT}/ip/brulat_rdec.sp", ""]
    lines += ["vsupply  vdd  0  pwl(0 0 1n {supply})", "vcolumn  vdd_col  0  pwl(0 0 1n {supply})",
              "vdrive  vdrive  0  pwl(0 0 1n {supply})", ""]
    lines += source("pre", "pre_b", pre) + source("lat", "lat_en", lat)
    lines += source("wwl15", "wwl15", write) + source("wwl14", "wwl14", first)
    lines += source("wbl", "wbl", Wave(0).set(4.5, 1))
    lines += source("wblb", "wblb", Wave(1).set(4.5, 0).set(7.5, 1))
    for row in (14, 15):
        lines += source(f"sel{row}", f"sel{row}", rwl[row], high="{supply}")
        lines += [f"xinv{row}  sel{row} sel{row}_b vdrive 0 brulat_inv1",
                  f"xdrv{row}  sel{row}_b rwl{row} vdrive 0 brulat_rdec_drive",
                  f"cwire{row}  rwl{row}  0  {wire_load(netlist, f'rwl{row}')}"]
        lines += [f"xgate{row}_{column}  0 rwl{row} 0 0  {READ_GATE}" for column in range(14)]
    lines += ["", f"xedge  wbl wblb rbl {' '.join(rows_r)} {' '.join(rows_w)} pre_b lat_en dout vdd 0 "
              "brulat_column_edge", "cdout  dout  0  10f",
              f"xcol  wbl wblb rbl_col {' '.join(rows_r)} {' '.join(rows_w)} pre_b lat_en dout_col vdd_col 0 "
              "brulat_column", f"cwire  rbl_col  0  {wire_load(netlist, 'rbl0')}", "cdcol  dout_col  0  10f", ""]
    stop = START_NS + len(OUTPUT_READS) * mode.period
    saved = ["v(rbl)", "v(dout)", "v(rbl_col)", "v(dout_col)", "v(lat_en)", "v(rwl14)", "v(rwl15)",
             "i(vsupply)"]
    lines += [tran(mode, stop), f".save {' '.join(saved)}"]
    lines += control(["run"], data, saved)
    return "\n".join(lines)


# ------------------------------------------------------------------------
# Write path: decoder, word lines and the sixteen drivers
# ------------------------------------------------------------------------
# WCLK is the complement of a 50% RCLK, so a cycle holds a WCLK fall and a
# rise, except cycle 0, whose WCLK starts low. Cycles 1 and 2 run with WE
# low and DIN rising and falling, which the closed driver latches keep from
# every bitline. WE rises in cycle 3, cycles 4 and 5 write word 15 with
# unchanged data, so no bitline moves, and 6 to 8 flip every DIN bit, so
# each raises 16 bitlines. The clock then stops low for the leakage.

WRITE_CYCLES = 9
IDLE_CYCLES = (1, 2)
SAME_CYCLES = (4, 5)
FLIP_CYCLES = (6, 7, 8)


def write_path_deck(header, netlist, mode, supply):
    period = mode.period
    wclk = clock(WRITE_CYCLES, period, offset=period / 2)
    enable = Wave(0).set(START_NS + 3 * period + 0.5, 1)
    data = Wave(0)
    moves = list(IDLE_CYCLES) + list(FLIP_CYCLES)
    for index, cycle in enumerate(moves):
        data.set(START_NS + cycle * period + 0.5, 1 - index % 2)

    lines = title("write decoder, word lines and write drivers", mode)
    lines += head(header, netlist, supply)
    lines += ["vsupply  vdd  0  pwl(0 0 1n {supply})", ""]
    lines += source("wclk", "wclk", wclk) + source("we", "we", enable) + source("din", "din", data)
    lines += [f"vwa{bit}  wa{bit}  0  {{supply}}" for bit in range(4)]
    lines += ["", "xwdec  wa0 wa1 wa2 wa3 we wclk " + " ".join(f"wwl{row}" for row in range(16))
              + " vdd 0 brulat_wdec"]
    for column in range(16):
        lines.append(f"xwdrv{column}  din we wbl{column} wblb{column} vdd 0 brulat_wdrv")
        for line in ("wbl", "wblb"):
            lines.append(f"c{line}{column}  {line}{column}  0  {wire_load(netlist, f'{line}{column}')}")
            lines += [f"xj{line}{column}_{row}  {line}{column} 0 0 0  {ACCESS_GATE}" for row in range(16)]
    lines += [f"cwire15  wwl15  0  {wire_load(netlist, 'wwl15')}"]
    lines += [f"xgate15_{index}  0 wwl15 0 0  {ACCESS_GATE}" for index in range(32)]
    stop = START_NS + WRITE_CYCLES * period + period
    lines += ["", tran(mode, stop), ".save v(wclk) v(wwl15) i(vsupply)"]
    lines += control(["run"], "write.dat", ["v(wclk)", "v(wwl15)", "i(vsupply)"])
    return "\n".join(lines)


# ------------------------------------------------------------------------
# Cell leakage, DC
# ------------------------------------------------------------------------
# One cell holding a zero, word lines low, every bitline high: the state
# of the standby bench.

def leakage_deck(header, netlist, mode, supply):
    lines = title("leakage of one cell holding a zero", mode)
    lines += head(header, netlist, supply)
    lines += ["vsupply  vdd  0  {supply}", "vbl  bl  0  {supply}", "vwwl  wwl  0  0",
              "xcell  bl bl wwl bl 0 vdd 0 brulat_bitcell",
              ".nodeset v(xcell.q)=0 v(xcell.qb)={supply}",
              ".op"]
    lines += ["", ".control", "set num_threads=1", "run",
              "let cell_leakage = -i(vsupply) - i(vbl)", "print cell_leakage", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------

def simulate(folder, name, text, timeout=900):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=timeout,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        raise DataError(deck, f"ngspice exit status {result.returncode}, see {log.name}")
    text = log.read_text(errors="replace")
    for word in ("Error", "error:", "singular matrix", "Timestep too small"):
        if word in text:
            raise DataError(log, f"ngspice reports '{word}'")
    return folder


# ------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------

def crossing(time, volts, level, rising, begin, end=None):
    """First crossing of level in the given direction within [begin, end)."""
    above = volts > level
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    for at in index:
        share = (level - volts[at]) / (volts[at + 1] - volts[at])
        moment = time[at] + share * (time[at + 1] - time[at])
        if moment >= begin and (end is None or moment < end):
            return float(moment)
    return None


def must(value, what, path):
    if value is None:
        raise DataError(path, f"no {what}")
    return value


def energy_pj(time, current, supply, begin, end):
    """Energy drawn from the supply between two times, in pJ."""
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 3:
        raise DataError("energy", f"fewer than three points in {begin:g} to {end:g} s")
    # The window's ends fall inside clock edges, so the integral is read at
    # the ends themselves instead of at the nearest points within.
    power = -current * supply
    total = np.concatenate(([0.0], np.cumsum((power[1:] + power[:-1]) / 2 * np.diff(time))))
    return float((np.interp(end, time, total) - np.interp(begin, time, total)) * 1e12)


def mean_current_ua(time, current, begin, end):
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 3:
        raise DataError("leakage", f"fewer than three points in {begin:g} to {end:g} s")
    return float(-np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * 1e6)
