# ----------------------------------------------------------------------------
# net_caps.py    extracted wiring capacitance of chosen nets
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    scale = UNIT.get(text[-1].lower(), 1.0)
    number = text[:-1] if text[-1].lower() in UNIT else text
    return float(number) * scale


def main():
    parser = argparse.ArgumentParser(prog="net_caps.py")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    options = parser.parse_args()

    path = Path(options.netlist)
    if not path.is_file():
        sys.exit(f"net_caps.py: error: no netlist at {path}")

    # a coupling capacitor counts fully on both of its nets
    total = dict.fromkeys(options.nets, 0.0)
    seen = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            for net in fields[1:]:
                seen.add(net)
            continue
        try:
            value = farads(fields[3])
        except ValueError:
            sys.exit(f"net_caps.py: error: {path} line {number}: cannot read {fields[3]!r}")
        for net in fields[1:3]:
            seen.add(net)
            if net in total:
                total[net] += value

    missing = [net for net in options.nets if net not in seen]
    if missing:
        sys.exit(f"net_caps.py: error: {path} has no net {' '.join(missing)}")
    for net, value in total.items():
        print(f"{net}_ff = {value * 1e15:.2f}")


if __name__ == "__main__":
    main()
