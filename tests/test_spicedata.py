# ------------------------------------------------------------------------
# test_spicedata.py  reader of wrdata tables
# ------------------------------------------------------------------------

import numpy as np
import pytest

from brulat.spicedata import DataError, bare_name, read_table, write_table

GOOD = (" time            v(a)            v(b)\n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00\n"
        " 2.00000000e-13  3.60000000e-04  7.19856029e-08\n"
        " 5.00000000e-13  9.00000000e-04  1.80000000e-07\n")


def table_from(tmp_path, text, name="table.dat"):
    path = tmp_path / name
    path.write_text(text)
    return read_table(path)


def fault_of(tmp_path, text):
    with pytest.raises(DataError) as caught:
        table_from(tmp_path, text)
    return caught.value.fault


# ------------------------------------------------------------------------
# Good tables
# ------------------------------------------------------------------------

def test_reads_names_and_values(tmp_path):
    table = table_from(tmp_path, GOOD)
    assert table.names == ["time", "v(a)", "v(b)"]
    assert table.rows == 3
    assert table.column(1)[1] == pytest.approx(3.6e-4)
    assert table.column(0)[2] == pytest.approx(5e-13)


def test_writer_round_trip(tmp_path):
    path = tmp_path / "round.dat"
    time = np.array([0.0, 1e-10, 2.5e-10])
    volts = np.array([-0.0125, 0.9, 1.8])
    write_table(path, ["time", "v(x)"], [time, volts])
    table = read_table(path)
    assert table.names == ["time", "v(x)"]
    assert np.allclose(table.column(1), volts, rtol=1e-8)


def test_bare_name():
    assert bare_name("V(DOUT3)") == "dout3"
    assert bare_name("dout3") == "dout3"
    assert bare_name("i(vdd)") == "i(vdd)"


# ------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(DataError) as caught:
        read_table(tmp_path / "absent.dat")
    assert "not found" in caught.value.fault
    assert "absent.dat" in str(caught.value)


def test_empty_file(tmp_path):
    assert "empty" in fault_of(tmp_path, "")
    assert "empty" in fault_of(tmp_path, "\n  \n")


def test_header_only(tmp_path):
    assert "0 data rows" in fault_of(tmp_path, GOOD.splitlines(True)[0])


def test_last_line_cut_short(tmp_path):
    assert "truncated" in fault_of(tmp_path, GOOD[:-20])
    assert "truncated" in fault_of(tmp_path, GOOD[:-1])


def test_short_row(tmp_path):
    lines = GOOD.splitlines(True)
    lines[2] = " 2.00000000e-13  3.60000000e-04\n"
    assert "line 3 holds 2 values" in fault_of(tmp_path, "".join(lines))


def test_long_row(tmp_path):
    lines = GOOD.splitlines(True)
    lines[3] = lines[3].rstrip("\n") + " 1.0e+00\n"
    assert "last line holds 4 values" in fault_of(tmp_path, "".join(lines))


def test_garbled_value(tmp_path):
    garbled = GOOD.replace("3.60000000e-04", "3.6000#000e-04")
    fault = fault_of(tmp_path, garbled)
    assert "line 3, column 'v(a)'" in fault
    assert "not a number" in fault


@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_non_finite_value(tmp_path, word):
    fault = fault_of(tmp_path, GOOD.replace("7.19856029e-08", word))
    assert "line 3, column 'v(b)'" in fault
    assert "not a finite number" in fault


def test_blank_line_inside(tmp_path):
    lines = GOOD.splitlines(True)
    lines.insert(2, "\n")
    assert "line 3 is blank" in fault_of(tmp_path, "".join(lines))


def test_missing_header(tmp_path):
    rows_only = "".join(GOOD.splitlines(True)[1:])
    assert "no header" in fault_of(tmp_path, rows_only)


def test_repeated_column(tmp_path):
    assert "twice" in fault_of(tmp_path, GOOD.replace("v(b)", "V(A)"))


def test_binary_garbage(tmp_path):
    path = tmp_path / "binary.dat"
    path.write_bytes(GOOD.encode() + b"\xff\xfe\x00\n")
    with pytest.raises(DataError) as caught:
        read_table(path)
    assert "garbled" in caught.value.fault
