"""Group cases"""
import re
from pathlib import Path

from block import Block, bridge
from draw import Case, Sketch, drawn
from pair import GOOD as PAIR, pair

# Each letter is one finger on the gate G, from the shared source to the device's own drain;
# D is an end dummy and x a dummy inside the row, both with their gates on the rail.
DRAINS = {"A": "X1", "B": "X2", "C": "X3"}

GOOD = "D B B A A B B D"


def row_nets(pattern, rail):
    gates, columns = [], [rail]
    for letter in pattern.split():
        if letter in ("D", "x"):
            gates.append(rail)
            columns.append(rail if letter == "x" else columns[-1])
            continue
        gates.append("G")
        columns.append(DRAINS[letter] if columns[-1] == rail else rail)
    return gates, columns


def group(*patterns, channel="n", finish=None, **row):
    """An NMOS group in a p-tap ring on VSS, or a PMOS one in an n-tap ring in an n-well on VDD."""
    rail = "VSS" if channel == "n" else "VDD"
    ring = {"ring": "p" if channel == "n" else "n", "net": rail, "label": rail}
    ring.update(finish or {})

    def sketch():
        drawing = Sketch("group")
        for pattern in patterns:
            gates, columns = row_nets(pattern, rail)
            drawing.mos_row(gates, columns, channel=channel, **row)
        return drawing.finish(**ring)
    return sketch


def case(name, sketch, want, word):
    return drawn(name, "group", sketch, want, word)


def placed(shift=None):
    """A pair with a group right of it, bridged on VSS, the group's gate G and drains unlabelled."""
    def build():
        block = Block("bias")
        block.part("bias_pair", pair(PAIR))
        block.part("bias_beta", group(GOOD, shift=shift))
        pair_box, group_box = block.parts["bias_pair"][0].bbox(), block.parts["bias_beta"][0].bbox()
        group_x = pair_box.right + 3000 - group_box.left
        block.place("bias_pair", 0, 0)
        block.place("bias_beta", group_x, 0, hidden={"G", "X1", "X2"})
        bridge(block, "bias_pair", 0, "bias_beta", group_x)
        return block
    return build


def block_case(name, build, want, word, instances=("--instance", "group:bias_beta")):
    def prepare(folder):
        path = build().write(Path(folder) / (re.sub(r"[^A-Za-z0-9]+", "_", name) + ".gds"))
        return ["--kit", "sky130", "--kind", "block", "--cell", "bias", *instances, str(path)]
    return Case(name, prepare, want, word)


CASES = [
    # good groups, NMOS and PMOS, one device and three
    case("group 1:2 NMOS", group(GOOD), "pass", "spread 0 nm"),
    case("group 1:2 PMOS", group(GOOD, channel="p"), "pass", "n-tap net carries VDD, wants VDD"),
    case("group of one device", group("D A A A A D"), "pass", "farthest centroid 0 nm off"),
    case("group of three devices", group("D C C B B A A B B C C D"), "pass", "G on X3 3875 nm; spread 0 nm"),

    # devices apart: 5 nm passes, 10 nm fails, either device moved
    case("group A 5 nm off", group(GOOD, shift={3: 10}), "pass", "spread 5 nm"),
    case("group A 10 nm off", group(GOOD, shift={3: 20}), "fail", "spread 10 nm"),
    case("group B 10 nm off", group(GOOD, shift={6: 40}), "fail", "spread 10 nm"),
    case("group without a common centroid", group("D A A B B B B D"), "fail", "spread 1800 nm"),
    case("group without a common centroid, B first", group("D B B B B A A D"), "fail", "spread 1800 nm"),

    # devices together but off the middle between the end dummies, on either side
    case("group off the middle, dummy inside on the right", group("D B B A A B B x D"), "fail",
         "farthest centroid 300 nm off"),
    case("group off the middle, dummy inside on the left", group("D x B B A A B B D"), "fail",
         "farthest centroid 300 nm off"),
    case("group with dummies inside on both sides", group("D B B x A A x B B D"), "pass", "farthest centroid 0 nm off"),

    # dummies, rows and ring
    case("group left dummy removed", group("B B A A B B D"), "fail", "left end dummy: gate on G, not the ring net"),
    case("group right dummy removed", group("D B B A A B B"), "fail", "right end dummy: gate on G, not the ring net"),
    case("group of two rows", group(GOOD, GOOD), "fail", "2 rows, but a group is one row"),
    case("group ring with a 0.1 um gap", group(GOOD, finish={"gap": True}), "fail", "tap is one polygon with 0 holes"),
    case("group with no devices", group(), "fail", "nothing to prove"),

    # the group placed in a block, and cells that are not there or not named right
    block_case("block group instance", placed(), "pass", "bias_beta at"),
    block_case("block group 10 nm off", placed(shift={3: 20}), "fail", "spread 10 nm"),
    block_case("block naming a group placed nowhere", placed(), "fail", "no instance of bias_gamma in bias",
               instances=("--instance", "group:bias_beta", "--instance", "group:bias_gamma")),
    block_case("block with a group of no cell", placed(), "fail", "--instance group: is not KIND:CELL",
               instances=("--instance", "group:")),
]
