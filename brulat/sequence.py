# ------------------------------------------------------------------------
# sequence.py  array test sequence and its expected reads
# ------------------------------------------------------------------------

from dataclasses import dataclass

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1

# Cycles 0 to 47 are the checkerboard sequence that bit_errors counts.
MAIN_CYCLES = 48

# Same-address cycles that follow it, counted apart as same_address_errors.
# The write of cycle 49 turns ones into zeros in the word that the same
# cycle reads, with WCLK rising early, to catch a read that returns new data.
SAME_ADDRESS_WORD = 5
WCLK_LEAD_NS = 0.2

# RA, WA, WE and DIN change this long after the RCLK rising edge, as from a
# system flop.
LAUNCH_NS = 0.5

# The datasheet's t_acc by mode, RCLK pin rising to the last DOUT bit's last
# crossing of VDD/2. The RA searches and the RA window cycles judge reads
# against it.
T_ACC_NS = {"fast": 2.0, "lp": 3.61}

# RA window cycles that close the sequence, counted apart as
# ra_window_errors. Words 5 and 10 take data held by no other word, and
# each is read once with RA arriving from the other address the window's
# setup before the edge and leaving for it the window's hold after, so every
# RA bit is taken rising and falling at both ends of the window.
WINDOW_SETUP_NS = 0.15
WINDOW_HOLD_NS = 0.10
WINDOW_WORDS = (5, 10)
WINDOW_DATA = {5: 0x0FF0, 10: 0xF00F}


@dataclass(frozen=True)
class Cycle:
    index: int
    read: int | None             # word read, None when the read is not checked
    expect: int | None
    write: int | None            # word written, None when WE is low
    data: int
    wclk_lead: bool = False      # WCLK rises WCLK_LEAD_NS early
    same_address: bool = False   # counted in same_address_errors
    ra_window: bool = False      # counted in ra_window_errors
    ra_setup: float | None = None    # next RA this long before the next edge
    ra_hold: float | None = None     # next RA this long after this edge


def checkerboard(word):
    return 0x5555 if word % 2 == 0 else 0xAAAA


def inverse(value):
    return ~value & MASK


def main_sequence():
    cycles = [Cycle(0, None, None, 0, checkerboard(0))]

    # reads of the word just written, writes of the checkerboard
    for k in range(1, 16):
        cycles.append(Cycle(k, k - 1, checkerboard(k - 1), k, checkerboard(k)))

    # each word read while its lower neighbour takes the inverse
    for k in range(16, 32):
        j = k - 16
        write = j - 1 if j > 0 else None
        data = inverse(checkerboard(j - 1)) if j > 0 else 0
        cycles.append(Cycle(k, j, checkerboard(j), write, data))

    # inverse read back, word 15 inverted at the first cycle
    for k in range(32, 48):
        j = k - 32
        write = 15 if k == 32 else None
        data = inverse(checkerboard(15)) if k == 32 else 0
        cycles.append(Cycle(k, j, inverse(checkerboard(j)), write, data))
    return cycles


def same_address_sequence():
    word = SAME_ADDRESS_WORD
    return [
        Cycle(48, 4, inverse(checkerboard(4)), word, MASK, same_address=True),
        Cycle(49, word, MASK, word, 0x0000, wclk_lead=True, same_address=True),
        Cycle(50, word, 0x0000, word, MASK, wclk_lead=True, same_address=True),
        Cycle(51, word, MASK, None, 0, same_address=True),
    ]


def window_sequence():
    low, high = WINDOW_WORDS
    setup, hold = WINDOW_SETUP_NS, WINDOW_HOLD_NS
    return [
        Cycle(52, high, inverse(checkerboard(high)), low, WINDOW_DATA[low],
              ra_window=True, ra_setup=setup),
        Cycle(53, low, WINDOW_DATA[low], high, WINDOW_DATA[high],
              ra_window=True, ra_hold=hold),
        Cycle(54, high, WINDOW_DATA[high], None, 0, ra_window=True),
        Cycle(55, low, WINDOW_DATA[low], None, 0, ra_window=True,
              ra_setup=setup),
        Cycle(56, high, WINDOW_DATA[high], None, 0, ra_window=True,
              ra_hold=hold),
        Cycle(57, low, WINDOW_DATA[low], None, 0, ra_window=True),
    ]


def array_sequence():
    return main_sequence() + same_address_sequence() + window_sequence()


# ------------------------------------------------------------------------
# Read benches
# ------------------------------------------------------------------------
# Word 15 holds zeros and word 14 ones, written in cycles 0 and 1. Cycles 5
# and 7 read again the word that DOUT holds, the others change every bit.
READ_WORDS = (15, 14, 15, 14, 15, 15, 14, 14)
READ_WRITES = {0: (15, 0x0000), 1: (14, MASK)}


def read_sequence():
    """The read benches' cycles; the first two read words not yet written."""
    written = {}
    cycles = []
    for index, word in enumerate(READ_WORDS):
        expect = written.get(word)
        write, data = READ_WRITES.get(index, (None, 0))
        cycles.append(Cycle(index, word if expect is not None else None, expect, write, data))
        if write is not None:
            written[write] = data
    return cycles


def checked_bits(cycles):
    return sum(BITS for cycle in cycles if cycle.read is not None)
