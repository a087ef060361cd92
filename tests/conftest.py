# ----------------------------------------------------------------------------
# conftest.py    entry-point runner shared by the measurement tests
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

sys.path.insert(0, str(ROOT))


class Result:
    def __init__(self, process):
        self.returncode = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.figures = {}
        for line in process.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))


@pytest.fixture
def run_measure():
    def run(module, *arguments, folder=None, vdd="1.2"):
        environment = {key: value for key, value in os.environ.items()
                       if not key.startswith("SIGNOFF_")}
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        if vdd is not None:
            environment["SIGNOFF_VDD"] = vdd
        process = subprocess.run(
            [sys.executable, "-m", f"measure.{module}", *map(str, arguments)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
        return Result(process)
    return run
