# ----------------------------------------------------------------------------
# test_opening.py    vout movement up to the input switch's opening
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


# Over the last four periods slice p moves by 1, 3, -2 and 0.5 mV with leads
# of 120 to 140 ps, and slice n by -5, 1, 2 and -0.5 mV with leads of 145 to
# 170 ps. The second case swaps the slices.
@pytest.mark.parametrize("case", ["pd_opening.dat", "pd_opening_swapped.dat"])
def test_worst_movement_and_lead(run_measure, case):
    result = run_measure("opening", "--samples", 4, "--vth", 0.4, case, folder=CASES)
    assert result.returncode == 0, result.stderr
    assert result.figures["vout_move_mv"] == pytest.approx(5.0, abs=0.01)
    assert result.figures["lead_min_ps"] == pytest.approx(120.0, abs=0.5)


# the first period moves both slices by 9 mV with a 100 ps lead
def test_record_length_counts(run_measure):
    result = run_measure("opening", "--samples", 5, "--vth", 0.4, "pd_opening.dat",
                         folder=CASES)
    assert result.returncode == 0, result.stderr
    assert result.figures["vout_move_mv"] == pytest.approx(9.0, abs=0.01)
    assert result.figures["lead_min_ps"] == pytest.approx(100.0, abs=0.5)


# A higher threshold is crossed earlier on the falling gate, 100 ps per 1.8 V
def test_threshold_moves_the_opening(run_measure):
    result = run_measure("opening", "--samples", 4, "--vth", 0.58, "pd_opening.dat",
                         folder=CASES)
    assert result.returncode == 0, result.stderr
    assert result.figures["lead_min_ps"] == pytest.approx(110.0, abs=0.5)


@pytest.mark.parametrize("arguments, message", [
    (["--samples", 6, "--vth", 0.4, "pd_opening.dat"], "fewer than 6"),
    (["--vth", 0.4, "missing.dat"], "cannot read"),
    (["--vth", 0.4, "pd_sfdr_tone.dat"], "10 expected"),
    (["--vth", 1.5, "--samples", 4, "pd_opening.dat"], "no input switch opening"),
    (["--samples", 4, "pd_opening.dat"], "--vth"),
])
def test_undecided_movement_fails(run_measure, arguments, message):
    result = run_measure("opening", *arguments, folder=CASES)
    assert result.returncode != 0
    assert result.figures == {}
    assert message in result.stderr


def test_supply_needed(run_measure):
    result = run_measure("opening", "--samples", 4, "--vth", 0.4, "pd_opening.dat",
                         folder=CASES, vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
