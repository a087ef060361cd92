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


# signoff shortens a long figure list, so the rows' own lines are read
def test_rows_stand_in_for_a_short_list():
    result = table("pd_timing.hot_low.txt", limits=None)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("pd_timing")]
    assert [line[2:4] + line[-2:] for line in lines] == [
        ["bp_lead_ps", "110.9", "bp_lead", "met"],
        ["bp_return_ps", "35.3", "bp_return", "missed"],
    ]


def test_garbled_row_fails():
    result = table("pd_timing.garbled.txt", limits=None)
    assert result.returncode != 0
    assert "unreadable row bp_lead" in result.stderr
