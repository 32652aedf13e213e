"""Folds the fingers of Magic's extraction of a cell into one device each, for simulation.

Magic writes each drawn finger as a device of its own. Fingers in parallel (same model, length,
finger width, gate, body, and the same two source and drain nets in either order) become one
instance of one finger with m = k copies: w and l stay the finger's, so the model takes the same
bin and the same width terms as for each finger alone, and ad, as, pd and ps are the fingers'
sums, taken in the first finger's source and drain order, over k. The copies of an m share one
mismatch draw, and the kit divides that draw by the square root of l * w * mult, so mult = k
gives the one draw the spread of the whole area, as k independent fingers have in their sum.
Fingers of unequal width are kept apart. A dummy whose four terminals are one net carries no
current and no charge, and is dropped. Capacitors between the same two nets are summed into one.

Nets that hold their level through a run (the slice's plate enables and trim plates, driven from
registers that change only between codes) may be named as held. A capacitor that touches a held
net then goes to ground from each of its two nets that is not a supply: a coupling from a held net
to a moving one loads the moving net as before and no longer carries the held net's (absent)
movement to it, and the held net keeps its load for its driver. Lines of any other kind stop the
script.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

SIZES = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def parameters(words, line):
    found = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        try:
            found[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"parameter {word!r} is not a number in: {line}") from None
    for key in ("w", "l"):
        if key not in found:
            raise NetlistError(f"no {key} in: {line}")
    return found


def number(value):
    return f"{value:.6g}"


def merge(text, held=None, ground=None, supplies=()):
    """The folded netlist and a count of (devices in, devices out, dummies dropped, capacitors in, capacitors out).

    held is a regular expression that matches the whole name of each held net; ground and supplies
    name the cell's ground and supply nets.
    """
    header, footer = [], []
    devices = OrderedDict()
    capacitors = OrderedDict()
    counts = {"devices": 0, "dummies": 0, "capacitors": 0}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            if not inside:
                (footer if inside is None else header).append(line)
            continue
        if line.startswith("+"):
            raise NetlistError(f"continuation lines are not read: {line}")
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError("a second .subckt before .ends")
            inside = True
            header.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside = None
            footer.append(line)
            continue
        if not inside:
            raise NetlistError(f"line outside the subcircuit: {line}")
        if head.startswith("x") or head.startswith("m"):
            if len(words) < 8:
                raise NetlistError(f"device line too short: {line}")
            drain, gate, source, body, model = words[1:6]
            sizes = parameters(words[6:], line)
            counts["devices"] += 1
            if drain == gate == source == body:
                counts["dummies"] += 1
                continue
            if any(sizes.get(count, 1) != 1 for count in ("nf", "m", "mult")):
                raise NetlistError(f"a device of more than one finger or copy is not read: {line}")
            key = (model, sizes["l"], sizes["w"], gate, body, frozenset((drain, source)))
            folded = devices.setdefault(key, {"name": words[0], "drain": drain, "source": source,
                                              "sizes": dict.fromkeys(SIZES, 0.0), "fingers": 0})
            folded["fingers"] += 1
            same_way = drain == folded["drain"]
            for size in SIZES:
                folded["sizes"][size if same_way else SWAPPED[size]] += sizes.get(size, 0.0)
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"capacitor line is not NAME A B VALUE: {line}")
            try:
                value = float(words[3])
            except ValueError:
                raise NetlistError(f"capacitor value is not a number: {line}") from None
            counts["capacitors"] += 1
            if words[1] == words[2]:
                continue
            pair = tuple(sorted(words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + value
        else:
            raise NetlistError(f"line of unknown kind: {line}")
    if inside is not None:
        raise NetlistError("no complete .subckt ... .ends")
    if not devices:
        raise NetlistError("no devices")
    if held is not None:
        capacitors = grounded(capacitors, held, ground, supplies)

    body = []
    for (model, length, width, gate, bulk, _), folded in devices.items():
        sizes = folded["sizes"]
        fingers = folded["fingers"]
        words = [folded["name"], folded["drain"], gate, folded["source"], bulk, model,
                 f"w={number(width)}", f"l={number(length)}"]
        words += [f"{size}={number(sizes[size] / fingers)}" for size in SIZES]
        words += [f"mult={fingers}", f"m={fingers}"]
        body.append(" ".join(words))
    for index, ((a, b), value) in enumerate(capacitors.items()):
        body.append(f"Cx{index} {a} {b} {value:.6g}")
    summary = (counts["devices"], len(devices), counts["dummies"], counts["capacitors"], len(capacitors))
    lines = header + body + footer
    return "\n".join(lines) + "\n", summary


def grounded(capacitors, held, ground, supplies):
    """Capacitors with each one that touches a held net moved to ground from both of its nets."""
    pattern = re.compile(held)
    nets = {net for pair in capacitors for net in pair}
    rails = {ground, *supplies}
    if ground not in nets:
        raise NetlistError(f"the ground net {ground} has no capacitor")
    matched = {net for net in nets if pattern.fullmatch(net)}
    if not matched:
        raise NetlistError(f"no net matches the held pattern {held}")
    if matched & rails:
        raise NetlistError("a supply is named as held: " + ", ".join(sorted(matched & rails)))
    moved = OrderedDict()
    for (a, b), value in capacitors.items():
        if a in matched or b in matched:
            targets = [(net, ground) for net in (a, b) if net not in rails]
        else:
            targets = [(a, b)]
        for net, other in targets:
            pair = tuple(sorted((net, other)))
            moved[pair] = moved.get(pair, 0.0) + value
    return moved


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--held", help="regular expression for the whole name of each net that holds its level")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--supply", action="append", default=[])
    args = parser.parse_args()
    try:
        text, (devices, folded, dummies, capacitors, summed) = merge(args.extracted.read_text(), args.held, args.ground, args.supply)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge: {error}")
    note = (f"* generated by sorrel/fingers.py from {args.extracted}: {devices} devices folded to {folded}, "
            f"{dummies} shorted dummies dropped, {capacitors} capacitors summed to {summed}"
            + (f", those on nets matching {args.held} moved to {args.ground}" if args.held else "") + "\n")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(note + text)
    print(note.strip("* \n"))


if __name__ == "__main__":
    main()
