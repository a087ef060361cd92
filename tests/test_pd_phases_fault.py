# ----------------------------------------------------------------------------
# test_pd_phases_fault.py    bottom-plate phase taken from the hold phase
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "pd_bottom_from_phi_hb.patch"


def devices(project):
    spice = (project / "cells" / "cacfol_pd_phases.spice").read_text()
    body = spice.split(".subckt cacfol_pd_phases")[1].split(".ends")[0]
    found = {}
    for line in body.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].startswith("x") and len(fields) > 5:
            found[fields[0]] = fields[1:5]
    return found


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().lower().startswith("deliberate test bug")


def test_patch_moves_only_the_last_delay_stage_to_the_hold_phase(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    clean = devices(tmp_path)
    assert clean["xtd7n"] == ["tdb", "td6", "vss", "vss"]
    assert clean["xtd7p"] == ["tdb", "td6", "vdd", "vdd"]

    process = subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCH)],
                             cwd=tmp_path, capture_output=True, text=True, timeout=30)
    assert process.returncode == 0, process.stdout + process.stderr
    assert "offset" not in process.stdout and "fuzz" not in process.stdout

    faulty = devices(tmp_path)
    assert faulty["xtd7n"] == ["tdb", "phi_hbp", "vss", "vss"]
    assert faulty["xtd7p"] == ["tdb", "phi_hbp", "vdd", "vdd"]
    changed = {"xtd7n", "xtd7p"}
    assert {name: pins for name, pins in faulty.items() if name not in changed} == \
        {name: pins for name, pins in clean.items() if name not in changed}
