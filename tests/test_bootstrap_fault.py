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


def test_patch_moves_only_the_pull_down_gate(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    clean = devices(tmp_path)
    assert clean["xmdn"] == ["mid", "phi_h", "vss", "vss"]

    process = subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCH)],
                             cwd=tmp_path, capture_output=True, text=True, timeout=30)
    assert process.returncode == 0, process.stdout + process.stderr
    assert "offset" not in process.stdout and "fuzz" not in process.stdout

    faulty = devices(tmp_path)
    assert faulty["xmdn"] == ["mid", "vss", "vss", "vss"]
    assert {name: pins for name, pins in faulty.items() if name != "xmdn"} == \
        {name: pins for name, pins in clean.items() if name != "xmdn"}
