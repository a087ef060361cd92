# ----------------------------------------------------------------------------
# test_noise.py    known noise densities grouped by contributor
# ----------------------------------------------------------------------------

import numpy as np
import pytest

FREQUENCY = np.logspace(3, 9, 121)
WHITE     = 2e-9
CORNER    = 1e6

GROUPS = ["--group", "m1=xfvf.xm1.", "--group", "source=rsrc"]


def raw_text(columns, points=None, flags="real"):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [
        "Title: noise case",
        "Plotname: Noise Spectral Density Curves",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table) if points is None else points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def known_columns():
    # M1 has a white and a 1/f part, the source is white, the capacitor's
    # series resistor belongs to no group
    white = np.full_like(FREQUENCY, WHITE)
    flicker = WHITE * np.sqrt(CORNER / FREQUENCY)
    series = np.full_like(FREQUENCY, WHITE / 10)
    m1 = np.sqrt(white ** 2 + flicker ** 2)
    total = np.sqrt(m1 ** 2 + white ** 2 + series ** 2)
    return {
        "frequency": FREQUENCY,
        "inoise_spectrum": total,
        "onoise_n.xfvf.xm1.nsg13_lv_pmos": m1,
        "onoise_n.xfvf.xm1.nsg13_lv_pmos_flicker": flicker,
        "onoise_n.xfvf.xm1.nsg13_lv_pmos_idid": white,
        "onoise_r.xfvf.xcx.r1": series,
        "onoise_r.xfvf.xcx.r1_thermal": series,
        "onoise_rsrc": white,
        "onoise_rsrc_thermal": white,
        "onoise_spectrum": total,
    }


def test_known_groups(run_measure, tmp_path):
    (tmp_path / "noise.raw").write_text(raw_text(known_columns()))
    result = run_measure("noise", *GROUPS, "noise.raw", folder=tmp_path)
    assert result.returncode == 0, result.stderr

    span = FREQUENCY[-1] - FREQUENCY[0]
    m1 = np.sqrt(WHITE ** 2 * span + WHITE ** 2 * CORNER * np.log(FREQUENCY[-1] / FREQUENCY[0]))
    source = WHITE * np.sqrt(span)
    other = WHITE / 10 * np.sqrt(span)
    assert result.figures["vn_m1_uv"] == pytest.approx(m1 * 1e6, rel=1e-4)
    assert result.figures["vn_source_uv"] == pytest.approx(source * 1e6, rel=1e-4)
    assert result.figures["vn_other_uv"] == pytest.approx(other * 1e6, rel=1e-4)
    assert result.figures["vn_sum_uv"] == pytest.approx(
        np.sqrt(m1 ** 2 + source ** 2 + other ** 2) * 1e6, rel=1e-4)


def test_garbled_value_fails(run_measure, tmp_path):
    text = raw_text(known_columns()).replace("e-09", "e-0g", 1)
    (tmp_path / "noise.raw").write_text(text)
    result = run_measure("noise", *GROUPS, "noise.raw", folder=tmp_path)
    assert result.returncode != 0
    assert result.figures == {}
    assert "not a number" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda columns: columns.update(onoise_spectrum=columns["onoise_spectrum"] * 1.2),
     "groups add to"),
    (lambda columns: [columns.pop(name) for name in list(columns)
                      if name.startswith("onoise_") and name != "onoise_spectrum"],
     "no device contributions"),
    (lambda columns: columns.pop("onoise_spectrum"), "no onoise_spectrum"),
])
def test_inconsistent_file_fails(run_measure, tmp_path, change, message):
    columns = known_columns()
    change(columns)
    (tmp_path / "noise.raw").write_text(raw_text(columns))
    result = run_measure("noise", *GROUPS, "noise.raw", folder=tmp_path)
    assert result.returncode != 0
    assert result.figures == {}
    assert message in result.stderr


@pytest.mark.parametrize("points, flags, message", [
    (100, "real", "expected"),
    (None, "complex", "not a real-valued"),
])
def test_broken_header_fails(run_measure, tmp_path, points, flags, message):
    (tmp_path / "noise.raw").write_text(raw_text(known_columns(), points, flags))
    result = run_measure("noise", *GROUPS, "noise.raw", folder=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_overlapping_groups_fail(run_measure, tmp_path):
    (tmp_path / "noise.raw").write_text(raw_text(known_columns()))
    result = run_measure("noise", *GROUPS, "--group", "buffer=xfvf.", "noise.raw",
                         folder=tmp_path)
    assert result.returncode != 0
    assert "falls in groups" in result.stderr


def test_prefix_names_every_figure(run_measure, tmp_path):
    (tmp_path / "noise.raw").write_text(raw_text(known_columns()))
    plain = run_measure("noise", *GROUPS, "noise.raw", folder=tmp_path)
    named = run_measure("noise", *GROUPS, "--prefix", "se_", "noise.raw", folder=tmp_path)
    assert named.returncode == 0, named.stderr
    assert named.figures == {f"se_{key}": value for key, value in plain.figures.items()}


@pytest.mark.parametrize("prefix", ["se", "SE_", "1_"])
def test_bad_prefix_fails(run_measure, tmp_path, prefix):
    (tmp_path / "noise.raw").write_text(raw_text(known_columns()))
    result = run_measure("noise", *GROUPS, "--prefix", prefix, "noise.raw", folder=tmp_path)
    assert result.returncode != 0
    assert result.figures == {}
    assert "prefix" in result.stderr
