# ----------------------------------------------------------------------------
# test_datasheet_rows.py    datasheet row table from known values
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "datasheet" / "rows.py"


SOURCES = ["--source", "sfdr=extracted core", "--source", "settle=extracted core",
           "--source", "power=schematic", "--source", "model=model"]


def rows(values, limits="rows_limits.toml", sources=SOURCES):
    return subprocess.run([sys.executable, str(SCRIPT), "--title", "a test", *sources,
                           str(CASES / values), str(CASES / limits)],
                          capture_output=True, text=True, timeout=60)


def table(process):
    lines = [line.split() for line in process.stdout.splitlines()
             if line and not line.startswith(("=", "..", "Row"))]
    return {line[0]: line for line in lines}


# the least SFDR and the greatest settling error are the worst, in both orders
@pytest.mark.parametrize("values, sfdr", [("rows_values.csv", ["64.5", "62.25"]),
                                          ("rows_values_reversed.csv", ["62.25", "64.5"])])
def test_worst_and_margin(values, sfdr):
    process = rows(values)
    assert process.returncode == 0, process.stderr
    found = table(process)
    assert found["sfdr"][4:6] == sfdr
    assert found["sfdr"][6] == "+2.25"
    assert found["settling_mismatch"][4:6] == ["0.07", "(3)"]
    assert found["settling_mismatch"][6] == "+0.03"
    assert found["power"][5] == "+0.1"
    assert found["power"][6] == "schematic"
    assert found["sfdr"][7:] == ["extracted", "core"]
    assert "not measured" in " ".join(found["model_sfdr"])


@pytest.mark.parametrize("values, limits, message", [
    ("rows_values_garbled.csv", "rows_limits.toml", "unreadable value"),
    ("rows_absent.csv", "rows_limits.toml", "cannot read"),
    ("rows_values.csv", "rows_absent.toml", "cannot read"),
])
def test_bad_input_fails(values, limits, message):
    process = rows(values, limits)
    assert process.returncode != 0
    assert process.stdout == ""
    assert message in process.stderr


def test_bench_without_source_fails():
    process = rows("rows_values.csv", sources=SOURCES[:6])
    assert process.returncode != 0
    assert process.stdout == ""
    assert "no --source for bench model" in process.stderr
