#!/usr/bin/env python3
"""Wiring capacitance of extracted nets"""
import argparse
import itertools
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"^(?P<number>(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)(?P<suffix>[a-zA-Z]*)$")
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
TWO_NODES = "rdlvi"
FEMTO = 1e-15


class Refused(Exception):
    pass


def progress(text):
    print(f"wiring: {text}", flush=True)


def farads(text, where):
    """Value of a capacitor in farads."""
    match = NUMBER.match(text)
    if not match:
        raise Refused(f"{where}: value {text} is not a number of zero or more")
    suffix = match.group("suffix").lower()

    # SPICE ignores letters after a scale factor, so 2fF and 1pF are read as 2f and 1p
    if suffix not in SCALES and suffix.endswith("f") and suffix[:-1] in SCALES and suffix[:-1]:
        suffix = suffix[:-1]
    if suffix not in SCALES:
        raise Refused(f"{where}: value {text} has a unit suffix {match.group('suffix')} that is not known")
    return float(match.group("number")) * SCALES[suffix]


def net_of(piece):
    """Net of a piece (NET or NET__suffix), in lower case."""
    return piece.split("__", 1)[0].lower()


def statements(path):
    """Numbered statements of a SPICE file, continuation lines joined."""
    joined = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise Refused(f"{path}:{number}: continuation line with no statement before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def read_netlist(path):
    """Pieces of every net, the capacitors as (piece, piece, farads), and the netlist's ports and devices."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    lines = statements(path)
    if not lines:
        raise Refused(f"{path}: empty")

    pieces, capacitors, devices = {}, [], []
    ports = []
    opened = ended = False
    for number, line in lines:
        words = line.split()
        where = f"{path}:{number}"
        keyword = words[0].lower()

        # take the one subcircuit
        if keyword == ".subckt":
            if opened:
                raise Refused(f"{where}: a second .subckt, so the netlist is not flat")
            opened = True
            nodes = words[2:]
            ports = [net_of(node) for node in nodes]
        elif keyword == ".ends":
            if not opened or ended:
                raise Refused(f"{where}: .ends without its .subckt")
            ended = True
            continue
        elif keyword == ".end":
            continue
        elif not opened or ended:
            raise Refused(f"{where}: line outside the subcircuit: {line}")

        # find the nodes of each element
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise Refused(f"{where}: capacitor has {len(words)} fields, not 4: {line}")
            nodes = words[1:3]
            capacitors.append((words[1], words[2], farads(words[3], where)))
        elif keyword[0] in TWO_NODES and len(words) >= 4:
            nodes = words[1:3]
            if keyword[0] != "r":
                devices.append((None, nodes))
        elif keyword.startswith("m") and len(words) >= 6:
            nodes = words[1:5]
            devices.append((None, nodes))
        elif keyword.startswith("x"):
            positional = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
            if len(positional) < 2:
                raise Refused(f"{where}: instance without nodes and a subcircuit: {line}")
            nodes = positional[:-1]
            devices.append((positional[-1], nodes))
        else:
            raise Refused(f"{where}: cannot read: {line}")

        for piece in nodes:
            pieces.setdefault(net_of(piece), set()).add(piece)

    if not opened or not ended:
        raise Refused(f"{path}: no complete .subckt ... .ends")
    if not capacitors:
        raise Refused(f"{path}: no C element, so the netlist holds no wiring capacitance")
    return pieces, capacitors, ports, devices


def inner_nets(ports, devices, strip):
    """Inner nodes of resistor chains: nets that are no port and reach only the two ends of strips."""
    strips = [nodes for cell, nodes in devices if cell is not None and cell.lower().startswith(strip.lower())]
    if not strips:
        raise Refused(f"no instance of a subcircuit whose name begins with {strip}, so there is no strip")
    ends, others = set(), set(ports)
    for cell, nodes in devices:
        is_strip = cell is not None and cell.lower().startswith(strip.lower())
        for place, node in enumerate(nodes):
            (ends if is_strip and place < 2 else others).add(net_of(node))
    return ends - others


def resolve(name, pieces):
    """Net of a schematic name, XP or an inner path such as core/XP."""
    parts = name.split("/")
    if any(not part for part in parts):
        raise Refused(f"net {name}: an empty part in the path")

    # try each instance with and without its leading X, as Magic flattens Xcore/XP into xcore_xp
    choices = [[part.lower(), "x" + part.lower()] for part in parts[:-1]] + [[parts[-1].lower()]]
    found = {"_".join(path) for path in itertools.product(*choices)} & pieces.keys()
    if not found:
        raise Refused(f"net {name}: no piece in the netlist")
    if len(found) > 1:
        raise Refused(f"net {name}: more than one net fits ({', '.join(sorted(found))})")
    return found.pop()


def label(name):
    return name.replace("/", "_")


def wiring(path, names, ground, strip=None):
    """Figures of the listed nets, and of the inner nodes of strips named `strip`, as (name, value) pairs."""
    progress(f"reading {path}")
    pieces, capacitors, ports, devices = read_netlist(path)
    progress(f"{len(capacitors)} C elements on {len(pieces)} nets")

    # resolve the listed nets and the ground
    nets = {}
    for name in names:
        net = resolve(name, pieces)
        if net in nets.values():
            raise Refused(f"net {name}: listed twice")
        nets[name] = net
    ground_net = resolve(ground, pieces)

    # add up each pair of nets
    between, same = {}, 0
    for first, second, value in capacitors:
        a, b = net_of(first), net_of(second)
        if a == b:
            same += 1
            continue
        key = (a, b) if a < b else (b, a)
        between[key] = between.get(key, 0.0) + value

    figures = [("wiring_total_ff", sum(between.values()) / FEMTO), ("wiring_elements", len(capacitors)),
               ("wiring_same_net_elements", same)]

    # split each listed net's load among its partners
    for name, net in nets.items():
        partners = {}
        for (a, b), value in between.items():
            if net in (a, b):
                partners[b if a == net else a] = value
        figures.append((f"wiring_{label(name)}_ff", sum(partners.values()) / FEMTO))
        if net != ground_net:
            figures.append((f"wiring_{label(name)}_to_{label(ground)}_ff", partners.get(ground_net, 0.0) / FEMTO))
        for other, other_net in nets.items():
            if other_net not in (net, ground_net):
                figures.append((f"wiring_{label(name)}_to_{label(other)}_ff", partners.get(other_net, 0.0) / FEMTO))
        named = set(nets.values()) | {ground_net}
        rest = sum(value for partner, value in partners.items() if partner not in named)
        figures.append((f"wiring_{label(name)}_to_others_ff", rest / FEMTO))

    # add up every element that touches an inner node of the strips, once
    if strip is not None:
        inner = inner_nets(ports, devices, strip)
        progress(f"{len(inner)} inner nodes between {strip} strips")
        touching = [(a, b, value) for (a, b), value in between.items() if a in inner or b in inner]
        figures.append(("wiring_inner_nets", len(inner)))
        figures.append(("wiring_inner_ff", sum(value for _, _, value in touching) / FEMTO))
        figures.append((f"wiring_inner_to_{label(ground)}_ff",
                        sum(value for a, b, value in touching if ground_net in (a, b)) / FEMTO))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="Wiring capacitance of nets in an extracted netlist, in fF.")
    parser.add_argument("netlist", help="flat netlist from signoff extract")
    parser.add_argument("nets", nargs="+", help="nets as the schematic names them (XP, or core/XP inside Xcore)")
    parser.add_argument("--ground", default="VSS", help="net reported apart as the ground")
    parser.add_argument("--strips", metavar="SUBCKT",
                        help="add up the inner nodes of chains of strips whose subcircuit name begins with SUBCKT")
    options = parser.parse_args(argv[1:])
    try:
        figures = wiring(options.netlist, options.nets, options.ground, options.strips)
    except Refused as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
