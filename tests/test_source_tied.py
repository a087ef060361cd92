# ----------------------------------------------------------------------------
# test_source_tied.py    comparison buffer differs only in M1's well
# ----------------------------------------------------------------------------

from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"


def devices(name):
    lines = {}
    for line in (CELLS / f"{name}.spice").read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        fields = line.split()
        lines[fields[0]] = fields[1:]
    return lines


def test_only_the_well_of_m1_differs():
    product = devices("cacfol_fvf")
    comparison = devices("cacfol_fvf_source_tied")
    assert product.keys() == comparison.keys()

    differing = [name for name in product if product[name] != comparison[name]]
    assert differing == ["xm1"]

    # drain gate source well, then the sizes
    assert product["xm1"][3] == "vin"
    assert comparison["xm1"][3] == "vout"
    assert product["xm1"][:3] == comparison["xm1"][:3]
    assert product["xm1"][4:] == comparison["xm1"][4:]


def test_same_ports():
    def ports(name):
        for line in (CELLS / f"{name}.spice").read_text().splitlines():
            if line.startswith(".subckt"):
                return line.split()[2:]
    assert ports("cacfol_fvf") == ports("cacfol_fvf_source_tied")
