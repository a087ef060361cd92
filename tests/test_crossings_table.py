# ----------------------------------------------------------------------------
# test_crossings_table.py    crossing records into the RST table
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "crossings"
SCRIPT = ROOT / "crossings" / "table.py"
KNOWN  = ["loop.hot_low.txt", "trackbw.hot_low.txt", "sfdr.hot_amp.txt"]


def table(*runs, limits=CASES / "limits.toml"):
    arguments = [sys.executable, str(SCRIPT)]
    if limits is not None:
        arguments += ["--limits", str(limits)]
    arguments += [str(CASES / run) for run in runs]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=60)


# a miss, a met row and a run that failed, each with its own status
def test_known_table():
    result = table(*KNOWN)
    assert result.returncode == 0, result.stderr
    assert result.stdout == (CASES / "table.rst").read_text()


@pytest.mark.parametrize("run, message", [
    ("loop.absent.txt", "missing run"),
    ("settle.garbled.txt", "unreadable figure"),
    ("settle.unfinished.txt", "no exit status"),
])
def test_bad_record_fails(run, message):
    result = table(*KNOWN, run)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_project_rows_are_found():
    result = table(*KNOWN, limits=None)
    assert result.returncode == 0, result.stderr
