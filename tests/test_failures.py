# ----------------------------------------------------------------------------
# test_failures.py    broken records must stop every entry point
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"

ENTRIES = {
    "sfdr":    [],
    "trackbw": ["--tones", "20e6,60e6,100e6,160e6,200e6,260e6,300e6,360e6,400e6,500e6",
                "--window", "50e-9"],
    "settle":  ["--steps", "34e-9,134e-9,234e-9,334e-9"],
}

BROKEN = [
    ("absent.dat",      "No such file"),
    ("garbled.dat",     "line 17"),
    ("mismatched.dat",  "time columns"),
    ("nan.dat",         "NaN"),
    ("header_only.dat", "too short"),
]

SHORT = {
    "sfdr":    ("sfdr_short.dat",    "fewer than 128"),
    "trackbw": ("trackbw_short.dat", "shorter than the window"),
    "settle":  ("settle_short.dat",  "fewer than three"),
}

CASES_TO_RUN = [(entry, case, message) for entry in ENTRIES for case, message in BROKEN]
CASES_TO_RUN += [(entry, *SHORT[entry]) for entry in ENTRIES]


@pytest.mark.parametrize("entry, case, message", CASES_TO_RUN)
def test_broken_record_fails(run_measure, entry, case, message):
    result = run_measure(entry, *ENTRIES[entry], case, folder=CASES)
    assert result.returncode != 0
    assert result.figures == {}
    assert result.stdout.strip() == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
