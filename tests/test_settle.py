# ----------------------------------------------------------------------------
# test_settle.py    known exponential settling after steps
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
STEPS = "34e-9,134e-9,234e-9,334e-9"


# Step errors are 0.30, 0.08, 0.21, 0.05 % in the first case and the reverse
# in the second, so the worst sits on a rising step and then on a falling one.
@pytest.mark.parametrize("case", ["settle_rise.dat", "settle_fall.dat"])
def test_worst_step_error(run_measure, case):
    result = run_measure("settle", "--steps", STEPS, case, folder=CASES)
    assert result.returncode == 0, result.stderr
    assert result.figures["error_pct"] == pytest.approx(0.30, rel=1e-3)


@pytest.mark.parametrize("case, steps, message", [
    ("settle_same_sign.dat", "34e-9,109e-9", "sign"),
    ("settle_rise.dat", "34e-9,59e-9,134e-9", "three track phases"),
    ("settle_rise.dat", "34e-9,84e-9,134e-9", "measures only"),
    ("settle_rise.dat", "28e-9,134e-9", "track phase"),
    ("settle_rise.dat", "134e-9,34e-9", "increasing"),
])
def test_undecided_step_fails(run_measure, case, steps, message):
    result = run_measure("settle", "--steps", steps, CASES / case)
    assert result.returncode != 0
    assert result.figures == {}
    assert message in result.stderr


# vhold moves by 0.5 and 0.3 % of vout's step in hold in the first case, and
# by the reverse in the second
@pytest.mark.parametrize("case", ["feed_rise", "feed_fall"])
def test_worst_feedthrough(run_measure, case):
    result = run_measure("settle", "--steps", "34e-9,134e-9", "--vout", f"{case}_vout.dat",
                         f"{case}.dat", folder=CASES)
    assert result.returncode == 0, result.stderr
    assert result.figures["feedthrough_pct"] == pytest.approx(0.5, rel=1e-3)


def test_feedthrough_window_starts_after_the_switch_opens(run_measure):
    result = run_measure("settle", "--steps", "34e-9,134e-9", "--after", "3e-9",
                         "--vout", "feed_rise_vout.dat", "feed_rise.dat", folder=CASES)
    assert result.returncode != 0
    assert "hold window" in result.stderr


@pytest.mark.parametrize("vout, message", [
    ("missing_vout.dat", "cannot read"),
    ("feed_garbled_vout.dat", "not a number"),
    ("settle_rise.dat", "same run"),
    ("feed_rise.dat", "vout moves only"),
])
def test_undecided_feedthrough_fails(run_measure, vout, message):
    result = run_measure("settle", "--steps", "34e-9,134e-9", "--vout", vout, "feed_rise.dat",
                         folder=CASES)
    assert result.returncode != 0
    assert result.figures == {}
    assert message in result.stderr


# ----------------------------------------------------------------------------
# Pseudo-differential records
# ----------------------------------------------------------------------------

# settle_rise split into two antiphase halves about 0.6 V
def test_differential_step_error(run_measure):
    result = run_measure("settle", "--steps", STEPS, "pd_settle_rise.dat", folder=CASES)
    assert result.returncode == 0, result.stderr
    assert result.figures["error_pct"] == pytest.approx(0.30, rel=1e-3)


# feed_rise split the same way, with a phi_h that rises 0.5 ns after phi_t falls
def test_differential_feedthrough_after_phi_h(run_measure):
    result = run_measure("settle", "--steps", "34e-9,134e-9", "--opening", "phi_h",
                         "--vout", "pd_feed_rise_vout.dat", "pd_feed_rise.dat", folder=CASES)
    assert result.returncode == 0, result.stderr
    assert result.figures["feedthrough_pct"] == pytest.approx(0.5, rel=1e-3)


# 2.5 ns after phi_t's fall is ahead of the step at 9 ns into the period, but
# 2.5 ns after phi_h's rise is not, so the window must follow phi_h
def test_feedthrough_window_follows_phi_h(run_measure):
    result = run_measure("settle", "--steps", "34e-9,134e-9", "--opening", "phi_h",
                         "--after", "2.5e-9", "--vout", "pd_feed_rise_vout.dat",
                         "pd_feed_rise.dat", folder=CASES)
    assert result.returncode != 0
    assert "hold window" in result.stderr


def test_phi_t_opening_needs_the_same_clock(run_measure):
    result = run_measure("settle", "--steps", "34e-9,134e-9", "--vout", "pd_feed_rise_vout.dat",
                         "pd_feed_rise.dat", folder=CASES)
    assert result.returncode != 0
    assert "same run" in result.stderr
