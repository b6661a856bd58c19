# ------------------------------------------------------------------------
# inputtiming.py  input setup, hold and WCLK lead from DOUT
# ------------------------------------------------------------------------

from dataclasses import dataclass, field

from brulat.access import check_cycle, last_crossing
from brulat.biterrors import HIGH_LEVEL, LOW_LEVEL, SAMPLE
from brulat.sequence import BITS, LAUNCH_NS, MASK
from brulat.spicedata import DataError

# ------------------------------------------------------------------------
# Pass criteria
# ------------------------------------------------------------------------
# Every read returns its word at SAMPLE of the cycle, and a timed read also
# meets the datasheet's t_acc (T_ACC_NS in brulat/sequence.py).

# Searches stop once the last pass and the first fail are this close.
RESOLUTION_NS = 0.01

OLD = 0x5555
NEW = 0xAAAA


# ------------------------------------------------------------------------
# Cycle tables
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Cycle:
    read: int
    write: int | None = None
    data: int = 0
    address: int | None = None    # WA and DIN while WE is low


@dataclass(frozen=True)
class Read:
    cycle: int
    expect: int
    timed: bool = False           # access judged against t_acc


@dataclass(frozen=True)
class Figure:
    name: str
    kind: str                     # setup, hold or lead
    group: str                    # pin group moved: ra, wa, we, din or wclk
    cycle: int                    # step whose launch of the group is moved
    low: float                    # search range, ns
    high: float
    safe_high: bool               # True when the high end is the safe one
    reads: tuple
    about: str

    def launch(self, value, period):
        """Launch of the group after its step's RCLK edge, in ns."""
        if self.kind == "setup":
            return self.before(period) - value
        if self.kind == "hold":
            return value
        return period / 2 - value

    def normal(self, period):
        """The figure's own value at the normal launch."""
        if self.kind == "lead":
            return 0.0
        if self.kind == "setup":
            return self.before(period) - LAUNCH_NS
        return LAUNCH_NS

    def before(self, period):
        """The setup edge after the launching edge: RA is captured by the
        next RCLK rise, WA, WE and DIN by this cycle's WCLK rise."""
        return period if self.group == "ra" else period / 2


# Words 0 and 1 hold 0x0000 and 0xFFFF for the timed reads, so every DOUT
# bit changes there. Every written word holds OLD before NEW is written, and
# OLD differs from NEW in every bit.
SETUP_CYCLES = [
    Cycle(0, 0, 0x0000),
    Cycle(0, 1, MASK),
    Cycle(0, 3, OLD),
    Cycle(1, 4, OLD),
    Cycle(1, address=3, data=OLD),
    Cycle(0, 4, NEW),
    Cycle(1, 1, 0x0000),
    Cycle(4, 2, OLD),
    Cycle(3, 3, OLD),
    Cycle(3, 2, NEW),
    Cycle(2, 5, OLD),
    Cycle(3, 5, NEW),
    Cycle(5),
]

SETUP_FIGURES = [
    Figure("ra_setup", "setup", "ra", 2, -1.0, 1.0, True,
           (Read(2, 0x0000), Read(3, MASK, True)),
           "RA stable before RCLK rises"),
    Figure("we_setup", "setup", "we", 5, -1.0, 1.0, True,
           (Read(7, NEW), Read(8, OLD)),
           "WE high before WCLK rises"),
    Figure("wa_setup", "setup", "wa", 9, -1.0, 1.0, True,
           (Read(10, NEW), Read(11, OLD)),
           "WA stable before WCLK rises"),
    Figure("din_setup", "setup", "din", 11, -1.0, 1.0, True,
           (Read(12, NEW),),
           "DIN stable before WCLK rises"),
    Figure("wclk_lead", "lead", "wclk", 6, 0.0, 2.0, False,
           (Read(6, MASK, True),),
           "WCLK rising ahead of RCLK falling"),
]

HOLD_CYCLES = [
    Cycle(0, 0, 0x0000),
    Cycle(0, 1, MASK),
    Cycle(0, 2, OLD),
    Cycle(1, 3, OLD),
    Cycle(0, 4, OLD),
    Cycle(1, 1, 0x0000),
    Cycle(3, 4, NEW),
    Cycle(4, address=3, data=OLD),
    Cycle(3, 5, OLD),
    Cycle(3, 5, NEW),
    Cycle(5, address=3, data=OLD),
    Cycle(3, 2, NEW),
    Cycle(2, address=3, data=OLD),
    Cycle(3),
]

