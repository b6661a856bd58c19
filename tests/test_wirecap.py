# ------------------------------------------------------------------------
# test_wirecap.py  interconnect spread and scaled wire capacitors
# ------------------------------------------------------------------------

import pytest

from brulat import wirecap
from brulat.spicedata import DataError
from support import CASES, ROOT, call

RULES = (CASES / "rcx_rules.txt").read_text()
CELLS = (CASES / "wire_cells.spice").read_text()


# ------------------------------------------------------------------------
# Rule files
# ------------------------------------------------------------------------

def test_rules_known_tables():
    tables = wirecap.parse_rules(RULES)
    assert set(tables) == {(1, "RESOVER 0"), (1, "OVER 0"),
                           (2, "OVER 1 UNDER 3"), (3, "RESOVER 1")}
    over = tables[(1, "OVER 0")]
    assert over.width == 0.17
    assert [row.spacing for row in over.rows] == [0.17, 0.34, 2.04]
    assert over.rows[1].coupling == 5e-05
    assert over.rows[1].ground == 1.5e-05
    assert tables[(2, "OVER 1 UNDER 3")].rows[1].ground == 8.90983e-05
    assert tables[(3, "RESOVER 1")].rows == ()


@pytest.mark.parametrize("old, new", [
    ("0.34 5e-05 1.5e-05 0.0342246", "0.34 5e-05 1.5e-05"),
    ("0.34 5e-05 1.5e-05 0.0342246", "0.34 5e-05 1.5e-O5 0.0342246"),
    ("0.34 5e-05 1.5e-05 0.0342246", "0.34 5e-05 nan 0.0342246"),
    ("DIST count 3 width 0.17", "DIST count 4 width 0.17"),
    ("DIST count 3 width 0.17", "DIST count 2 width 0.17"),
    ("LayerCount 3", "LayerCount 3 extra"),
    ("Metal 1 OVER 0\n", ""),
    ("Metal 3 RESOVER 1", "Metal 1 OVER 0"),
])
def test_rules_garbled_fail(old, new):
    assert old in RULES
    with pytest.raises(DataError):
        wirecap.parse_rules(RULES.replace(old, new, 1))


def test_rules_empty_fail():
    with pytest.raises(DataError):
        wirecap.parse_rules("Extraction Rules for OpenRCX\n")


# ------------------------------------------------------------------------
# Ratios and factors
# ------------------------------------------------------------------------

def table_text(metal, context, spacing, coupling, ground):
    return (f"Metal {metal} {context}\n"
            f"DIST count 2 width 0.14\n"
            f"{spacing:g} {coupling:g} {ground:g} 0.1\n"
            f"2 0 {ground * 2:g} 0.1\n"
            f"END DIST\n")


def kit(scales, special=None):
    """Rule files of every chosen table, each corner's values the nominal
    ones times its scale, and one ground entry moved on its own."""
    files = {}
    for corner, scale in scales.items():
        text = "Extraction Rules for OpenRCX\n"
        for choice in wirecap.CHOICES:
            ground = 1e-5 * scale
            if special and (choice.layer, choice.context) == special[0]:
                ground = 1e-5 * special[1][corner]
            text += table_text(choice.metal, choice.context,
                               choice.spacing[0], 1e-4 * scale, ground)
        files[corner] = wirecap.parse_rules(text, corner)
    return files


def test_factors_known_answer():
    rules = kit({"min": 0.9, "nom": 1.0, "max": 1.1},
                (("met1", "OVER 1 UNDER 3"),
                 {"min": 0.78, "nom": 1.0, "max": 1.33}))
    found = wirecap.ratios(rules)
    # a coupling and a ground entry at the drawn spacing, and the isolated
    # wire, for each of the ten tables
    assert len(found) == 30
    low, high, least, most = wirecap.factors(found)
    assert least == pytest.approx(0.78)
    assert most == pytest.approx(1.33)
    assert (low, high) == (pytest.approx(0.75), pytest.approx(1.35))


def test_factors_on_a_step_stay():
    rules = kit({"min": 0.8, "nom": 1.0, "max": 1.4})
    low, high, _, _ = wirecap.factors(wirecap.ratios(rules))
    assert (low, high) == (pytest.approx(0.8), pytest.approx(1.4))


def test_no_spread_fails():
    rules = kit({"min": 1.0, "nom": 1.0, "max": 1.0})
    with pytest.raises(DataError):
        wirecap.factors(wirecap.ratios(rules))


def test_missing_table_fails():
    rules = kit({"min": 0.9, "nom": 1.0, "max": 1.1})
    del rules["max"][(3, "OVER 2")]
    with pytest.raises(DataError):
        wirecap.ratios(rules)


