"""Parallel fingers of an extracted netlist merged into one device each, in the schematic's form.

Magic extracts one device for every drawn finger. A group of fingers on the same four nets, model and length
is written as one device with the summed width, the finger count and the summed junction areas and perimeters,
and no multiplier, because the kit's mismatch term divides by the device's own width: a group written as one
finger's width with m=n would draw the mismatch of a single finger.
"""

import argparse
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def cards(text):
    """Lines of a netlist with continuations joined, each with its first line number."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not found:
                raise MergeError(f"line {number}: a continuation with nothing before it")
            found[-1][1] += " " + line[1:].strip()
        else:
            found.append([number, line.rstrip()])
    return found


def transistor(number, card):
    """(name, drain, gate, source, body, model, sizes) of a transistor card, or None for any other card."""
    words = card.split()
    if len(words) < 6 or words[0][0] not in "xX" or not TRANSISTOR.match(words[5]):
        return None
    sizes = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in SIZES:
            raise MergeError(f"line {number}: {word!r} is not one of {', '.join(SIZES)}")
        try:
            sizes[key] = float(value)
        except ValueError:
            raise MergeError(f"line {number}: {word!r} is not a number") from None
    missing = [key for key in SIZES if key not in sizes]
    if missing:
        raise MergeError(f"line {number}: {words[0]} lacks {', '.join(missing)}")
    return words[0], words[1], words[2], words[3], words[4], words[5], sizes


def ports(text, name):
    """Port names of subcircuit name in a netlist."""
    for _, card in cards(text):
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise MergeError(f"no subcircuit {name}")


def merge(text, name=None, order_of_ports=None):
    """The netlist with every group of parallel fingers written as one device, other cards unchanged.

    A merged device takes the place of its group's first finger. Fingers whose drain and source are swapped
    against that first one are added with their junctions swapped. With name and order_of_ports, the first
    .subckt line is written anew with them, because a flattened cell carries no ports of its own.
    """
    groups = {}
    order = []
    nets = set()
    header = None
    for number, card in cards(text):
        if order_of_ports is not None and header is None and card.lower().startswith(".subckt"):
            header = f".subckt {name} {' '.join(order_of_ports)}"
            order.append(header)
            continue
        words = card.split()
        if words and words[0][0] in "xXcCrR":
            nets.update(words[1:3] if words[0][0] in "cCrR" else words[1:5])
        device = transistor(number, card)
        if device is None:
            order.append(card)
            continue
        name, drain, gate, source, body, model, sizes = device
        key = (model, gate, body, frozenset((drain, source)), sizes["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        group["fingers"] += 1
        group["w"] += sizes["w"]
        group["ad"] += sizes["as" if swapped else "ad"]
        group["as"] += sizes["ad" if swapped else "as"]
        group["pd"] += sizes["ps" if swapped else "pd"]
        group["ps"] += sizes["pd" if swapped else "ps"]
    if not groups:
        raise MergeError("the netlist holds no transistor")
    if order_of_ports is not None:
        if header is None:
            raise MergeError("the netlist holds no .subckt line")
        absent = [port for port in order_of_ports if port not in nets]
        if absent:
            raise MergeError(f"no device or capacitor reaches the ports {', '.join(absent)}")
    lines = []
    for entry in order:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        model, gate, body, _, length = entry
        group = groups[entry]
        lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                     f"w={group['w']:.6g} l={length:.6g} nf={group['fingers']} "
                     f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return "\n".join(lines) + "\n", sum(group["fingers"] for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/merge_fingers.py")
    parser.add_argument("extracted", help="netlist with one device a finger")
    parser.add_argument("merged", help="netlist to write")
    parser.add_argument("--schematic", help="netlist whose subcircuit gives the name and order of the ports")
    parser.add_argument("--cell", help="that subcircuit's name")
    arguments = parser.parse_args(argv)
    try:
        if (arguments.schematic is None) != (arguments.cell is None):
            raise MergeError("--schematic and --cell go together")
        order_of_ports = None
        for path in filter(None, (arguments.extracted, arguments.schematic)):
            if not Path(path).is_file():
                raise MergeError(f"{path}: no such file")
        if arguments.schematic:
            order_of_ports = ports(Path(arguments.schematic).read_text(), arguments.cell)
        text, fingers, devices = merge(Path(arguments.extracted).read_text(), arguments.cell, order_of_ports)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(arguments.merged).write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