HOLD_FIGURES = [
    Figure("ra_hold", "hold", "ra", 3, -1.0, 1.0, True,
           (Read(2, 0x0000), Read(3, MASK, True), Read(4, 0x0000)),
           "RA held after RCLK rises"),
    Figure("we_hold", "hold", "we", 7, -1.0, 1.0, True,
           (Read(7, NEW), Read(8, OLD)),
           "WE held after WCLK falls"),
    Figure("din_hold", "hold", "din", 10, -1.0, 1.0, True,
           (Read(10, NEW), Read(11, OLD)),
           "DIN held after WCLK falls"),
    Figure("wa_hold", "hold", "wa", 12, -1.0, 1.0, True,
           (Read(12, NEW), Read(13, OLD)),
           "WA held after WCLK falls"),
    Figure("wclk_lead", "lead", "wclk", 5, 0.0, 2.0, False,
           (Read(5, MASK, True),),
           "WCLK rising ahead of RCLK falling"),
]

# RA of both directions: words 0 and 15 hold 0x0000 and 0xFFFF, so every
# RA bit and every DOUT bit moves in each timed read. A setup move is
# followed by a read of the same word, so that the next normal launch never
# comes before it.
RA_CYCLES = [
    Cycle(0, 0, 0x0000),
    Cycle(0, 15, MASK),
    Cycle(0),
    Cycle(15),
    Cycle(15),
    Cycle(0),
    Cycle(0),
    Cycle(15),
    Cycle(0),
    Cycle(15),
    Cycle(0),
    Cycle(15),
    Cycle(15),
]

RA_FIGURES = [
    Figure("ra_setup_rise", "setup", "ra", 2, -1.0, 1.0, True,
           (Read(2, 0x0000), Read(3, MASK, True), Read(4, MASK)),
           "RA bits rising, stable before RCLK rises"),
    Figure("ra_setup_fall", "setup", "ra", 4, -1.0, 1.0, True,
           (Read(4, MASK), Read(5, 0x0000, True), Read(6, 0x0000)),
           "RA bits falling, stable before RCLK rises"),
    Figure("ra_hold_fall", "hold", "ra", 7, -1.0, 1.0, True,
           (Read(6, 0x0000), Read(7, MASK, True), Read(8, 0x0000)),
           "RA held after RCLK rises, then falling"),
    Figure("ra_hold_rise", "hold", "ra", 10, -1.0, 1.0, True,
           (Read(9, MASK), Read(10, 0x0000, True), Read(11, MASK)),
           "RA held after RCLK rises, then rising"),
]

TABLES = {"setup": (SETUP_CYCLES, SETUP_FIGURES),
          "hold": (HOLD_CYCLES, HOLD_FIGURES),
          "ra": (RA_CYCLES, RA_FIGURES)}


# ------------------------------------------------------------------------
# Judging one run
# ------------------------------------------------------------------------

@dataclass
class Verdict:
    passed: bool
    faults: list = field(default_factory=list)
    access: dict = field(default_factory=dict)    # timed cycle to ns


def read_word(outputs, vdd, when):
    """DOUT at when as a word, with the bits that sit at neither level."""
    word = 0
    unsettled = []
    for bit in range(BITS):
        volts = outputs.sample(bit, when)
        if volts > HIGH_LEVEL * vdd:
            word |= 1 << bit
        elif volts >= LOW_LEVEL * vdd:
            unsettled.append(bit)
    return word, unsettled


def read_access(outputs, vdd, edge, period):
    """Latest last crossing of vdd/2 over the bits, less the edge, or None
    when a bit does not cross in the cycle."""
    latest = None
    for bit in range(BITS):
        moment = last_crossing(outputs.time, outputs.volts[bit], vdd / 2,
                               edge, edge + period)
        if moment is None:
            return None
        latest = moment if latest is None else max(latest, moment)
    return latest - edge


