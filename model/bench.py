# ----------------------------------------------------------------------------
# bench.py    model bench: block runs, fit, prediction, comparison
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.cli import run
from measure.sfdr import measure as transistor_sfdr
from measure.waveform import read_wrdata
from measure.worst import worst
from model import fit
from model.equation import delay as delay_of
from model.parameters import ModelError, Parameters, finite_number, load, save
from model.predict import figures

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# stimulus of benches/model_transfer.sp
FREQUENCY  = 36.875e6
RECORD_END = 2.5635e-6
SWEEP      = (2.665e-6, 3.44e-6)
TONES      = [(3.44e-6 + 0.44e-6 * number + 40e-9, 3.44e-6 + 0.44e-6 * (number + 1) - 10e-9)
              for number in range(3)]
STEPS      = (4.8095e-6, 4.8595e-6)
PERIOD     = 12.5e-9
ORDER      = 4


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def number(text, name):
    try:
        return finite_number(float(text), name)
    except ValueError:
        raise ModelError(f"{name} is not a number: {text!r}")


def netlist_cells(netlist):
    text = Path(netlist).read_text()
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


def prepare(source, header, netlist, cells):
    """The deck's text with the run's header and netlist, and without its own
    copies of the cells that the netlist holds."""
    lines = source.read_text().splitlines()
    title, body = lines[0], lines[1:]
    if not any("$SIGNOFF_NETLIST" in line for line in body):
        body = [".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST"] + body
    kept = []
    for line in body:
        match = re.match(r"\s*\.include\s+\$ROOT/cells/(\w+)\.spice\s*$", line, re.IGNORECASE)
        if match and match.group(1) in cells:
            continue
        kept.append(line.replace("$SIGNOFF_HEADER", header)
                        .replace("$SIGNOFF_NETLIST", netlist)
                        .replace("$ROOT", str(ROOT)))
    return "\n".join([title] + kept) + "\n"


