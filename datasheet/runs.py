# ----------------------------------------------------------------------------
# runs.py    records and figures of datasheet simulation runs
# ----------------------------------------------------------------------------

import math
import re
import shlex
import sys
from pathlib import Path

STATUS = re.compile(r"^exit = (-?\d+)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SEED   = re.compile(r"^\.option\b.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)

# ngspice's "Error: ...", the testbenches' "error: ..." and the measure
# scripts' "measure.NAME: error: ..."
ERROR  = re.compile(r"^\s*(\S+:\s*)?(fatal )?error\b", re.IGNORECASE)


class RunError(Exception):
    pass


class Record:
    def __init__(self, path, command, status, output):
        self.path = path
        self.command = command
        self.status = status
        self.output = output
        self.folder = path.with_suffix("")
        self.words = shlex.split(command)
        if self.words[:2] != ["signoff", "sim"] or len(self.words) < 4:
            raise RunError(f"{path}: not a signoff sim command")
        self.bench = self.words[3]

    def option(self, name):
        if name not in self.words or self.words.index(name) + 1 == len(self.words):
            raise RunError(f"{self.path}: the command has no {name}")
        return self.words[self.words.index(name) + 1]

    def message(self):
        label = f"{self.bench} "
        lines = [line for line in self.output if line.startswith(label)]
        if lines:
            return lines[0]
        return self.output[-1] if self.output else f"exit status {self.status} with no output"


class Case:
    def __init__(self, name, figures=None, failure=None, seed=None):
        self.name = name
        self.figures = figures or {}
        self.failure = failure
        self.seed = seed


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_record(path):
    path = Path(path)
    try:
        lines = [line.rstrip() for line in path.read_text().splitlines()]
    except OSError as error:
        raise RunError(f"{path}: missing run record ({error.strerror})")
    lines = [line for line in lines if line]
    if not lines or not lines[0].startswith("$ "):
        raise RunError(f"{path}: no command line")
    status = STATUS.match(lines[-1])
    if not status:
        raise RunError(f"{path}: no exit status, so the run did not finish")
    return Record(path, lines[0][2:], int(status.group(1)), lines[1:-1])


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def read_case(folder, name, wanted):
    log = folder / "run.log"
    if not log.is_file():
        return Case(name, failure="no run log")
    seed = None
    deck = folder / "run.sp"
    if deck.is_file():
        match = SEED.search(deck.read_text(errors="replace"))
        seed = int(match.group(1)) if match else None

    figures = {}
    for path in (log, folder / "post.log"):
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if ERROR.match(line):
                return Case(name, failure=" ".join(line.split()), seed=seed)
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if match.group(1) in wanted and not math.isfinite(value):
                return Case(name, failure=f"unreadable figure {line.strip()!r}", seed=seed)
            figures[match.group(1)] = value

    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        return Case(name, failure=f"printed no {', '.join(missing)}", seed=seed)
    return Case(name, {figure: figures[figure] for figure in wanted}, seed=seed)


def read_cases(record, wanted, names=None):
    # Every case folder of the bench is read, or exactly the names given. A
    # run that exited with an error while every case reads clean cannot say
    # which case to trust, so then all of them count as failed.
    base = record.folder / "spec" / record.bench
    if names is None:
        names = sorted(path.name for path in base.glob("*") if path.is_dir())
        if not names:
            if record.status != 0:
                return [Case(record.bench, failure=record.message())]
            raise RunError(f"{record.path}: no run folder under {base}")
    cases = [read_case(base / name, name, wanted) for name in names]
    if record.status != 0 and not any(case.failure for case in cases):
        cases = [Case(case.name, failure=record.message(), seed=case.seed) for case in cases]
    return cases


def only_case(record, wanted):
    cases = read_cases(record, wanted)
    if len(cases) != 1:
        raise RunError(f"{record.path}: {len(cases)} run folders, one expected")
    return cases[0]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule]) + "\n"


def write_output(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    part.replace(path)


def report_failures(program, failures):
    for where, failure in failures:
        print(f"{program}: {where} failed: {failure}", file=sys.stderr)
    return 1 if failures else 0