def test_kit_factors():
    _, (low, high, least, most) = wirecap.spread()
    assert least == pytest.approx(0.786, abs=1e-3)
    assert most == pytest.approx(1.390, abs=1e-3)
    assert (low, high) == (pytest.approx(0.75), pytest.approx(1.40))


def test_command_prints_factors():
    result = call(wirecap.main, [])
    assert result.returncode == 0
    assert "wire_scale_low = 0.75" in result.stdout
    assert "wire_scale_high = 1.40" in result.stdout


def test_command_without_kit_fails(tmp_path):
    result = call(wirecap.main, [tmp_path])
    assert result.returncode == 1
    assert "can't read the rule file" in result.stderr


# ------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------

@pytest.mark.parametrize("text, farads", [
    ("12f", 12e-15), ("2.402e-17", 2.402e-17), ("0.5F", 0.5e-15),
    ("1.5meg", 1.5e6), ("3p", 3e-12), (".2u", 0.2e-6)])
def test_spice_values(text, farads):
    assert wirecap.spice_value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["12x", "f12", "1e", "", "12ff"])
def test_spice_values_garbled(text):
    with pytest.raises(ValueError):
        wirecap.spice_value(text)


def test_subcircuit_capacitors_scaled():
    scaled = wirecap.scale_capacitors(CELLS, 1.4, "cells",
                                      "brulat_column_edge")
    assert scaled.count == 3
    assert scaled.farads == pytest.approx(6e-15)
    lines = scaled.text.splitlines()
    assert "Cw0 rbl vss 2.8e-15" in lines
    assert "Cw1 rbl dout 4.9e-15" in lines
    assert "cw2 dout vdd 7e-16" in lines
    # the other subcircuit and the devices are left as they are
    assert "Cload dout vss 7f" in lines
    kept = [line for line in CELLS.splitlines() if not line.lower().startswith("cw")]
    assert kept == [line for line in lines if not line.lower().startswith("cw")]


def test_every_capacitor_scaled():
    scaled = wirecap.scale_capacitors(CELLS, 0.75)
    assert scaled.count == 4
    assert "Cload dout vss 5.25e-15" in scaled.text.splitlines()


def test_split_macro_wire_loads():
    scaled = wirecap.scale_capacitors(
        (ROOT / "benches" / "split_wireloads.inc").read_text(), 1.0)
    # 45 bitlines at 12 fF, 32 word lines at 9 fF, 4 spines at 12 fF and
    # 4 gated predecode lines at 3 fF
    assert scaled.count == 85
    assert scaled.farads == pytest.approx((45 * 12 + 32 * 9 + 4 * 12 + 4 * 3) * 1e-15)


def test_corner_wire_replaced_by_scale():
    scaled = wirecap.scale_capacitors("cw_rbl0 xdut.rbl0 0 {12f*wire}\n", 1.4)
    assert scaled.text.strip() == "cw_rbl0 xdut.rbl0 0 1.68e-14"


@pytest.mark.parametrize("old, new", [
    ("Cw1 rbl dout 3.5f", "Cw1 rbl dout 3.5f m=2"),
    ("Cw1 rbl dout 3.5f", "Cw1 rbl dout 3.5x"),
    ("Cw1 rbl dout 3.5f", "Cw1 rbl dout\n+ 3.5f"),
    ("Cw1 rbl dout 3.5f", "Cw1 rbl dout 0"),
    ("Cw1 rbl dout 3.5f", "Cw1 rbl dout {3.5f*wires}"),
    ("Cw1 rbl dout 3.5f", "Cw1 rbl dout {3.5f}"),
    (".ends brulat_column_edge", ""),
    (".subckt brulat_column_edge", ".subckt brulat_column_top"),
    (".subckt brulat_colio", ".subckt brulat_column_edge"),
])
def test_garbled_netlist_fails(old, new):
    assert old in CELLS
    with pytest.raises(DataError):
        wirecap.scale_capacitors(CELLS.replace(old, new, 1), 1.4, "cells",
                                 "brulat_column_edge")


def test_subcircuit_without_capacitors_fails():
    text = "\n".join(line for line in CELLS.splitlines()
                     if not line.lower().startswith("cw"))
    with pytest.raises(DataError):
        wirecap.scale_capacitors(text, 1.4, "cells", "brulat_column_edge")


@pytest.mark.parametrize("scale", [0, -1.0, float("nan"), float("inf")])
def test_bad_scale_fails(scale):
    with pytest.raises(DataError):
        wirecap.scale_capacitors(CELLS, scale)
