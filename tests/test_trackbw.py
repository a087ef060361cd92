# ----------------------------------------------------------------------------
# test_trackbw.py    bandwidth of a known first-order response
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure.trackbw import relative_gain
from measure.waveform import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
TONES = "20e6,60e6,100e6,160e6,200e6,260e6,300e6,360e6,400e6,500e6"
POLE  = 320e6


def test_first_order_pole(run_measure):
    result = run_measure("trackbw", "--tones", TONES, "--window", 50e-9,
                         "trackbw_lowpass.dat", folder=CASES)
    assert result.returncode == 0, result.stderr
    assert result.figures["bw_mhz"] == pytest.approx(320.0, rel=0.02)


@pytest.mark.parametrize("tones, window, message", [
    ("20e6,60e6,100e6,160e6,200e6", 50e-9, "falls only"),
    (TONES, 45e-9, "whole number of cycles"),
    ("20e6,80e6,500e6", 50e-9, "missing from vsrc"),
])
def test_undecided_bandwidth_fails(run_measure, tones, window, message):
    result = run_measure("trackbw", "--tones", tones, "--window", window,
                         CASES / "trackbw_lowpass.dat")
    assert result.returncode != 0
    assert result.figures == {}
    assert message in result.stderr


# the gain of every tone, not only the crossing, because the plot shows them all
def test_response_of_first_order_pole():
    time, vsrc, vhold = read_wrdata(str(CASES / "trackbw_lowpass.dat"))
    tones = np.array([float(tone) for tone in TONES.split(",")])
    gain_db = relative_gain(time, vsrc, vhold, tones, 50e-9)
    expected = -10 * np.log10((1 + (tones / POLE) ** 2) / (1 + (tones[0] / POLE) ** 2))
    assert gain_db == pytest.approx(expected, abs=0.05)


def test_plot_is_written(run_measure, tmp_path):
    picture = tmp_path / "trackbw.png"
    result = run_measure("trackbw", "--tones", TONES, "--window", 50e-9, "--plot", picture,
                         CASES / "trackbw_lowpass.dat")
    assert result.returncode == 0, result.stderr
    assert result.figures["bw_mhz"] == pytest.approx(320.0, rel=0.02)
    header = picture.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width = int.from_bytes(header[16:20], "big")
    height = int.from_bytes(header[20:24], "big")
    assert (width, height) == (600, 400)


@pytest.mark.parametrize("record, message", [
    ("garbled.dat", "not a number"),
    ("absent.dat", "cannot read"),
])
def test_bad_record_draws_no_plot(run_measure, tmp_path, record, message):
    picture = tmp_path / "trackbw.png"
    result = run_measure("trackbw", "--tones", TONES, "--window", 50e-9, "--plot", picture,
                         CASES / record)
    assert result.returncode != 0
    assert result.figures == {}
    assert message in result.stderr
    assert not picture.exists()
