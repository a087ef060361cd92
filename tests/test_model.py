# ----------------------------------------------------------------------------
# test_model.py    known polynomials and delays through the model
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench, fit
from model.equation import held_samples
from model.parameters import ModelError, Parameters, load, save
from measure.sfdr import spectrum_figures
from model.predict import figures, record

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

AMPLITUDE = 0.1
OMEGA     = 2 * np.pi * 36.875e6


def ideal(polynomial=(0.0, 1.0), delay=(0.0, 0.0, 0.0), noise=0.0):
    return Parameters(list(polynomial), list(delay), noise)


def short_record(parameters):
    return spectrum_figures(record(parameters, 128, 59), 59, AMPLITUDE)


# ----------------------------------------------------------------------------
# Equation
# ----------------------------------------------------------------------------

# HD2 of c2 x^2 is c2 A / (2 Av), and HD3 of c3 x^3 is c3 A^2 / (4 Av)
@pytest.mark.parametrize("gain", [1.0, 2.0])
def test_polynomial_gives_its_harmonics(gain):
    figures = short_record(ideal((0.0, gain, 0.02, 0.4)))
    assert figures["hd2_dbc"] == pytest.approx(20 * np.log10(0.02 * AMPLITUDE / (2 * gain)), abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(0.4 * AMPLITUDE ** 2 / (4 * gain)), abs=0.05)


def test_polynomial_sign_moves_the_mean():
    held = record(ideal((1e-3, 1.0, 0.02)), 128, 59)
    assert np.mean(held) == pytest.approx(1e-3 + 0.02 * AMPLITUDE ** 2 / 2, rel=1e-3)


# a delay that grows by d1 a volt gives HD2 of A w d1 / 2, in quadrature with
# the fundamental, so it adds in power to the HD2 of c2
def test_delay_slope_gives_its_second_harmonic():
    figures = short_record(ideal(delay=(0.0, 5e-11, 0.0)))
    assert figures["hd2_dbc"] == pytest.approx(20 * np.log10(AMPLITUDE * OMEGA * 5e-11 / 2), abs=0.05)

    both = short_record(ideal((0.0, 1.0, 0.02), delay=(0.0, 5e-11, 0.0)))
    expected = np.hypot(0.02 * AMPLITUDE / 2, AMPLITUDE * OMEGA * 5e-11 / 2)
    assert both["hd2_dbc"] == pytest.approx(20 * np.log10(expected), abs=0.05)


def test_delay_takes_the_input_earlier():
    quarter = 1 / (4 * 36.875e6)
    held = record(ideal(delay=(quarter, 0.0, 0.0)), 128, 59)
    assert held[0] == pytest.approx(-AMPLITUDE, rel=1e-9)


def test_noise_sets_the_long_record_sndr():
    results = figures(ideal(noise=1e-4), seed=3)
    assert results["sndr_long_db"] == pytest.approx(20 * np.log10(AMPLITUDE / np.sqrt(2) / 1e-4), abs=0.3)
    assert results["model_sfdr_db"] > 200


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def test_transfer_fit_returns_the_polynomial():
    inputs = np.linspace(-0.12, 0.12, 64)
    held = 0.01 + 0.97 * inputs - 0.05 * inputs ** 2 + 0.3 * inputs ** 3
    coefficients = fit.transfer(inputs, held, 5)
    assert coefficients[:4] == pytest.approx([0.01, 0.97, -0.05, 0.3], abs=1e-9)


def test_tone_delay_and_its_curve():
    instants = 1e-6 + np.arange(32) * 12.5e-9
    levels = [-0.08, 0.0, 0.08]
    truth = [1.0e-9 - 40e-12, 1.0e-9, 1.0e-9 + 60e-12]
    delays = []
    for level, delay in zip(levels, truth):
        inputs = level + 0.02 * np.sin(OMEGA * instants + 0.3)
        held = 0.9 * (level + 0.02 * np.sin(OMEGA * (instants - delay) + 0.3)) + 5e-3
        delays.append(fit.tone_delay(instants, inputs, held, 36.875e6))
    assert delays == pytest.approx(truth, abs=1e-15)

    d0, d1, d2 = fit.delay_curve(levels, delays)
    assert d0 == pytest.approx(1e-9, abs=1e-15)
    assert d1 == pytest.approx(100e-12 / 0.16, rel=1e-6)
    assert d2 == pytest.approx(20e-12 / (2 * 0.08 ** 2), rel=1e-6)


