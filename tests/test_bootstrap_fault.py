# ----------------------------------------------------------------------------
# test_bootstrap_fault.py    gate pull-down held off in the bootstrap
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "bootstrap_gate_held.patch"


def devices(project):
    spice = (project / "cells" / "cacfol_bootstrap.spice").read_text()
    body = spice.split(".subckt cacfol_bootstrap")[1].split(".ends")[0]
    found = {}
    for line in body.splitlines():
        fields = line.split("$")[0].split()
        if fields and re.match(r"xm", fields[0]):
            found[fields[0]] = fields[1:5]
    return found


def layout_gate(project):
    script = (project / "layout" / "cacfol_bootstrap.tcl").read_text()
    table = script.split("set mos_table {")[1].split("}")[0]
    rows = [line.split() for line in table.splitlines() if line.split()[:1] == ["xmdn"]]
    assert len(rows) == 1
    return rows[0][6], script.split("# xmdn gate to ")[1].split("\n")[0]


def test_patch_moves_only_the_pull_down_gate_in_both_views(tmp_path):
    for folder in ("cells", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    clean = devices(tmp_path)
    assert clean["xmdn"] == ["mid", "phi_h", "vss", "vss"]
    assert layout_gate(tmp_path) == ("phi_h", "phi_h")

    process = subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCH)],
                             cwd=tmp_path, capture_output=True, text=True, timeout=30)
    assert process.returncode == 0, process.stdout + process.stderr
    assert "offset" not in process.stdout and "fuzz" not in process.stdout

    faulty = devices(tmp_path)
    assert faulty["xmdn"] == ["mid", "vss", "vss", "vss"]
    assert layout_gate(tmp_path) == ("vss", "vss")
    assert {name: pins for name, pins in faulty.items() if name != "xmdn"} == \
        {name: pins for name, pins in clean.items() if name != "xmdn"}
