# ----------------------------------------------------------------------------
# test_hold_cap_fault.py    quarter hold capacitor in schematic and layout
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "hold_cap_quarter.patch"


def hold_units(project):
    spice = (project / "cells" / "cacfol_hold_cap.spice").read_text()
    body = spice.split(".subckt cacfol_hold_cap")[1].split(".ends")[0]
    capacitors = [line for line in body.splitlines() if re.match(r"\s*x\S*\s.*\bcap_cmim\b", line)]

    script = (project / "layout" / "cacfol_core.tcl").read_text()
    table = script.split("set cap_table {")[1].split("}")[0]
    rows = [line.split() for line in table.splitlines() if line.split()[:1] == ["xhold"]]
    assert len(rows) == 1
    return len(capacitors), int(rows[0][2])


def test_patch_leaves_one_unit_in_both_views(tmp_path):
    for folder in ("cells", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    assert hold_units(tmp_path) == (4, 4)

    process = subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCH)],
                             cwd=tmp_path, capture_output=True, text=True, timeout=30)
    assert process.returncode == 0, process.stdout + process.stderr
    assert "offset" not in process.stdout and "fuzz" not in process.stdout
    assert hold_units(tmp_path) == (1, 1)
