# ------------------------------------------------------------------------
# test_faults.py  bad data files fail, planted faults apply
# ------------------------------------------------------------------------

import importlib
import os
import re
import shutil
import subprocess
import sys

import pytest

from support import CASES, ROOT, call
from test_access import read_waves, write_waves
from test_biterrors import dout_stream

TIMING = ["--vdd", "1.8", "--start", "20", "--period", "10"]
MODE = ["--mode", "fast"]
FIGURE = re.compile(r"^\s*\S+\s*=\s*\S+\s*$", re.MULTILINE)


# ------------------------------------------------------------------------
# Good inputs, one of which is spoilt
# ------------------------------------------------------------------------

def snm_inputs(folder):
    target = folder / "butterfly.dat"
    shutil.copy(CASES / "butterfly_pwl.dat", target)
    return ["brulat.snm", target], target


def margin_inputs_a(folder):
    shutil.copy(CASES / "write_a.dat", folder / "write_a.dat")
    shutil.copy(CASES / "write_b.dat", folder / "write_b.dat")
    target = folder / "write_a.dat"
    return ["brulat.writemargin", target, folder / "write_b.dat"], target


def margin_inputs_b(folder):
    shutil.copy(CASES / "write_a.dat", folder / "write_a.dat")
    shutil.copy(CASES / "write_b.dat", folder / "write_b.dat")
    target = folder / "write_b.dat"
    return ["brulat.writemargin", folder / "write_a.dat", target], target


def biterrors_inputs(folder):
    target = dout_stream(folder / "dout.dat")
    return ["brulat.biterrors", target, *TIMING, *MODE], target


def access_inputs(folder):
    target = write_waves(folder / "dout.dat", read_waves())
    return ["brulat.access", target, *TIMING, "--cycles", "3", "4"], target


COMMANDS = {
    "snm": snm_inputs,
    "writemargin_a": margin_inputs_a,
    "writemargin_b": margin_inputs_b,
    "biterrors": biterrors_inputs,
    "access": access_inputs,
}


def run(arguments):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m"] + [str(item) for item in arguments]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True,
                          text=True)


def call_module(arguments):
    main = importlib.import_module(arguments[0]).main
    return call(main, arguments[1:])


# ------------------------------------------------------------------------
# Spoilers
# ------------------------------------------------------------------------

def middle_row(lines):
    return len(lines) // 2


def spoil_missing(path):
    path.unlink()
    return "not found"


def spoil_empty(path):
    path.write_text("")
    return "empty"


def spoil_truncated(path):
    path.write_text(path.read_text()[:-9])
    return "truncated"


def spoil_garbled(path):
    lines = path.read_text().splitlines()
    row = middle_row(lines)
    fields = lines[row].split()
    fields[1] = fields[1][:4] + "#" + fields[1][5:]
    lines[row] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return "not a number"


def spoil_nan(path):
    lines = path.read_text().splitlines()
    row = middle_row(lines)
    fields = lines[row].split()
    fields[-1] = "nan"
    lines[row] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return "not a finite number"


def spoil_short_row(path):
    lines = path.read_text().splitlines()
    row = middle_row(lines)
    lines[row] = "  ".join(lines[row].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    return f"line {row + 1} holds"


def spoil_long_row(path):
    lines = path.read_text().splitlines()
    row = middle_row(lines)
    lines[row] += "  1.00000000e+00"
    path.write_text("\n".join(lines) + "\n")
    return f"line {row + 1} holds"


def spoil_header_only(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")
    return "0 data rows"


# every spoiler runs in-process, and the first five also as commands
SPOILERS = [spoil_missing, spoil_empty, spoil_truncated, spoil_garbled,
            spoil_short_row, spoil_long_row, spoil_nan, spoil_header_only]
COMMAND_SPOILERS = SPOILERS[:5]


def spoiler_ids(spoilers):
    return [spoiler.__name__.removeprefix("spoil_") for spoiler in spoilers]


def check_failure(result, target, fault):
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1
    assert str(target) in message
    assert fault in message


# ------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------

@pytest.mark.parametrize("command", COMMANDS)
def test_good_input_passes(tmp_path, command):
    arguments, _ = COMMANDS[command](tmp_path)
    result = call_module(arguments)
    assert result.returncode == 0, result.stderr
    assert FIGURE.search(result.stdout)


@pytest.mark.parametrize("spoiler", SPOILERS, ids=spoiler_ids(SPOILERS))
@pytest.mark.parametrize("command", COMMANDS)
def test_bad_file_fails(tmp_path, command, spoiler):
    arguments, target = COMMANDS[command](tmp_path)
    fault = spoiler(target)
    check_failure(call_module(arguments), target, fault)


@pytest.mark.parametrize("spoiler", COMMAND_SPOILERS,
                         ids=spoiler_ids(COMMAND_SPOILERS))
@pytest.mark.parametrize("command", ["snm", "writemargin_b", "biterrors",
                                     "access"])
def test_bad_file_fails_as_command(tmp_path, command, spoiler):
    arguments, target = COMMANDS[command](tmp_path)
    fault = spoiler(target)
    check_failure(run(arguments), target, fault)


@pytest.mark.parametrize("command", ["snm", "writemargin_a"])
def test_wrong_header_width(tmp_path, command):
    arguments, target = COMMANDS[command](tmp_path)
    lines = target.read_text().splitlines()
    lines = ["  ".join(line.split()[:2]) for line in lines]
    target.write_text("\n".join(lines) + "\n")
    result = call_module(arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "header names 2 columns" in result.stderr


# ------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------

FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_planted():
    assert FAULTS


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_fault_applies_and_says_so(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