def test_delay_curve_needs_three_levels():
    with pytest.raises(ModelError):
        fit.delay_curve([0.0, 0.08], [1e-9, 1e-9])
    with pytest.raises(ModelError):
        fit.delay_curve([0.0, 0.0, 0.08], [1e-9, 1e-9, 1e-9])


def square_clock(time, period=12.5e-9, high=6.25e-9):
    return np.where((time % period) < high, 1.2, 0.0)


def test_held_record_pairs_falling_edges_with_the_next_track():
    time = np.arange(0, 100e-9, 10e-12)
    phi_t = square_clock(time)
    ramp = 1e6 * time
    vhold = ramp.copy()
    for start in np.arange(6.25e-9, 100e-9, 12.5e-9):
        hold = (time >= start) & (time < start + 6.25e-9)
        vhold[hold] = 1e6 * start
    instants, inputs, held = fit.held_record(time, vhold, ramp, phi_t, 0.6)
    assert instants[:3] == pytest.approx([6.25e-9, 18.75e-9, 31.25e-9], abs=10e-12)
    assert held == pytest.approx(inputs, abs=1e-4)


PERIOD = 12.5e-9


def stepped(tau, size=0.02, ringing=0.0):
    """A periodic track trajectory with the step's error in its first period."""
    time = np.arange(0, 4 * PERIOD, 10e-12)
    steady = 0.5 + 0.003 * np.sin(2 * np.pi * time / PERIOD)
    first = time < 6e-9
    error = size * np.exp(-time[first] / tau) * np.cos(2 * np.pi * ringing * time[first])
    vhold = steady.copy()
    vhold[first] -= error
    return time, vhold


@pytest.mark.parametrize("tau, size", [(0.8e-9, 0.02), (0.4e-9, -0.02)])
def test_settling_constant_of_a_known_exponential(tau, size):
    time, vhold = stepped(tau, size)
    constant = fit.settling_constant(time, vhold, 0, 6e-9, PERIOD, size)
    assert constant == pytest.approx(tau, rel=1e-2)


def test_settling_constant_of_a_ringing_step_follows_its_envelope():
    time, vhold = stepped(0.7e-9, ringing=0.5e9)
    constant = fit.settling_constant(time, vhold, 0, 6e-9, PERIOD, 0.02)
    assert constant == pytest.approx(0.7e-9, rel=0.2)


def test_settling_constant_fails_when_undecided():
    time, vhold = stepped(20e-9)
    with pytest.raises(ModelError):
        fit.settling_constant(time, vhold, 0, 5.9e-9, PERIOD, 0.02)
    time, vhold = stepped(0.8e-9)
    with pytest.raises(ModelError):
        fit.settling_constant(time[:2000], vhold[:2000], 0, 6e-9, PERIOD, 0.02)


# ----------------------------------------------------------------------------
# Bench stimulus and decks
# ----------------------------------------------------------------------------

def deck_parameters():
    text = (ROOT / "benches" / "model_transfer.sp").read_text()
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        scale = {"u": 1e-6, "n": 1e-9}.get(value[-1], 1.0)
        values[name] = float(value.rstrip("un")) * scale
    return values


def test_bench_windows_follow_the_deck():
    deck = deck_parameters()
    assert bench.FREQUENCY == deck["fin"]
    assert bench.RECORD_END == pytest.approx(deck["record_end"])
    assert bench.SWEEP == pytest.approx((deck["sweep_at"] + 25e-9, deck["sweep_at"] + 2 * deck["sweep_time"]))
    for number, (start, stop) in enumerate(bench.TONES):
        assert start == pytest.approx(deck["tone_at"] + number * deck["tone_time"] + 40e-9)
        assert stop == pytest.approx(deck["tone_at"] + (number + 1) * deck["tone_time"] - 10e-9)
    assert bench.STEPS == pytest.approx((deck["steps_at"] + 49.5e-9, deck["steps_at"] + 99.5e-9))