def judge(outputs, vdd, start_ns, period_ns, reads, t_acc_ns):
    """Every read must return its word, and a timed read must also have its
    latest DOUT bit cross VDD/2 for the last time no later than t_acc_ns
    after the edge.

    A run that does not cover a read, or a timed read with no t_acc, is an
    error, never a fail.
    """
    if t_acc_ns is None and any(read.timed for read in reads):
        raise DataError(outputs.path, "no t_acc is given for the timed reads")

    verdict = Verdict(True)
    period = period_ns * 1e-9
    for read in reads:
        edge = (start_ns + read.cycle * period_ns) * 1e-9
        check_cycle(outputs, edge, period)

        word, unsettled = read_word(outputs, vdd, edge + SAMPLE * period)
        if unsettled or word != read.expect:
            level = f", bits {unsettled} unsettled" if unsettled else ""
            verdict.faults.append(f"cycle {read.cycle} read 0x{word:04X}"
                                  f"{level}, expected 0x{read.expect:04X}")
            continue
        if not read.timed:
            continue

        access = read_access(outputs, vdd, edge, period)
        if access is None:
            verdict.faults.append(f"cycle {read.cycle} has a DOUT bit that "
                                  f"does not cross {vdd / 2:.4g} V")
            continue
        verdict.access[read.cycle] = access * 1e9
        if access * 1e9 > t_acc_ns:
            verdict.faults.append(f"cycle {read.cycle} access "
                                  f"{access * 1e9:.4f} ns over t_acc "
                                  f"{t_acc_ns:g} ns")
    verdict.passed = not verdict.faults
    return verdict


# ------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------

class Search:
    """Bisection of one figure on a grid of RESOLUTION_NS.

    The safe end must pass and the other end must fail before the range is
    split; a safe end that fails, or an unsafe end that passes, ends the
    search with no figure.
    """

    def __init__(self, figure):
        self.figure = figure
        self.steps = round((figure.high - figure.low) / RESOLUTION_NS)
        safe, unsafe = (self.steps, 0) if figure.safe_high else (0, self.steps)
        self.safe = safe
        self.unsafe = unsafe
        self.passing = None       # grid index of the last pass
        self.failing = None       # grid index of the first fail
        self.outcome = None       # found, passes_range, fails_safe_end
        self.history = []

    def value(self, index):
        return round(self.figure.low + index * RESOLUTION_NS, 6)

    @property
    def done(self):
        return self.outcome is not None

    def bounds(self):
        return [self.safe, self.unsafe]

    def probes(self, count):
        """Up to count grid points that split the open interval evenly."""
        if self.done:
            return []
        low, high = sorted((self.passing, self.failing))
        inside = high - low - 1
        if inside <= 0:
            return []
        count = min(count, inside)
        return sorted({low + round((high - low) * (k + 1) / (count + 1))
                       for k in range(count)})

    def record(self, index, passed, faults=()):
        self.history.append((self.value(index), passed, list(faults)))
        if index == self.safe and self.passing is None:
            if not passed:
                self.outcome = "fails_safe_end"
            self.passing = index
            self.update()
            return
        if index == self.unsafe and self.failing is None:
            if passed:
                self.outcome = "passes_range"
            self.failing = index
            self.update()
            return
        if self.done:
            return

        # every probe lies between the bounds, the search keeps the nearest
        if passed:
            if abs(index - self.failing) < abs(self.passing - self.failing):
                self.passing = index
        elif abs(index - self.passing) < abs(self.failing - self.passing):
            self.failing = index
        self.update()

    def update(self):
        if self.done or self.passing is None or self.failing is None:
            return
        if abs(self.passing - self.failing) <= 1:
            self.outcome = "found"

    def placeholder(self):
        """A value for decks run after this search has ended."""
        return self.value(self.passing if self.passing is not None
                          else self.safe)

    def summary(self):
        figure = self.figure
        result = {"name": figure.name, "about": figure.about,
                  "low_ns": figure.low, "high_ns": figure.high,
                  "outcome": self.outcome}
        if self.outcome == "found":
            result["last_pass_ns"] = self.value(self.passing)
            result["first_fail_ns"] = self.value(self.failing)
        elif self.outcome == "passes_range":
            result["last_pass_ns"] = self.value(self.unsafe)
        elif self.outcome == "fails_safe_end":
            result["safe_end_ns"] = self.value(self.safe)
        result["runs"] = [{"value_ns": value, "passed": passed,
                           "faults": faults}
                          for value, passed, faults in self.history]
        return result


def figure_value(search):
    """The datasheet figure, the least setup or hold, or the greatest
    lead, as a last pass; None when the search found none."""
    if search.outcome != "found":
        return None
    return search.value(search.passing)
