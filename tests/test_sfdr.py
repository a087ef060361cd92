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


# ----------------------------------------------------------------------------
# Pseudo-differential records
# ----------------------------------------------------------------------------

# Slice p has HD2 -60 and HD3 -70 dBc and slice n -64 and -74, with the
# harmonics in phase, so the difference keeps HD2 -74.68 and HD3 -71.77 dBc.
# The second case swaps the slices.
@pytest.mark.parametrize("case, positive, negative", [
    ("pd_sfdr_tone.dat", (-60.0, -70.0), (-64.0, -74.0)),
    ("pd_sfdr_swapped.dat", (-64.0, -74.0), (-60.0, -70.0)),
])
def test_differential_record(run_measure, case, positive, negative):
    result = run_measure("sfdr", "--amplitude", 0.2, case, folder=CASES)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["sfdr_db"] == pytest.approx(71.77, abs=0.05)
    assert figures["hd2_dbc"] == pytest.approx(-74.68, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-71.77, abs=0.05)
    assert figures["sndr_db"] == pytest.approx(69.98, abs=0.05)
    assert figures["gain"] == pytest.approx(0.95, rel=1e-3)
    assert (figures["hd2p_dbc"], figures["hd3p_dbc"]) == pytest.approx(positive, abs=0.05)
    assert (figures["hd2n_dbc"], figures["hd3n_dbc"]) == pytest.approx(negative, abs=0.05)
    assert figures["vcm_held_v"] == pytest.approx(0.55, abs=1e-6)


def test_slices_in_phase_fail(run_measure):
    result = run_measure("sfdr", "--amplitude", 0.2, CASES / "pd_sfdr_inphase.dat")
    assert result.returncode != 0
    assert result.figures == {}
    assert "antiphase" in result.stderr


def test_single_ended_record_has_no_slice_figures(run_measure):
    result = run_measure("sfdr", CASES / "sfdr_tone.dat")
    assert result.returncode == 0, result.stderr
    assert set(result.figures) == {"sfdr_db", "sndr_db", "hd2_dbc", "hd3_dbc", "gain"}


def test_four_vectors_fail(run_measure):
    result = run_measure("sfdr", CASES / "pd_opening.dat")
    assert result.returncode != 0
    assert result.figures == {}
    assert "2 or 3 expected" in result.stderr
