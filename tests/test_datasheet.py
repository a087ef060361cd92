# ----------------------------------------------------------------------------
# test_datasheet.py    datasheet tables and plots from run records
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"


def script(name, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "datasheet" / name), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


# ----------------------------------------------------------------------------
# SFDR against corner
# ----------------------------------------------------------------------------

def test_sfdr_corner_plot(tmp_path):
    picture = tmp_path / "corner.png"
    result = script("sfdr_corner.py", "--limit", 60, CASES / "values.csv", picture)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "sfdr tt = 65 dB", "sfdr ss_hot = 62.5 dB", "sfdr ss_cold = 63 dB",
        "sfdr ff_cold = 64 dB", "sfdr ff_hot = 63.5 dB"]
    assert png_size(picture) == (600, 400)


@pytest.mark.parametrize("values, message", [
    ("absent.csv", "cannot read"),
    ("values_no_sfdr.csv", "no sfdr row"),
    ("values_garbled.csv", "line 3: unreadable value"),
    ("values_short.csv", "line 3: 4 fields"),
])
def test_sfdr_corner_bad_values_fail(tmp_path, values, message):
    picture = tmp_path / "corner.png"
    result = script("sfdr_corner.py", CASES / values, picture)
    assert result.returncode != 0
    assert message in result.stderr
    assert not picture.exists()


# ----------------------------------------------------------------------------
# Offset over seeds
# ----------------------------------------------------------------------------

# offsets of 1, 2 and 4 mV: the sample sigma is 1.5275 mV, the population one
# 1.2472 mV; shifts of 310, 305 and 320 mV put the least in the middle
def test_offset_statistics(tmp_path):
    table = tmp_path / "offset.txt"
    result = script("cases.py", "--samples", 3, "--figure", "offset_mv:mV", "--figure", "shift_mv:mV",
                    "--output", table, CASES / "offset.log")
    assert result.returncode == 0, result.stderr
    text = table.read_text()
    offset, shift = text.split("offset_mv\n\n")[1].split("shift_mv\n\n")
    assert "Cases read: 3 of 3." in text
    assert "mean         2.3333 mV" in offset
    assert "sigma (n-1)  1.5275 mV" in offset
    assert "least        1.0000 mV" in offset
    assert "greatest     4.0000 mV" in offset
    assert "mean         311.6667 mV" in shift
    assert "sigma (n-1)  7.6376 mV" in shift
    assert "least        305.0000 mV" in shift
    assert "greatest     320.0000 mV" in shift
    assert "tt_sample_3  3     4.0000     320.0000" in text


def test_failed_seed_is_listed(tmp_path):
    table = tmp_path / "offset.txt"
    result = script("cases.py", "--samples", 3, "--figure", "offset_mv", "--output", table,
                    CASES / "offset_failed.log")
    assert result.returncode != 0
    assert "tt_sample_2 failed: error: vcm still moving" in result.stderr
    text = table.read_text()
    assert "Cases read: 2 of 3." in text
    assert "tt_sample_2  2     failed" in text


def test_every_case_without_samples(tmp_path):
    table = tmp_path / "level.txt"
    result = script("cases.py", "--figure", "vcm_v:V", "--output", table, CASES / "level" / "tt.log")
    assert result.returncode == 0, result.stderr
    assert "tt    none  0.5321" in table.read_text()


@pytest.mark.parametrize("record, samples, figure, message", [
    ("offset.log", 30, "offset_mv", "not 30"),
    ("absent.log", 3, "offset_mv", "missing run record"),
    ("offset.log", 3, "gain_db", "printed no gain_db"),
])
def test_offset_bad_record_fails(tmp_path, record, samples, figure, message):
    table = tmp_path / "offset.txt"
    result = script("cases.py", "--samples", samples, "--figure", figure, "--output", table,
                    CASES / record)
    assert result.returncode != 0
    assert message in (result.stderr + (table.read_text() if table.exists() else ""))


# ----------------------------------------------------------------------------
# Input current and SFDR against frequency
# ----------------------------------------------------------------------------

def test_iin_table(tmp_path):
    table = tmp_path / "iin.txt"
    result = script("iin_table.py", "--output", table,
                    CASES / "iin" / "tt.log", CASES / "level" / "tt.log")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in table.read_text().splitlines() if line.startswith("tt ")]
    assert rows == [["tt", "0.5321", "0.8377", "305.60", "1.250", "-0.8522", "-0.805", "-0.7657",
                     "0.6594", "0.6421", "0.6288"]]


def test_sfdr_frequency(tmp_path):
    table = tmp_path / "sfdr.txt"
    picture = tmp_path / "sfdr.png"
    result = script("sfdr_frequency.py", "--output", table, "--plot", picture,
                    CASES / "sfdr" / "bin5.log")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in table.read_text().splitlines() if line.startswith("tt ")]
    assert rows == [["tt", "5", "3.125", "70.12", "66.25", "-70.12", "-78.50", "0.9512"]]
    assert png_size(picture) == (600, 400)


@pytest.mark.parametrize("record, message", [
    ("bin7.log", "is not bin 7"),
    ("unfinished.log", "did not finish"),
])
def test_sfdr_frequency_bad_record_fails(tmp_path, record, message):
    table = tmp_path / "sfdr.txt"
    result = script("sfdr_frequency.py", "--output", table, CASES / "sfdr" / record)
    assert result.returncode != 0
    assert message in result.stderr
    assert not table.exists()
