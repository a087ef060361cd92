# ----------------------------------------------------------------------------
# test_trackbw.py    bandwidth of a known first-order response
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
TONES = "20e6,60e6,100e6,160e6,200e6,260e6,300e6,360e6,400e6,500e6"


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
