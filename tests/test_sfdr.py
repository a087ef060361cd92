# ----------------------------------------------------------------------------
# test_sfdr.py    known spectra of held samples
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure.held import read_held
from measure.sfdr import fold, spectrum_figures
from measure.waveform import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_tone_with_known_harmonics(run_measure):
    result = run_measure("sfdr", "sfdr_tone.dat", folder=CASES)
    assert result.returncode == 0, result.stderr
    assert result.figures["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert result.figures["sndr_db"] == pytest.approx(59.586, abs=0.1)
    assert result.figures["hd2_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert result.figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert result.figures["gain"] == pytest.approx(0.95, rel=1e-3)


def test_spur_outside_harmonics_sets_sfdr(run_measure):
    result = run_measure("sfdr", "--samples", 64, "--cycles", 29, "--amplitude", 0.08,
                         "--threshold", 0.6, CASES / "sfdr_spur.dat", vdd=None)
    assert result.returncode == 0, result.stderr
    assert result.figures["sfdr_db"] == pytest.approx(55.0, abs=0.1)
    assert result.figures["sndr_db"] == pytest.approx(54.097, abs=0.1)
    assert result.figures["hd2_dbc"] == pytest.approx(-62.0, abs=0.1)
    assert result.figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert result.figures["gain"] == pytest.approx(1.02, rel=1e-3)


def test_harmonic_folding():
    assert fold(2 * 59, 128) == 10
    assert fold(3 * 59, 128) == 49
    assert fold(3 * 29, 64) == 23


# Held samples read near the falling edge of phi_t, or after the rising one,
# come from the track phase and must not pass for the held tone.
@pytest.mark.parametrize("clock_sign, before", [(-1, 0.5e-9), (1, -0.5e-9)])
def test_wrong_edge_gives_other_spectrum(clock_sign, before):
    time, vhold, phi_t = read_wrdata(str(CASES / "sfdr_tone.dat"))
    _, held = read_held(time, vhold, clock_sign * (phi_t - 0.6), 0.0, before)
    figures = spectrum_figures(held[-128:], 59, 0.1)
    assert abs(figures["sfdr_db"] - 60.0) > 5
    assert abs(figures["hd3_dbc"] + 70.0) > 3


def test_threshold_needs_supply(run_measure):
    result = run_measure("sfdr", CASES / "sfdr_tone.dat", vdd=None)
    assert result.returncode != 0
    assert result.figures == {}
    assert "SIGNOFF_VDD" in result.stderr


def test_plot_is_written(run_measure, tmp_path):
    picture = tmp_path / "spectrum.png"
    result = run_measure("sfdr", "--plot", picture, CASES / "sfdr_tone.dat")
    assert result.returncode == 0, result.stderr
    header = picture.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width = int.from_bytes(header[16:20], "big")
    height = int.from_bytes(header[20:24], "big")
    assert (width, height) == (600, 400)
