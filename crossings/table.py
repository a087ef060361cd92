#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# table.py    crossing runs against the specification limits
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from datasheet.runs import rst_table  # noqa: E402

# figure judged for each bench, and the row that holds its limit
ROWS = {
    "loop":    [("pm_track_deg", "pm_track"), ("pm_hold_deg", "pm_hold")],
    "window":  [("hd2_dbc", "buffer_static_hd2")],
    "trackbw": [("bw_mhz", "track_bw")],
    "settle":  [("error_pct", "settling")],
    "sfdr":    [("sfdr_db", "sfdr")],
    "noise":   [("snr_est_db", "snr")],

    # pseudo-differential version
    "pd_timing": [("bp_lead_ps", "bp_lead"), ("bp_return_ps", "bp_return")],
    "pd_loop":   [("pd_pm_bias_deg", "pd_pm_bias"), ("pd_pm_track_deg", "pd_pm_track"),
                  ("pd_pm_hold_deg", "pd_pm_hold")],
    "pd_noise":  [("pd_snr_db", "pd_snr")],
    "pd_settle": [("error_pct", "pd_settling"), ("feedthrough_pct", "pd_hold_feedthrough")],
    "pd_sfdr":   [("sfdr_db", "pd_sfdr")],
}

LIMITS = [ROOT / "signoff" / "cacfol.limits.toml", ROOT / "signoff" / "cacfol.toml",
          ROOT / "signoff" / "cacfol_pd.toml"]

LABEL  = re.compile(r"^(?P<bench>[a-z]\w*) (?P<case>[^:]+?): (?P<body>.*)$")
PAIR   = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
STATUS = re.compile(r"^exit = (?P<code>-?\d+)$")
ROW    = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<value>\S+)")


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def read_limits(paths, benches):
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    limits = {}
    for bench in benches:
        for figure, name in ROWS[bench]:
            if name not in rows:
                raise TableError(f"no row {name} in {', '.join(map(str, paths))}")
            row = rows[name]
            if row.get("figure") != f"{bench}.{figure}":
                raise TableError(f"row {name} judges {row.get('figure')}, not {bench}.{figure}")
            limits[bench, figure] = (name, row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------

def read_run(path):
    path = Path(path)
    bench = path.name.split(".")[0]
    if bench not in ROWS:
        raise TableError(f"{path}: no bench {bench!r} is judged here")
    try:
        lines = [line.rstrip() for line in path.read_text().splitlines()]
    except OSError as error:
        raise TableError(f"{path}: missing run ({error.strerror})")
    lines = [line for line in lines if line]

    # command and exit status
    if not lines or not lines[0].startswith("$ "):
        raise TableError(f"{path}: no command line")
    status = STATUS.match(lines[-1])
    if not status:
        raise TableError(f"{path}: no exit status, so the run did not finish")
    command = lines[0][2:]
    output = lines[1:-1]
    label = next((match for match in map(LABEL.match, output)
                  if match and match.group("bench") == bench), None)
    case = label.group("case") if label else path.name.split(".")[1]

    # a failed run keeps its message
    if int(status.group("code")) != 0:
        if label:
            message = label.group("body")
        elif output:
            message = output[-1]
        else:
            message = f"exit status {status.group('code')} with no output"
        return {"bench": bench, "case": case, "command": command, "failure": message}

    if not label:
        raise TableError(f"{path}: no figures printed for {bench}")

    # signoff shortens a long figure list, so a row's own line stands in
    rows = {match.group("name"): match.group("value")
            for match in map(ROW.match, output) if match}
    figures = {}
    body = re.sub(r" and \d+ more$", "", label.group("body"))
    for item in body.split(", "):
        pair = PAIR.match(item.strip())
        try:
            value = float(pair.group("value")) if pair else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TableError(f"{path}: unreadable figure {item.strip()!r}")
        figures[pair.group("name")] = value
    for figure, name in ROWS[bench]:
        if figure in figures or name not in rows:
            continue
        try:
            value = float(rows[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TableError(f"{path}: unreadable row {name} ({rows[name]!r})")
        figures[figure] = value
    for figure, _ in ROWS[bench]:
        if figure not in figures:
            raise TableError(f"{path}: {bench} printed no {figure}")
    return {"bench": bench, "case": case, "command": command, "figures": figures}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def limit_text(minimum, maximum, unit):
    parts = []
    if minimum is not None:
        parts.append(f"at least {minimum:g}")
    if maximum is not None:
        parts.append(f"at most {maximum:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def table_rows(runs, limits):
    rows = []
    for run in runs:
        for figure, _ in ROWS[run["bench"]]:
            name, minimum, maximum, unit = limits[run["bench"], figure]
            if "failure" in run:
                value, status = "none", "failed to run"
            else:
                number = run["figures"][figure]
                value = f"{number:.4g}"
                held = ((minimum is None or number >= minimum)
                        and (maximum is None or number <= maximum))
                status = "met" if held else "missed"
            rows.append([run["bench"], run["case"], figure, value,
                         limit_text(minimum, maximum, unit), name, status])
    return rows


def render(runs, limits):
    header = ["bench", "case", "figure", "value", "limit", "row", "status"]
    text = rst_table(header, table_rows(runs, limits))
    failures = [run for run in runs if "failure" in run]
    if failures:
        text += "\n"
        for run in failures:
            text += f"``{run['bench']} {run['case']}``: {run['failure']}\n"
    return text


def main(arguments):
    parser = argparse.ArgumentParser(prog="table.py")
    parser.add_argument("--limits", action="append", type=Path,
                        help="TOML file with [[spec]] rows (default: the project's own)")
    parser.add_argument("runs", nargs="+", type=Path, help="BENCH.CASE.txt records")
    options = parser.parse_args(arguments)
    try:
        runs = [read_run(path) for path in options.runs]
        limits = read_limits(options.limits or LIMITS, {run["bench"] for run in runs})
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"table.py: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(render(runs, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
