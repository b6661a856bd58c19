# ------------------------------------------------------------------------
# macrodeck.py  read bench decks on the transistor macro
# ------------------------------------------------------------------------

import re
from pathlib import Path

from brulat.spicedata import DataError

ROOT = Path(__file__).resolve().parent.parent
DOUT = " ".join(f"v(dout{bit})" for bit in range(16))


def macro_text():
    """benches/macro.inc, the macro's instance and its DOUT loads."""
    return (ROOT / "benches" / "macro.inc").read_text()


def bench_tran(name):
    """The .tran line of the read bench benches/NAME.sp, so that a copy of
    its cycles runs to the same end with the same step cap."""
    path = ROOT / "benches" / f"{name}.sp"
    lines = [line.strip() for line in path.read_text().splitlines()
             if line.strip().lower().startswith(".tran")]
    if len(lines) != 1:
        raise DataError(path, f"expected one .tran line, found {len(lines)}")
    return lines[0]


def bench_options(name):
    """The .option lines of the read bench benches/NAME.sp, which set its
    error control beside the step cap."""
    path = ROOT / "benches" / f"{name}.sp"
    return [line.strip() for line in path.read_text().splitlines()
            if line.strip().lower().startswith(".option")]


TIME = re.compile(r"^([-+0-9.eE]+)([fpnum]?)s?$")
SCALE_NS = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6, "": 1e9}


def bench_step(name):
    """Largest transient step of the read bench benches/NAME.sp in ns: the
    fourth value of its .tran line, or the first where it gives none."""
    words = bench_tran(name).split()[1:]
    text = words[3] if len(words) > 3 else words[0]
    match = TIME.match(text.lower())
    try:
        return float(match.group(1)) * SCALE_NS[match.group(2)]
    except (AttributeError, ValueError):
        raise DataError(ROOT / "benches" / f"{name}.sp", f"step '{text}' of the .tran line is not a time") from None


def capped_tran(name, largest_step):
    """The read bench's .tran line with its largest step no longer than
    largest_step ns."""
    words = bench_tran(name).split()
    if largest_step >= bench_step(name):
        return " ".join(words)
    return " ".join([*words[:3], words[3] if len(words) > 3 else "0", f"{largest_step:g}n"])


def read_deck(title, header, netlist, name, supply, supply_current=False, largest_step=None):
    """A read bench's cycles on the macro, its DOUT written to dout.dat and,
    when asked, the supply current to supply.dat. The stimulus runs from the
    named supply parameter, or from a level in volts when supply is a
    number, and the run takes the read bench's own .tran line, its largest
    step capped at largest_step ns when given, and its .option lines."""
    stimulus = (ROOT / "benches" / "stimulus" / f"{name}.inc").read_text()
    level = []
    if not isinstance(supply, str):
        level = [f".param read_supply={float(supply):.4f}"]
        supply = "read_supply"
    if supply != "vdd":
        stimulus = stimulus.replace("{vdd}", "{" + supply + "}")
    saves = f"{DOUT} i(vvdd)" if supply_current else DOUT
    writes = [f"wrdata dout.dat {DOUT}"] + (["wrdata supply.dat i(vvdd)"] if supply_current else [])
    return "\n".join([
        title, "",
        f".include {header}", f".include {netlist}", *level, macro_text(),
        stimulus, "",
        *bench_options(name),
        bench_tran(name) if largest_step is None else capped_tran(name, largest_step),
        f".save {saves}", "",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
        *writes, ".endc", ".end", ""])
