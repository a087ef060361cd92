# ----------------------------------------------------------------------------
# test_pd_loop_deck.py    loop bench carries the core's own bias devices
# ----------------------------------------------------------------------------

import re

from conftest import ROOT

CORE  = ROOT / "cells" / "cacfol_pd_core.spice"
BENCH = ROOT / "benches" / "pd_loop.sp"


def devices(text):
    # element lines of the kit's transistors, comments and continuations aside
    found = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if re.match(r"^x\S+\s", line) and "sg13_lv_" in line:
            fields = line.split()
            model = next(index for index, field in enumerate(fields) if field.startswith("sg13_lv_"))
            found.append((fields[0], fields[1:model], fields[model:]))
    return found


def test_bench_copies_the_core_follower_load():
    core = devices(CORE.read_text())
    assert core, "the core has no transistor of its own"
    bench = devices(BENCH.read_text())
    copies = len(re.findall(r"\scacfol_bias\s*$", BENCH.read_text(), flags=re.M))
    assert copies == 3
    for name, nodes, model in core:
        found = [entry for entry in bench if entry[0].startswith(name + "_")]
        assert len(found) == copies, f"{name} is not in every bias copy of the bench"
        for _, bench_nodes, bench_model in found:
            assert bench_model == model
            assert [node.rsplit("_", 1)[0] for node in bench_nodes] == nodes
