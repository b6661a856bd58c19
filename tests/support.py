# ------------------------------------------------------------------------
# support.py  shared helpers of the measurement tests
# ------------------------------------------------------------------------

import io
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def call(main, arguments):
    """Run a command's main in this process and keep what it printed."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with redirect_stdout(stdout), redirect_stderr(stderr):
        code = main([str(item) for item in arguments])
    return SimpleNamespace(returncode=code, stdout=stdout.getvalue(),
                           stderr=stderr.getvalue())