def simulate(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text()
    if process.returncode != 0:
        raise ModelError(f"ngspice stopped with status {process.returncode} on {name}.sp")
    for line in log_text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise ModelError(f"{name}.sp: {line.strip()}")
    for output in outputs:
        if not (folder / output).is_file():
            raise ModelError(f"{name}.sp wrote no {output}")
    return log_text


def echoed(log_text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"{name} printed {len(found)} times by the noise deck")
    return number(found[0], name)


def sine_record(source, target, end):
    """The rows of a wrdata file up to end, which the transfer deck's first
    part leaves as the sfdr bench's own record."""
    lines = Path(source).read_text().splitlines(keepends=True)
    kept = []
    for number, line in enumerate(lines):
        fields = line.split()
        if number == 0 and fields and fields[0].lower() == "time":
            kept.append(line)
            continue
        try:
            moment = float(fields[0])
        except (IndexError, ValueError):
            raise ModelError(f"{Path(source).name} holds a line that is not a record row")
        if moment > end * (1 + 1e-9):
            break
        kept.append(line)
    else:
        raise ModelError(f"{Path(source).name} ends before {end:g} s")
    Path(target).write_text("".join(kept))


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fitted(folder, noise_log, threshold, corner):
    time, vhold, phi_t = read_wrdata(str(folder / "model_held.dat"))
    input_time, inputs, _ = read_wrdata(str(folder / "model_input.dat"))
    if input_time.size != time.size or np.any(input_time != time):
        raise ModelError("the two records of the transfer deck differ in time")
    instants, levels, held = fit.held_record(time, vhold, inputs, phi_t, threshold)

    # tau(x) from the tone at three levels
    tone_levels, delays = [], []
    for start, stop in TONES:
        chosen = fit.window(instants, start, stop)
        tone_levels.append(float(np.mean(levels[chosen])))
        delays.append(float(fit.tone_delay(instants[chosen], levels[chosen], held[chosen],
                                           FREQUENCY)))
    delay = fit.delay_curve(tone_levels, delays)

    # Gain, offset and P(x) from both halves of the sweep. Each held sample is
    # set against the input at tn - tau(x), as in the equation, because the
    # sweep's slope times tau would otherwise bend the fit by 0.1 mV.
    chosen = fit.window(instants, *SWEEP)
    late = np.interp(instants[chosen] - delay_of(levels[chosen], delay), time, inputs)
    polynomial = fit.transfer(late, held[chosen], ORDER)

    # pedestal, reported apart: held value against the tracked one 0.5 ns
    # before the switch opens
    tracked = np.interp(instants[chosen] - 0.5e-9, time, vhold)
    pedestal = float(np.mean(held[chosen] - tracked))

    # settling time constant of the two small steps
    constants = []
    rises = fit.rising_edges(time, phi_t, threshold)
    for step in STEPS:
        after = np.nonzero(instants > step)[0]
        track = rises[rises > step]
        if after.size == 0 or track.size == 0:
            raise ModelError(f"no track phase after the step at {step:g} s")
        size = held[after[0]] - held[after[0] - 1]
        constants.append(fit.settling_constant(time, vhold, track[0], instants[after[0]],
                                               PERIOD, size))

    reported = {
        "corner":            corner,
        "settling_tau_s":    worst(constants)[1],
        "pedestal_v":        pedestal,
        "chold_f":           echoed(noise_log, "noise_chold_pf") * 1e-12,
        "ktc_v":             echoed(noise_log, "noise_ktc_uv") * 1e-6,
        "noise_gain":        echoed(noise_log, "noise_gain"),
        "delay_levels_v":    tone_levels,
        "delay_at_levels_s": delays,
    }
    return Parameters(polynomial, delay, echoed(noise_log, "noise_vn_uv") * 1e-6, reported)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def results():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    seed = int(number(os.environ.get("SIGNOFF_SEED", "").strip() or "1", "SIGNOFF_SEED"))
    cells = netlist_cells(netlist)

    # block runs
    noise_log = simulate(folder, "model_noise",
                         prepare(BENCHES / "model_noise.sp", header, netlist, cells), [])
    simulate(folder, "model_transfer",
             prepare(BENCHES / "model_transfer.sp", header, netlist, cells),
             ["model_held.dat", "model_input.dat"])
    sine_record(folder / "model_held.dat", folder / "sfdr.dat", RECORD_END)

    # parameters go through their file, as a user of the model reads them
    save(fitted(folder, noise_log, vdd / 2, corner), folder / "model.json")
    parameters = load(folder / "model.json")
    predicted = figures(parameters, seed)
    transistor = transistor_sfdr(["--samples", "128", "--cycles", "59", "--amplitude", "0.1",
                                  "--threshold", str(vdd / 2), str(folder / "sfdr.dat")])

    levels = parameters.reported["delay_levels_v"]
    delays = parameters.reported["delay_at_levels_s"]
    printed = {
        "gain":              parameters.gain,
        "offset_mv":         parameters.offset * 1e3,
        "delay_low_ps":      delays[0] * 1e12,
        "delay_mid_ps":      delays[1] * 1e12,
        "delay_high_ps":     delays[2] * 1e12,
        "delay_spread_ps":   (max(delays) - min(delays)) * 1e12,
        "level_low_mv":      levels[0] * 1e3,
        "level_high_mv":     levels[2] * 1e3,
        "settling_tau_ps":   parameters.reported["settling_tau_s"] * 1e12,
        "pedestal_mv":       parameters.reported["pedestal_v"] * 1e3,
        "noise_est_uv":      parameters.noise * 1e6,
        "ktc_uv":            parameters.reported["ktc_v"] * 1e6,
        "chold_pf":          parameters.reported["chold_f"] * 1e12,
        **predicted,
        "transistor_sfdr_db": transistor["sfdr_db"],
        "sfdr_error_db":     abs(predicted["model_sfdr_db"] - transistor["sfdr_db"]),
    }
    return printed


if __name__ == "__main__":
    run("model.bench", lambda arguments: results())
