# ----------------------------------------------------------------------------
# merge_fingers.py    extracted MOS fingers merged back into devices
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
UNIT       = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER     = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * UNIT[match.group(2)]


def parameters(fields, where):
    found = OrderedDict()
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"{where}: expected name=value, found {field!r}")
        name, text = field.split("=", 1)
        found[name] = text
    return found


def merge(lines):
    """Fingers with the same model, nets, length and finger width become one
    device with ng fingers, whose width and junction areas are the sums.
    Drain and source are symmetric, so a finger drawn the other way round
    joins the same device with its areas swapped."""
    kept = []
    devices = OrderedDict()
    inside = False

    for number, line in enumerate(lines, 1):
        where = f"line {number}"
        fields = line.split()
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        if fields and fields[0].lower() == ".subckt":
            if inside:
                raise NetlistError(f"{where}: nested .subckt")
            inside = True
        if fields and fields[0].lower() == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            kept.extend(render(devices))
            devices.clear()
            inside = False
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
            kept.append(line)
            continue

        drain, gate, source, bulk, model = fields[1:6]
        values = parameters(fields[6:], where)
        for name in ("w", "l", "ad", "as", "pd", "ps"):
            if name not in values:
                raise NetlistError(f"{where}: {fields[0]} has no {name}")
        if "ng" in values and value(values["ng"], where) != 1:
            raise NetlistError(f"{where}: {fields[0]} has ng={values['ng']} already")
        if "m" in values:
            raise NetlistError(f"{where}: {fields[0]} has m=, which does not merge")

        swapped = drain > source
        if swapped:
            drain, source = source, drain
        extra = tuple((name, text) for name, text in values.items()
                      if name not in ("w", "l", "ad", "as", "pd", "ps"))
        key = (model, drain, gate, source, bulk, values["w"], values["l"], extra)
        device = devices.setdefault(key, {"name": fields[0], "fingers": 0,
                                          "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        device["fingers"] += 1
        device["ad"] += value(values["as" if swapped else "ad"], where)
        device["as"] += value(values["ad" if swapped else "as"], where)
        device["pd"] += value(values["ps" if swapped else "pd"], where)
        device["ps"] += value(values["pd" if swapped else "ps"], where)

    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    return kept


def render(devices):
    lines = []
    for (model, drain, gate, source, bulk, width, length, extra), device in devices.items():
        fingers = device["fingers"]
        total = value(width, device["name"]) * fingers
        words = [device["name"], drain, gate, source, bulk, model,
                 f"w={total:.6g}", f"l={length}", f"ng={fingers}",
                 f"ad={device['ad']:.6g}", f"as={device['as']:.6g}",
                 f"pd={device['pd']:.6g}", f"ps={device['ps']:.6g}"]
        words += [f"{name}={text}" for name, text in extra]
        lines.append(" ".join(words))
    return lines


def main():
    parser = argparse.ArgumentParser(prog="merge_fingers.py")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    options = parser.parse_args()

    source = Path(options.extracted)
    if not source.is_file():
        sys.exit(f"merge_fingers.py: error: no extracted netlist at {source}")
    lines = source.read_text().splitlines()
    try:
        merged = merge(lines)
    except NetlistError as error:
        sys.exit(f"merge_fingers.py: error: {source}: {error}")
    if not any(line.lower().startswith(".subckt") for line in merged):
        sys.exit(f"merge_fingers.py: error: {source} holds no .subckt")

    before = sum(1 for line in lines if line[:1] in "Xx")
    after = sum(1 for line in merged if line[:1] in "Xx")
    header = ["* generated by layout/merge_fingers.py from Magic's extraction; do not edit"]
    Path(options.merged).write_text("\n".join(header + merged) + "\n")
    print(f"devices_extracted = {before}")
    print(f"devices_merged = {after}")


if __name__ == "__main__":
    main()
