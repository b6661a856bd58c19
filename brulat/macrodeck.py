# ------------------------------------------------------------------------
# macrodeck.py  read bench decks on the transistor macro
# ------------------------------------------------------------------------

from pathlib import Path

from brulat.spicedata import DataError

ROOT = Path(__file__).resolve().parent.parent
DOUT = " ".join(f"v(dout{bit})" for bit in range(16))


def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise DataError(what, f"expected '{old}' once, found it "
                              f"{text.count(old)} times")
    return text.replace(old, new)


def macro_text(wireloads):
    """benches/macro.inc with its includes made absolute and its wire loads
    taken from the given file."""
    path = ROOT / "benches" / "macro.inc"
    macro = path.read_text()
    for cell in ("brulat.sp", "brulat_column.sp"):
        macro = replace_once(macro, f".include ../ip/{cell}", f".include {ROOT}/ip/{cell}", path)
    return replace_once(macro, ".include wireloads.inc", f".include {wireloads}", path)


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


def read_deck(title, header, netlist, wireloads, name, supply, supply_current=False):
    """A read bench's cycles on the macro, its DOUT written to dout.dat and,
    when asked, the supply current to supply.dat. The stimulus runs from the
    named supply parameter, and the run takes the read bench's own .tran
    and .option lines."""
    stimulus = (ROOT / "benches" / "stimulus" / f"{name}.inc").read_text()
    if supply != "vdd":
        stimulus = stimulus.replace("{vdd}", "{" + supply + "}")
    saves = f"{DOUT} i(vvdd)" if supply_current else DOUT
    writes = [f"wrdata dout.dat {DOUT}"] + (["wrdata supply.dat i(vvdd)"] if supply_current else [])
    return "\n".join([
        title, "",
        f".include {header}", f".include {netlist}", macro_text(wireloads),
        stimulus, "",
        *bench_options(name), bench_tran(name),
        f".save {saves}", "",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
        *writes, ".endc", ".end", ""])
