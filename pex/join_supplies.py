#!/usr/bin/env python3
"""Supply pieces of an RC extraction, joined"""

import argparse
import math
import os
import sys

# Magic splits a net into pieces named NET__SUFFIX
PIECE = "__"


class NetlistError(Exception):
    pass


def net_of(node):
    return node.split(PIECE, 1)[0]


def read_value(text, line_number):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"line {line_number}: value '{text}' is not a number")
    if not math.isfinite(value) or value < 0:
        raise NetlistError(f"line {line_number}: value '{text}' is not a finite positive number")
    return value


def join_subckt(lines, first_line, supplies, threshold):
    """Join the supply pieces that one resistor of at least threshold links; return lines and counts."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            parent[node] = parent.get(parent[node], parent[node])
            node = parent[node]
        return node

    # find resistors to short
    shorted = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] not in "Rr":
            continue
        if len(fields) < 4:
            raise NetlistError(f"line {first_line + index}: resistor '{line.strip()}' has no value")
        a, b = fields[1], fields[2]
        value = read_value(fields[3], first_line + index)
        if net_of(a) != net_of(b) or net_of(a) not in supplies or value < threshold:
            continue
        shorted.add(index)
        ra, rb = root(a), root(b)
        if ra != rb:
            # keep the port's own name as the joined node
            if (len(ra), ra) <= (len(rb), rb):
                parent[rb] = ra
            else:
                parent[ra] = rb

    # rename nodes and drop elements that join a node to itself
    out = []
    dropped_c = 0
    dropped_c_ff = 0.0
    for index, line in enumerate(lines):
        if index in shorted:
            continue
        fields = line.split()
        if fields and fields[0][0] in "XxRrCc" and len(fields) >= 3:
            kind = fields[0][0].upper()
            if kind == "X":
                # rename the terminals, never the model or parameters
                terminals = [f for f in fields[1:] if "=" not in f][:-1]
                renamed = [root(f) for f in terminals]
                fields = [fields[0]] + renamed + fields[1 + len(terminals):]
            else:
                fields = [fields[0], root(fields[1]), root(fields[2])] + fields[3:]
                if fields[1] == fields[2]:
                    if kind == "C":
                        if len(fields) < 4:
                            raise NetlistError(f"line {first_line + index}: capacitor '{line.strip()}' has no value")
                        dropped_c += 1
                        dropped_c_ff += read_value(fields[3], first_line + index) * 1e15
                    continue
            line = " ".join(fields)
        out.append(line)
    return out, len(shorted), dropped_c, dropped_c_ff


def join(text, supplies, threshold):
    lines = text.split("\n")
    out = []
    inside = None
    body = []
    body_start = 0
    report = []
    for number, line in enumerate(lines, 1):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            if inside is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {inside}")
            fields = line.split()
            if len(fields) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            inside = fields[1]
            body = []
            body_start = number + 1
            out.append(line)
            continue
        if head == ".ends":
            if inside is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            joined, shorted, dropped_c, dropped_c_ff = join_subckt(body, body_start, supplies, threshold)
            out.extend(joined)
            report.append((inside, shorted, dropped_c, dropped_c_ff))
            inside = None
            out.append(line)
            continue
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        (body if inside is not None else out).append(line)
    if inside is not None:
        raise NetlistError(f".subckt {inside} has no .ends")
    if not report:
        raise NetlistError("no .subckt in the netlist")
    return "\n".join(out), report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Magic's RC netlist (signoff extract)")
    parser.add_argument("out", help="netlist to write")
    parser.add_argument("--supplies", default="VSS,VDD", help="nets whose pieces are joined")
    parser.add_argument("--ohms", type=float, default=1000.0, help="least resistance that is shorted")
    args = parser.parse_args()
    supplies = {net for net in args.supplies.split(",") if net}
    if not supplies or args.ohms <= 0:
        print("join_supplies: give at least one supply and a positive --ohms", file=sys.stderr)
        return 2

    # read, join and write
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        joined, report = join(text, supplies, args.ohms)
    except (OSError, NetlistError) as error:
        print(f"join_supplies: {args.netlist}: {error}", file=sys.stderr)
        return 1
    first = f"* written by pex/join_supplies.py from {args.netlist}: {','.join(sorted(supplies))} pieces linked by {args.ohms:g} ohm or more are joined\n"
    with open(args.out + ".tmp", "w") as handle:
        handle.write(first + joined)
    os.replace(args.out + ".tmp", args.out)
    for cell, shorted, dropped_c, dropped_c_ff in report:
        print(f"join_supplies: {cell}: {shorted} resistors shorted, {dropped_c} capacitors ({dropped_c_ff:.3f} fF) between joined pieces dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
