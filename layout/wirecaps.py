"""Writes the extracted wire capacitance of the slice's nets into the CW estimates of cells/slice.sch."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CAPACITOR = re.compile(r"^C \{devices/capa\.sym\} (\S+) (\S+) .*\{name=(CW\w*) .*value=(\S+?)f ")
LABEL = re.compile(r"^C \{devices/lab_pin\.sym\} (\S+) (\S+) .*lab=(\S+)\}")


def net_capacitance(extracted):
    """Sum of the extracted capacitors on each net, in fF, coupling capacitors counted on both nets."""
    total = defaultdict(float)
    for line in extracted.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            value = float(words[3]) * 1e15
            total[words[1]] += value
            total[words[2]] += value
    return total


def estimates(lines):
    """Line index, name and net of every wire estimate; its net is the label on its upper pin."""
    labels = {}
    for line in lines:
        found = LABEL.match(line)
        if found:
            labels[(float(found[1]), float(found[2]))] = found[3]
    found_all = []
    for index, line in enumerate(lines):
        found = CAPACITOR.match(line)
        if found:
            pin = (float(found[1]), float(found[2]) - 30)
            if pin not in labels:
                raise SystemExit(f"{found[3]} has no label on its upper pin")
            found_all.append((index, found[3], labels[pin]))
    return found_all


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted/slice.spice"))
    parser.add_argument("--schematic", type=Path, default=Path("cells/slice.sch"))
    arguments = parser.parse_args()

    total = net_capacitance(arguments.extracted)
    lines = arguments.schematic.read_text().split("\n")
    for index, name, net in estimates(lines):
        if net not in total:
            raise SystemExit(f"{name}: net {net} is not in {arguments.extracted}")
        value = f"value={total[net]:.1f}f "
        lines[index] = re.sub(r"value=\S+?f ", value, lines[index])
        print(f"{name:8} {net:8} {total[net]:6.1f} fF")
    arguments.schematic.write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