def record_rows(path, times):
    path.write_text("".join(f" {moment:.10e}  0.5  {moment:.10e}  1.2\n" for moment in times))


def test_sine_record_ends_at_the_record_end(tmp_path):
    record_rows(tmp_path / "held.dat", [1e-9, 2e-9, 2.5635e-6, 2.5636e-6, 3e-6])
    bench.sine_record(tmp_path / "held.dat", tmp_path / "sfdr.dat", 2.5635e-6)
    kept = [float(line.split()[0]) for line in (tmp_path / "sfdr.dat").read_text().splitlines()]
    assert kept == pytest.approx([1e-9, 2e-9, 2.5635e-6], rel=1e-12)


def test_sine_record_of_a_short_or_garbled_run_fails(tmp_path):
    record_rows(tmp_path / "short.dat", [1e-9, 2e-9, 2.5e-6])
    with pytest.raises(ModelError, match="ends before"):
        bench.sine_record(tmp_path / "short.dat", tmp_path / "sfdr.dat", 2.5635e-6)
    (tmp_path / "garbled.dat").write_text(" 1e-9 0.5 1e-9 1.2\n l.5e-9 0.5 1.5e-9 1.2\n")
    with pytest.raises(ModelError, match="not a record row"):
        bench.sine_record(tmp_path / "garbled.dat", tmp_path / "sfdr.dat", 2.5635e-6)


