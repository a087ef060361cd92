# ----------------------------------------------------------------------------
# test_merge_fingers.py    extracted fingers merged into devices
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_merge(source, merged):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(merged)],
                          capture_output=True, text=True, timeout=60)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line[:1] in "Xx":
            fields = line.split()
            found[fields[0]] = (fields[1:6], dict(field.split("=", 1) for field in fields[6:]))
    return found


def test_fingers_merge_with_swapped_areas(tmp_path):
    merged = tmp_path / "merged.spice"
    process = run_merge(CASES / "extracted_fingers.spice", merged)
    assert process.returncode == 0, process.stderr
    assert "devices_extracted = 5" in process.stdout
    assert "devices_merged = 3" in process.stdout

    found = devices(merged)
    nets, values = found["X0"]
    assert nets == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert values["ng"] == "3"
    assert float(values["w"]) == pytest.approx(15e-6)

    # X1 has drain and source the other way round, so its as counts as ad
    assert float(values["ad"]) == pytest.approx(1e-12 + 2e-12 + 1e-12)
    assert float(values["as"]) == pytest.approx(2e-12 + 1e-12 + 2e-12)
    assert float(values["pd"]) == pytest.approx(4e-6 + 6e-6 + 4e-6)
    assert float(values["ps"]) == pytest.approx(6e-6 + 4e-6 + 6e-6)

    # another finger width stays apart, other devices and wiring stay as they were
    assert found["X3"][1]["ng"] == "1"
    assert float(found["X3"][1]["w"]) == pytest.approx(2e-6)
    assert found["X4"][0][:3] == ["a", "vss", "cap_cmim"]
    assert "Cw0 a vss 1.5e-15" in merged.read_text()


def test_missing_netlist_fails(tmp_path):
    process = run_merge(CASES / "absent.spice", tmp_path / "merged.spice")
    assert process.returncode != 0
    assert not (tmp_path / "merged.spice").exists()


def test_garbled_value_fails(tmp_path):
    process = run_merge(CASES / "extracted_garbled.spice", tmp_path / "merged.spice")
    assert process.returncode != 0
    assert "2q" in process.stderr
    assert not (tmp_path / "merged.spice").exists()


def run_caps(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "net_caps.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_net_caps_sum_both_ends():
    process = run_caps(CASES / "net_caps.spice", "b", "a")
    assert process.returncode == 0, process.stderr
    assert "b_ff = 2.25" in process.stdout
    assert "a_ff = 3.50" in process.stdout


def test_net_caps_unknown_net_fails():
    process = run_caps(CASES / "extracted_fingers.spice", "a", "nowhere")
    assert process.returncode != 0
    assert "nowhere" in process.stderr


def test_net_caps_garbled_value_fails():
    process = run_caps(CASES / "net_caps_garbled.spice", "a")
    assert process.returncode != 0
    assert "1.5q" in process.stderr
