# ----------------------------------------------------------------------------
# test_rules.py    layout rule counts on drawn cases
# ----------------------------------------------------------------------------

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
MAKER  = Path(__file__).resolve().parent / "cases" / "make_rule_cases.py"
FIGURE = re.compile(r"^(\w+) = (\d+)$")

FIGURES = [
    "lu_b_violations",
    "m1_wide_space_violations", "m1_10um_space_violations",
    "m2_wide_space_violations", "m2_10um_space_violations",
    "m3_wide_space_violations", "m3_10um_space_violations",
    "m4_wide_space_violations", "m4_10um_space_violations",
    "m5_wide_space_violations", "m5_10um_space_violations",
    "tm2_wide_space_violations",
]


def run_rules(*arguments):
    process = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in process.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = int(match.group(2))
    return process, figures


# the cases are drawn afresh for each session, because no GDS is committed
@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    spec = importlib.util.spec_from_file_location("make_rule_cases", MAKER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.write_cases(folder)
    return folder


def load_rules():
    spec = importlib.util.spec_from_file_location("rules", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_clean_case_counts_nothing(cases):
    process, figures = run_rules(cases / "clean.gds", "clean")
    assert process.returncode == 0, process.stderr
    assert list(figures) == FIGURES
    assert all(count == 0 for count in figures.values())


def test_every_rule_counts_once(cases):
    process, figures = run_rules(cases / "every_rule.gds", "every_rule")
    assert process.returncode == 0, process.stderr
    assert figures == {name: 1 for name in FIGURES}


# A tie grown by half or twice the distance turns the far or the near case.
# The long strip is out of reach only at its far end, a stricter reading
# than the kit's deck, which passes any N+ shape touching the grown tie.
COUNTED = [
    ("lu.gds",        "lu_far",        {"lu_b_violations": 1}),
    ("lu.gds",        "lu_near",       {}),
    ("lu.gds",        "lu_well",       {"lu_b_violations": 1}),
    ("lu.gds",        "lu_strip",      {"lu_b_violations": 1}),
    ("metal1.gds",    "m1_close",      {"m1_wide_space_violations": 1}),
    ("metal1.gds",    "m1_legal",      {}),
    ("metal1.gds",    "m1_narrow",     {}),
    ("metal1.gds",    "m1_wide_pair",  {"m1_wide_space_violations": 1}),
    ("metal1.gds",    "m1_abutted",    {"m1_wide_space_violations": 1}),
    ("metal3.gds",    "m3_run_short",  {}),
    ("metal3.gds",    "m3_run_long",   {"m3_wide_space_violations": 1}),
    ("metal3.gds",    "m3_at_width",   {}),
    ("metal3.gds",    "m3_over_width", {"m3_wide_space_violations": 1}),
    ("metal3.gds",    "m3_10um_short", {}),
    ("metal3.gds",    "m3_10um_long",  {"m3_10um_space_violations": 1}),
    ("metal3.gds",    "m3_10um_close", {"m3_wide_space_violations": 1,
                                        "m3_10um_space_violations": 1}),
    ("topmetal2.gds", "tm2_short",     {}),
    ("topmetal2.gds", "tm2_long",      {"tm2_wide_space_violations": 1}),
    ("topmetal2.gds", "tm2_inductor",  {}),
]


@pytest.mark.parametrize("file, cell, counts", COUNTED, ids=[case[1] for case in COUNTED])
def test_case_counts(cases, file, cell, counts):
    process, figures = run_rules(cases / file, cell)
    assert process.returncode == 0, process.stderr
    expected = {name: counts.get(name, 0) for name in FIGURES}
    assert figures == expected


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

BROKEN = [
    ("absent.gds",     "clean",       "no such layout file"),
    ("garbled.gds",    "clean",       "cannot read"),
    ("clean.gds",      "cacfol_core", "no cell named cacfol_core"),
    ("no_active.gds",  "no_active",   "no Activ"),
]


@pytest.mark.parametrize("file, cell, message", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_input_fails(cases, file, cell, message):
    process, figures = run_rules(cases / file, cell)
    assert process.returncode != 0
    assert figures == {}
    assert message in process.stderr


def test_missing_arguments_fail(cases):
    process, figures = run_rules(cases / "clean.gds")
    assert process.returncode != 0
    assert figures == {}


# ----------------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------------

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def test_rule_values_match_kit():
    rules = load_rules()
    table = json.loads((KIT / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())
    values = table["drc_rules"]
    assert rules.LU_B_DISTANCE == values["LU_b"]
    for name, rule, layer, width, run, space in rules.WIDE_RULES:
        key = rule.replace(".", "_")
        if layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
            key = "Mn_" + key.split("_")[1]
        assert (width, run, space) == (values[key + "_w"], values[key + "_cr"], values[key]), name


def test_layer_numbers_match_kit():
    rules = load_rules()
    text = (KIT / "sg13g2.lyp").read_text()
    sources = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)</source>", text))
    for name, (layer, datatype) in rules.LAYERS.items():
        full = name if "." in name else name + ".drawing"
        assert sources[full] == f"{layer}/{datatype}", name


# ----------------------------------------------------------------------------
# Gate used by CI
# ----------------------------------------------------------------------------

def test_require_zero_passes_a_clean_layout(cases):
    process, figures = run_rules(cases / "clean.gds", "clean", "--require-zero")
    assert process.returncode == 0, process.stderr
    assert set(figures.values()) == {0}


def test_require_zero_fails_on_any_count(cases):
    process, figures = run_rules(cases / "every_rule.gds", "every_rule", "--require-zero")
    assert process.returncode == 1
    assert figures["lu_b_violations"] == 1
    assert "lu_b_violations" in process.stderr