def test_prepare_drops_the_cells_that_the_netlist_holds():
    text = bench.prepare(CASES / "model_deck.sp", "/run/header.spice", "/run/cells.spice",
                         {"cacfol_core", "cacfol_bootstrap"})
    lines = text.splitlines()
    assert lines[0] == "model deck case"
    assert ".include /run/header.spice" in lines
    assert ".include /run/cells.spice" in lines
    assert not any("cells/cacfol_core.spice" in line for line in lines)
    assert f".include {ROOT}/cells/cacfol.spice" in lines
    assert "$" not in text


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def predict(path):
    return subprocess.run([sys.executable, "-m", "model.predict", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_parameter_file_round_trip(tmp_path):
    parameters = load(CASES / "model_parameters.json")
    assert parameters.gain == pytest.approx(0.985)
    save(parameters, tmp_path / "again.json")
    assert load(tmp_path / "again.json") == parameters

    process = predict(CASES / "model_parameters.json")
    assert process.returncode == 0, process.stderr
    printed = dict(line.split(" = ") for line in process.stdout.splitlines())
    assert set(printed) == {"model_sfdr_db", "model_hd2_dbc", "model_hd3_dbc", "sndr_long_db",
                            "sfdr_long_db"}


@pytest.mark.parametrize("case, message", [
    ("model_missing_delay.json", "delay_s is missing"),
    ("model_garbled.json", "not JSON"),
    ("model_nan_noise.json", "noise_v is not a finite number"),
    ("model_short_delay.json", "delay_s holds 2 numbers"),
    ("model_unknown_key.json", "unknown parameter"),
    ("model_absent.json", "cannot read"),
])
def test_bad_parameter_file_fails(case, message):
    process = predict(CASES / case)
    assert process.returncode != 0
    assert process.stdout == ""
    assert message in process.stderr


# ----------------------------------------------------------------------------
# Fit of a synthetic transfer run
# ----------------------------------------------------------------------------

TRUTH = {"polynomial": [0.76, 0.98, 0.005, 0.02], "delay": [-160e-12, 30e-12, 150e-12],
         "pedestal": -0.021, "settling": 0.7e-9}


def stimulus(time):
    deck = deck_parameters()
    span, level, tone, step = deck["span"], deck["level"], deck["tone"], deck["step"]
    sweep_at, sweep_time = deck["sweep_at"], deck["sweep_time"]
    tone_at, tone_time, steps_at = deck["tone_at"], deck["tone_time"], deck["steps_at"]
    record_end = deck["record_end"]
    sine = np.interp(time, [0, record_end, record_end + 1e-9], [1, 1, 0])
    sweep = np.interp(time, [0, record_end, sweep_at, sweep_at + sweep_time, sweep_at + 2 * sweep_time,
                             tone_at + 1e-9], [0, 0, -span, span, -span, 0])
    levels = np.interp(time, [0, tone_at, tone_at + 1e-9, tone_at + tone_time, tone_at + tone_time + 1e-9,
                              tone_at + 2 * tone_time, tone_at + 2 * tone_time + 1e-9,
                              tone_at + 3 * tone_time, tone_at + 3 * tone_time + 1e-9],
                       [0, 0, -level, -level, 0, 0, level, level, 0])
    on = np.interp(time, [0, tone_at, tone_at + 1e-9, steps_at, steps_at + 1e-9], [0, 0, 1, 1, 0])
    steps = np.interp(time, [0, steps_at + 49.5e-9, steps_at + 49.6e-9, steps_at + 99.5e-9,
                             steps_at + 99.6e-9], [0, 0, step, step, 0])
    return sweep + levels + steps + (sine * deck["amp"] + on * tone) * np.sin(2 * np.pi * deck["fin"] * time)


def write_record(path, time, first, second):
    with open(path, "w") as handle:
        for moment, a, b in zip(time, first, second):
            handle.write(f" {moment:.9e} {a:.9e} {moment:.9e} {b:.9e}\n")


def synthetic_run(folder):
    # phase from the point index, because time % PERIOD rounds either way at an edge
    points = np.arange(round((bench.STEPS[1] + 60.5e-9) / 50e-12))
    time = points * 50e-12
    inputs = stimulus(time)
    phase = (points % round(PERIOD / 50e-12)) * 50e-12
    inside = np.where(phase < PERIOD / 2, np.minimum(phase, PERIOD / 2 - phase),
                      -np.minimum(phase - PERIOD / 2, PERIOD - phase))
    phi_t = 1.2 * np.clip(0.5 + inside / 100e-12, 0, 1)

    # held value of each period, and the tracked value with the step's decay
    instants = time - phase + PERIOD / 2
    parameters = Parameters(TRUTH["polynomial"], TRUTH["delay"], 0.0)
    held = held_samples(lambda moment: np.interp(moment, time, inputs), instants, parameters)
    tracked = held_samples(lambda moment: np.interp(moment, time, inputs), time, parameters) \
        - TRUTH["pedestal"]
    for step in bench.STEPS:
        start = (np.floor(step / PERIOD) + 1) * PERIOD
        size = np.interp(step + 1e-9, time, inputs) - np.interp(step - 1e-9, time, inputs)
        track = (time >= start) & (time < start + PERIOD / 2)
        tracked[track] -= TRUTH["polynomial"][1] * size * np.exp(-(time[track] - start) / TRUTH["settling"])
    vhold = np.where(phase < PERIOD / 2, tracked, np.interp(time - phase + PERIOD / 2, time, held))

    write_record(folder / "model_held.dat", time, vhold, phi_t)
    write_record(folder / "model_input.dat", time, inputs, phi_t)
    return ("noise_gain = 0.99\nnoise_vn_uv = 77.0\nnoise_chold_pf = 2.16\n"
            "noise_ktc_uv = 43.8\n")


def test_fit_recovers_a_synthetic_run(tmp_path):
    log = synthetic_run(tmp_path)
    parameters = bench.fitted(tmp_path, log, 0.6, "tt")

    assert parameters.offset == pytest.approx(0.76, abs=20e-6)
    assert parameters.gain == pytest.approx(0.98, abs=1e-4)
    assert parameters.polynomial[2] == pytest.approx(0.005, rel=0.05)
    assert parameters.polynomial[3] == pytest.approx(0.02, rel=0.2)
    assert parameters.reported["delay_at_levels_s"][1] == pytest.approx(-160e-12, abs=0.5e-12)
    assert parameters.delay[1] == pytest.approx(30e-12, rel=0.05)
    assert parameters.reported["pedestal_v"] == pytest.approx(-0.021, abs=1e-4)
    assert parameters.reported["settling_tau_s"] == pytest.approx(0.7e-9, rel=0.05)
    assert parameters.noise == pytest.approx(77e-6)
    assert parameters.reported["chold_f"] == pytest.approx(2.16e-12)
