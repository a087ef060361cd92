# ----------------------------------------------------------------------------
# test_pd_spectrum.py    spectrum comparison of the two versions
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "datasheet" / "pd_spectrum.py"


def compare(single, pd, png):
    return subprocess.run([sys.executable, str(SCRIPT), "--single-threshold", "0.6",
                           "--pd-threshold", "0.6", str(single), str(pd), str(png)],
                          capture_output=True, text=True, timeout=60)


def figures(text):
    found = {}
    for line in text.splitlines():
        label, _, body = line.partition(": ")
        found[label] = {name: float(value) for name, value in re.findall(r"(\w+) = (\S+?)(?:,|$)", body)}
    return found


# the single-ended case has HD2 -60 and HD3 -70 dBc, the pair's difference
# HD2 -74.68 and HD3 -71.77 dBc
def test_known_spectra(tmp_path):
    result = compare(CASES / "sfdr_tone.dat", CASES / "pd_sfdr_tone.dat", tmp_path / "both.png")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["single-ended"]["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert printed["single-ended"]["hd3_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert printed["pseudo-differential"]["hd2_dbc"] == pytest.approx(-74.68, abs=0.05)
    assert printed["pseudo-differential"]["sfdr_db"] == pytest.approx(71.77, abs=0.05)
    assert (tmp_path / "both.png").stat().st_size > 0


@pytest.mark.parametrize("single, pd", [
    (CASES / "absent.dat", CASES / "pd_sfdr_tone.dat"),
    (CASES / "sfdr_tone.dat", CASES / "garbled.dat"),
])
def test_bad_record_fails(tmp_path, single, pd):
    result = compare(single, pd, tmp_path / "both.png")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not (tmp_path / "both.png").exists()
