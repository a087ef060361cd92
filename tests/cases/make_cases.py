# ----------------------------------------------------------------------------
# make_cases.py    writes the measurement test cases beside it
# ----------------------------------------------------------------------------

# This script writes every *.dat file in tests/cases. The files are committed,
# so rerun it only when a case changes: python3 tests/cases/make_cases.py

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ----------------------------------------------------------------------------
# Clock and timing
# ----------------------------------------------------------------------------

PERIOD     = 12.5e-9
RISE_START = 0.100e-9
FALL_START = 6.100e-9
EDGE       = 50e-12
VDD        = 1.2
SWITCH_ON  = RISE_START + EDGE / 2
SWITCH_OFF = FALL_START + EDGE / 2


HEADER = ["time", "v(vhold)", "time", "v(phi_t)"]


def header_line(labels):
    return "".join(f" {label:<15}" for label in labels) + "\n"


def row_line(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def write(name, time, first, second, header=None):
    with open(HERE / name, "w") as handle:
        if header:
            handle.write(header_line(header))
        for row in zip(time, first, time, second):
            handle.write(row_line(row))


def clock_level(offset):
    rise = np.clip((offset - RISE_START) / EDGE, 0, 1)
    fall = np.clip((offset - FALL_START) / EDGE, 0, 1)
    return VDD * (rise - fall)


def period_offsets(rng, track_points, hold_points):
    fixed = [RISE_START, RISE_START + EDGE, FALL_START, FALL_START + EDGE]
    track = rng.uniform(RISE_START + 2 * EDGE, FALL_START - EDGE, track_points)
    hold = rng.uniform(FALL_START + 4 * EDGE, PERIOD - 4 * EDGE, hold_points)
    return np.sort(np.concatenate([fixed, track, hold]))


# ----------------------------------------------------------------------------
# Held sine with harmonics and spurs
# ----------------------------------------------------------------------------

def sfdr_case(name, samples, cycles, amplitude, gain, offset, spurs, periods, rng,
              header=True):
    warmup = 4
    frequency = cycles / samples / PERIOD
    phase = rng.uniform(0, 2 * np.pi, len(spurs))

    def held(period):
        if period < warmup:
            return 0.0
        angle = 2 * np.pi * frequency * (period * PERIOD + SWITCH_OFF)
        value = np.sin(angle)
        for (kind, place, level), spur_phase in zip(spurs, phase):
            size = 10 ** (level / 20)
            if kind == "harmonic":
                value += size * np.sin(place * angle + spur_phase)
            else:
                value += size * np.sin(2 * np.pi * place * period / samples + spur_phase)
        return offset + gain * amplitude * value

    def track(moment):
        return offset + gain * amplitude * np.sin(2 * np.pi * frequency * moment)

    time, vhold, phi_t = [0.0], [0.0], [0.0]
    for period in range(periods):
        base = period * PERIOD
        for offset_in_period in period_offsets(rng, 4, 1):
            moment = base + offset_in_period
            if offset_in_period <= RISE_START:
                value = held(period - 1) if period > 0 else 0.0
            elif offset_in_period <= FALL_START:
                value = track(moment)
            else:
                value = held(period)
            time.append(moment)
            vhold.append(value)
            phi_t.append(clock_level(offset_in_period))
    write(name, time, vhold, phi_t, HEADER if header else None)


# ----------------------------------------------------------------------------
# First-order track response to a multi-tone source
# ----------------------------------------------------------------------------

TONES  = np.array([20, 60, 100, 160, 200, 260, 300, 360, 400, 500]) * 1e6
POLE   = 320e6
SPOILT = 15e-9


def trackbw_case(name, stop, rng):
    steps = rng.uniform(30e-12, 90e-12, int(stop / 30e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    phase = rng.uniform(0, 2 * np.pi, TONES.size)
    response = 1 / (1 + 1j * TONES / POLE)

    vsrc = np.full(time.size, 0.60)
    vhold = np.full(time.size, 0.58)
    for tone, start, transfer in zip(TONES, phase, response):
        vsrc += 0.01 * np.sin(2 * np.pi * tone * time + start)
        vhold += 0.01 * abs(transfer) * np.sin(2 * np.pi * tone * time + start + np.angle(transfer))

    # The start of the record is spoilt so that a window taken from the
    # wrong end of the file gives a wrong gain.
    vhold[time < SPOILT] = 0.58
    write(name, time, vsrc, vhold)


# ----------------------------------------------------------------------------
# Exponential settling after steps during hold
# ----------------------------------------------------------------------------

STEP_IN_PERIOD = 9e-9
TRACK_TIME     = SWITCH_OFF - SWITCH_ON


def settle_case(name, levels, step_periods, errors_pct, periods, rng, header=False):
    step_times = [period * PERIOD + STEP_IN_PERIOD for period in step_periods]
    taus = [TRACK_TIME / np.log(100 / error) for error in errors_pct]

    def target(moment):
        index = np.searchsorted(step_times, moment, side="right")
        return levels[index], taus[index - 1] if index else 1e-9

    time, vhold, phi_t = [0.0], [levels[0]], [0.0]
    value = levels[0]
    for period in range(periods):
        base = period * PERIOD
        start = value
        level, tau = target(base + SWITCH_ON)
        for offset_in_period in period_offsets(rng, 4, 2):
            if SWITCH_ON < offset_in_period < SWITCH_OFF:
                point = level + (start - level) * np.exp(-(offset_in_period - SWITCH_ON) / tau)
            elif offset_in_period >= SWITCH_OFF:
                point = level + (start - level) * np.exp(-TRACK_TIME / tau)
            else:
                point = start
            time.append(base + offset_in_period)
            vhold.append(point)
            phi_t.append(clock_level(offset_in_period))
        value = vhold[-1]
    write(name, time, vhold, phi_t, HEADER if header else None)


# ----------------------------------------------------------------------------
# Hold-mode feedthrough of vout steps
# ----------------------------------------------------------------------------

FEED_STEP = 0.1e-9


def feedthrough_case(name, levels, step_periods, leaks_pct, periods):
    # vhold follows vout in track and a fixed fraction of its move in hold
    time = np.arange(0, periods * PERIOD, 100e-12)
    offset = np.mod(time, PERIOD)
    phi_t = clock_level(offset)

    vout = np.full(time.size, levels[0])
    for number, period in enumerate(step_periods):
        moment = period * PERIOD + STEP_IN_PERIOD
        ramp = np.clip((time - moment) / FEED_STEP, 0, 1)
        vout += (levels[number + 1] - levels[number]) * ramp

    vhold = np.empty(time.size)
    held, opened_at, leak = levels[0], levels[0], 0.0
    for index, moment in enumerate(time):
        in_track = SWITCH_ON <= offset[index] < SWITCH_OFF
        if in_track:
            held = vout[index]
            opened_at = vout[index]
            passed = [step for step in step_periods if step * PERIOD + STEP_IN_PERIOD < moment]
            leak = leaks_pct[len(passed)] / 100 if len(passed) < len(leaks_pct) else 0.0
            vhold[index] = held
        else:
            vhold[index] = held + leak * (vout[index] - opened_at)

    write(name + ".dat", time, vhold, phi_t)
    write(name + "_vout.dat", time, vout, phi_t)


# ----------------------------------------------------------------------------
# Clock edges and broken records
# ----------------------------------------------------------------------------

def edges_case(name):
    # 10 ns period, 1 ns ramps starting at 1 ns and falling from 4 ns, with
    # one point landing exactly on the mid-supply level of the third edge
    time = [0.0]
    for period in range(4):
        base = period * 10e-9
        ramp = [0.0, 0.2, 0.7, 1.0] if period != 2 else [0.0, 0.5, 1.0]
        time += [base + 1e-9 + fraction * 1e-9 for fraction in ramp]
        time += [base + 4e-9 + fraction * 1e-9 for fraction in (0.0, 0.4, 1.0)]
        time += [base + 8e-9]
    time = np.array(time)
    offset = np.mod(time, 10e-9)
    phi_t = VDD * (np.clip(offset - 1e-9, 0, 1e-9) - np.clip(offset - 4e-9, 0, 1e-9)) / 1e-9
    write(name, time, np.zeros(time.size), phi_t)


def broken_cases():
    time = np.arange(30) * 0.5e-9
    vhold = 0.55 + 0.01 * np.sin(2 * np.pi * 80e6 * time)
    phi_t = VDD * (np.mod(time, PERIOD) < 6e-9)
    write("clean.dat", time, vhold, phi_t)
    lines = (HERE / "clean.dat").read_text().splitlines(keepends=True)

    garbled = list(lines)
    garbled[16] = garbled[16].replace("e-01", "e-0l", 1)
    (HERE / "garbled.dat").write_text("".join(garbled))

    mismatched = list(lines)
    values = [float(field) for field in mismatched[11].split()]
    values[2] += 1e-12
    mismatched[11] = row_line(values)
    (HERE / "mismatched.dat").write_text("".join(mismatched))

    not_a_number = list(lines)
    values = [float(field) for field in not_a_number[8].split()]
    values[1] = float("nan")
    not_a_number[8] = row_line(values)
    (HERE / "nan.dat").write_text("".join(not_a_number))

    (HERE / "header_only.dat").write_text(header_line(HEADER))
    (HERE / "clean.dat").unlink()


# ----------------------------------------------------------------------------
# Pseudo-differential records
# ----------------------------------------------------------------------------

def write_vectors(name, time, vectors, labels=None):
    with open(HERE / name, "w") as handle:
        if labels:
            handle.write(header_line([item for label in labels for item in ("time", label)]))
        for index, moment in enumerate(time):
            handle.write(row_line([item for vector in vectors
                                   for item in (moment, vector[index])]))


def pd_sfdr_case(name, samples, cycles, amplitude, common, slices, periods, rng,
                 negative_sign=-1):
    # Both slices share the harmonics' phases, so the difference keeps half
    # the difference of their second harmonics and half the sum of their
    # third. slices holds (gain, hd2 dBc, hd3 dBc) for each slice.
    warmup = 4
    frequency = cycles / samples / PERIOD
    phase = rng.uniform(0, 2 * np.pi, 2)

    def level(angle, sign, gain, hd2, hd3):
        return common + gain * amplitude * (
            sign * np.sin(angle) + 10 ** (hd2 / 20) * np.sin(2 * angle + phase[0])
            + sign * 10 ** (hd3 / 20) * np.sin(3 * angle + phase[1]))

    def held(period, sign, own):
        if period < warmup:
            return common
        return level(2 * np.pi * frequency * (period * PERIOD + SWITCH_OFF), sign, *own)

    signs = (1, negative_sign)
    time, phi_t = [0.0], [0.0]
    vectors = [[common], [common]]
    for period in range(periods):
        base = period * PERIOD
        for offset_in_period in period_offsets(rng, 4, 1):
            moment = base + offset_in_period
            time.append(moment)
            phi_t.append(clock_level(offset_in_period))
            for vector, sign, own in zip(vectors, signs, slices):
                if offset_in_period <= RISE_START:
                    value = held(period - 1, sign, own) if period > 0 else common
                elif offset_in_period <= FALL_START:
                    value = level(2 * np.pi * frequency * moment, sign, *own)
                else:
                    value = held(period, sign, own)
                vector.append(value)
    write_vectors(name, time, vectors + [phi_t], ["v(vholdp)", "v(vholdn)", "v(xdut.phi_tp)"])


def load_rows(name):
    lines = (HERE / name).read_text().splitlines()
    return np.loadtxt(lines[1:] if lines[0].split()[0] == "time" else lines)


def pd_split_case(name, source, common):
    # a single-ended record split into two antiphase halves about common
    rows = load_rows(source)
    time, value, clock = rows[:, 0], rows[:, 1], rows[:, 3]
    write_vectors(name, time, [common + value / 2, common - value / 2, clock])


def pd_feedthrough_case(name, source, common, phi_h_delay):
    # the vout record of a feedthrough case, split, with phi_h in place of phi_t
    rows = load_rows(f"{source}_vout.dat")
    time, vout = rows[:, 0], rows[:, 1]
    phi_h = VDD - clock_level(np.mod(time - phi_h_delay, PERIOD))
    phi_h[np.mod(time, PERIOD) < RISE_START] = 0.0
    write_vectors(f"{name}_vout.dat", time, [common + vout / 2, common - vout / 2, phi_h])
    pd_split_case(f"{name}.dat", f"{source}.dat", common)


# phi_b falls over 100 ps from 7 ns into each period and rises at 7.6 ns. Each
# input switch opens a lead after phi_b's mid crossing, and its vout moves by
# a given amount between the start of phi_b's fall and that opening.
B_FALL   = 7.0e-9
B_EDGE   = 100e-12
B_RISE   = 7.6e-9
G_EDGE   = 100e-12
G_SWING  = (1.2, -0.6)


def pd_opening_case(name, moves_mv, leads_ps, vth, periods):
    coarse = np.arange(0, periods * PERIOD, 100e-12)
    fine = np.concatenate([number * PERIOD + np.arange(6.9e-9, 7.8e-9, 5e-12)
                           for number in range(periods)])
    time = np.unique(np.round(np.concatenate([coarse, fine]) / 1e-15) * 1e-15)
    offset = np.mod(time, PERIOD)
    period = np.floor(time / PERIOD).astype(int)
    fall = np.clip((offset - B_FALL) / B_EDGE, 0, 1)
    rise = np.clip((offset - B_RISE) / B_EDGE, 0, 1)
    phi_b = VDD * (1 - fall + rise)
    mid = B_FALL + B_EDGE / 2
    start = B_FALL + (1 - 0.9) * B_EDGE

    vectors = []
    for moves, leads in zip(moves_mv, leads_ps):
        moves = np.asarray(moves) * 1e-3
        leads = np.asarray(leads) * 1e-12
        high, low = G_SWING
        # the gate leaves high so that it crosses vout + vth exactly a lead after mid
        gate_fall = mid + leads[period] - (high - vth) / (high - low) * G_EDGE
        overdrive = high - (high - low) * np.clip((offset - gate_fall) / G_EDGE, 0, 1)
        overdrive[offset < RISE_START] = low
        # vout ramps by its move between the start of phi_b's fall and the opening
        ramp = np.clip((offset - start - 5e-12) / (mid + leads[period] - start - 10e-12), 0, 1)
        vout = 0.6 + np.cumsum(np.concatenate([[0], moves]))[period] + moves[period] * ramp
        vectors += [vout, vout + overdrive]
    write_vectors(name, time, [vectors[0], vectors[2], vectors[1], vectors[3], phi_b],
                  ["v(xdut.voutp)", "v(xdut.voutn)", "v(xdut.gatep)", "v(xdut.gaten)",
                   "v(xdut.phi_b)"])


def pd_cases():
    rng = np.random.default_rng(20612)
    pd_sfdr_case("pd_sfdr_tone.dat", 128, 59, 0.1, 0.55,
                 [(0.95, -60.0, -70.0), (0.95, -64.0, -74.0)], 137, rng)
    pd_sfdr_case("pd_sfdr_swapped.dat", 128, 59, 0.1, 0.55,
                 [(0.95, -64.0, -74.0), (0.95, -60.0, -70.0)], 137, rng)
    pd_sfdr_case("pd_sfdr_inphase.dat", 128, 59, 0.1, 0.55,
                 [(0.95, -60.0, -70.0), (0.50, -64.0, -74.0)], 137, rng, negative_sign=1)

    pd_split_case("pd_settle_rise.dat", "settle_rise.dat", 0.6)
    pd_feedthrough_case("pd_feed_rise", "feed_rise", 0.6, 0.5e-9)

    # the first period's moves lie outside a record of the last four
    pd_opening_case("pd_opening.dat", [[9.0, 1.0, 3.0, -2.0, 0.5], [9.0, -5.0, 1.0, 2.0, -0.5]],
                    [[100, 120, 130, 125, 140], [100, 150, 160, 145, 170]], 0.4, 5)
    pd_opening_case("pd_opening_swapped.dat",
                    [[9.0, -5.0, 1.0, 2.0, -0.5], [9.0, 1.0, 3.0, -2.0, 0.5]],
                    [[100, 150, 160, 145, 170], [100, 120, 130, 125, 140]], 0.4, 5)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def main():
    rng = np.random.default_rng(20240)

    sfdr_case("sfdr_tone.dat", 128, 59, 0.1, 0.95, 0.55,
              [("harmonic", 2, -60.0), ("harmonic", 3, -70.0)], 137, rng)
    sfdr_case("sfdr_spur.dat", 64, 29, 0.08, 1.02, 0.60,
              [("harmonic", 2, -62.0), ("harmonic", 3, -70.0), ("bin", 17, -55.0)], 73, rng,
              header=False)
    sfdr_case("sfdr_short.dat", 128, 59, 0.1, 0.95, 0.55,
              [("harmonic", 2, -60.0)], 40, rng)

    trackbw_case("trackbw_lowpass.dat", 70e-9, rng)
    trackbw_case("trackbw_short.dat", 30e-9, rng)

    settle_case("settle_rise.dat", [0.45, 0.65, 0.45, 0.65, 0.45], [2, 10, 18, 26],
                [0.30, 0.08, 0.21, 0.05], 34, rng)
    settle_case("settle_fall.dat", [0.45, 0.65, 0.45, 0.65, 0.45], [2, 10, 18, 26],
                [0.05, 0.21, 0.08, 0.30], 34, rng, header=True)
    settle_case("settle_same_sign.dat", [0.35, 0.55, 0.75], [2, 8], [0.1, 0.1], 14, rng)
    settle_case("settle_short.dat", [0.45, 0.65], [2], [0.1], 5, rng)

    edges_case("edges.dat")
    broken_cases()

    feedthrough_case("feed_rise", [0.45, 0.65, 0.45], [2, 10], [0.5, 0.3], 18)
    feedthrough_case("feed_fall", [0.45, 0.65, 0.45], [2, 10], [0.3, 0.5], 18)
    lines = (HERE / "feed_rise_vout.dat").read_text().splitlines(keepends=True)
    lines[900] = lines[900].replace("e-01", "e-0l", 1)
    (HERE / "feed_garbled_vout.dat").write_text("".join(lines))

    pd_cases()


if __name__ == "__main__":
    main()
