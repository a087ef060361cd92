# ----------------------------------------------------------------------------
# test_layout_fault.py    dropped switch tie counted by the rule script
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
PATCH   = ROOT / "tests" / "faults" / "layout_no_switch_tie.patch"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def build_and_count(project):
    build = project / "build" / "layout"
    build.mkdir(parents=True)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "../../layout/cacfol_core.tcl"],
                   cwd=build, check=True, capture_output=True, timeout=300)
    process = subprocess.run([sys.executable, str(project / "layout" / "rules.py"),
                              str(build / "cacfol_core.gds"), "cacfol_core"],
                             capture_output=True, text=True, timeout=120)
    assert process.returncode == 0, process.stderr
    return dict((name.strip(), int(value)) for name, value in
                (line.split("=") for line in process.stdout.splitlines()))


def test_dropped_switch_tie_breaks_lu_b(tmp_path):
    clean = tmp_path / "clean"
    planted = tmp_path / "planted"
    for project in (clean, planted):
        shutil.copytree(ROOT / "layout", project / "layout")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=planted, check=True, capture_output=True)

    assert build_and_count(clean)["lu_b_violations"] == 0
    assert build_and_count(planted)["lu_b_violations"] >= 1
