"""Block cases"""
import re
from pathlib import Path

import klayout.db as db

from draw import IMPLANT, RING_WIDTH, Case, Sketch, kit_layers
from mirror import GOOD as MIRROR, mirror
from pair import GOOD as PAIR, pair

# Strips by letter: R1 runs from IN to X and R2 from X to OUT, each two strips in
# series through an inner node, and D is a dummy on the ring. X joins R1 and R2 as
# XP does in the core, and reaches the pair's gate GA on metal 3.
FEEDBACK = {
    "D": ("VSS", "VSS"),
    "a": ("IN", "_M1"),
    "A": ("X", "_M1"),
    "f": ("X", "_M2"),
    "F": ("OUT", "_M2"),
}

INSTANCES = ["--instance", "pair_abba:amp_pair", "--instance", "res_array:amp_res", "--instance", "mirror_cascode:amp_tail"]

# Room between instances, nm
SPACE = 3000

# Core placed in the outer block at this offset, nm
CORE_OFFSET = (10000, 20000)


def feedback(pattern="D a f F A D", **finish):
    def sketch():
        drawing = Sketch("array")
        drawing.res_row([FEEDBACK[letter] for letter in pattern.split()])
        return drawing.finish(**finish)
    return sketch


class Block:
    """A hierarchical cell in nm: sketches become sub-cells, and their labels go up into the top cell."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.numbers = kit_layers()
        self.top = self.layout.create_cell(name)
        self.parts = {}
        self.offsets = {}

    def index(self, layer):
        return self.layout.layer(*self.numbers[layer])

    def part(self, name, sketch, tap_cut=False):
        """A sub-cell copied from a sketch, without its labels; tap_cut removes a 0.2 um slice of its ring's tap."""
        drawing = sketch()
        cell = self.layout.create_cell(name)
        cell.copy_tree(drawing.cell)

        # lift the labels out of the sub-cell
        labels = []
        for layer in self.layout.layer_indexes():
            texts = list(cell.shapes(layer).each(db.Shapes.STexts))
            labels += [(layer, shape.text) for shape in texts]
            for shape in texts:
                cell.shapes(layer).erase(shape)

        # cut the bottom side of the ring's tap in the middle, under its li and metal 1
        if tap_cut:
            outer = cell.bbox().enlarged(-IMPLANT, -IMPLANT)
            middle = outer.center().x
            tap = db.Region(cell.shapes(self.index("tap.drawing")))
            tap -= db.Region(db.Box(middle - 100, outer.bottom - 10, middle + 100, outer.bottom + RING_WIDTH + 10))
            cell.shapes(self.index("tap.drawing")).clear()
            cell.shapes(self.index("tap.drawing")).insert(tap)

        self.parts[name] = (cell, drawing, labels)
        return cell

    def place(self, name, x, y, hidden=()):
        """Place a sub-cell and copy its labels into the top, except the hidden nets."""
        cell, _, labels = self.parts[name]
        self.offsets.setdefault(name, []).append((x, y))
        shift = db.Trans(db.Vector(x, y))
        self.top.insert(db.CellInstArray(cell.cell_index(), shift))
        for layer, text in labels:
            if text.string not in hidden:
                self.top.shapes(layer).insert(text.transformed(shift))

    def outer(self, name, x, y=0):
        """Outer edge of a placed sub-cell's ring, the sub-cell sitting at (x, y)."""
        box = self.parts[name][0].bbox().enlarged(-IMPLANT, -IMPLANT)
        return box.moved(db.Vector(x, y))

    def track(self, name, net, x, y):
        """Right end and height of a net's metal-2 track in a sub-cell placed at (x, y)."""
        tracks = self.parts[name][1].tracks
        (track_y, xs), = [(ty, xs) for (n, ty), xs in tracks.items() if n == net]
        return round(max(xs)) + x, track_y + y

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index(layer)).insert(db.Box(round(min(x0, x1)), round(min(y0, y1)),
                                                         round(max(x0, x1)), round(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, string, x, y):
        self.top.shapes(self.index(layer)).insert(db.Text(string, db.Trans(db.Vector(round(x), round(y)))))

    def wrap(self, name, x, y):
        """Place the whole block in a new top cell, whose labels are then the only ones."""
        inner = self.top
        self.top = self.layout.create_cell(name)
        shift = db.Trans(db.Vector(x, y))
        self.top.insert(db.CellInstArray(inner.cell_index(), shift))
        for layer in self.layout.layer_indexes():
            texts = list(inner.shapes(layer).each(db.Shapes.STexts))
            for shape in texts:
                self.top.shapes(layer).insert(shape.text.transformed(shift))
                inner.shapes(layer).erase(shape)
        return self

    def write(self, path):
        self.layout.write(str(path))
        return path


def bridge(block, left, left_x, right, right_x):
    """Join two rings side by side with metal 1 at the middle of their height."""
    a, b = block.outer(left, left_x), block.outer(right, right_x)
    y = (max(a.bottom, b.bottom) + min(a.top, b.top)) / 2
    block.box("met1.drawing", a.right - RING_WIDTH / 2, y - 300, b.left + RING_WIDTH / 2, y + 300)


def core(name="amp_core", tap_cut=False, gap=False, route_x=True, stub=None, spare=False):
    """A pair, a feedback array right of it and a tail mirror above it, with the core's routing.

    Without route_x, X stays inside the array; stub then runs it on metal 3 to that many nm past the array's right edge.
    """
    block = Block(name)
    block.part("amp_pair", pair(PAIR), tap_cut=tap_cut)
    block.part("amp_res", feedback(gap=gap))
    block.part("amp_tail", mirror(MIRROR))
    if spare:
        block.part("amp_spare", pair(PAIR))

    # place the array right of the pair and the mirror above it
    pair_box, array_box = block.parts["amp_pair"][0].bbox(), block.parts["amp_res"][0].bbox()
    array_x = pair_box.right + SPACE - array_box.left
    tail_y = pair_box.top + SPACE - block.parts["amp_tail"][0].bbox().bottom
    block.place("amp_pair", 0, 0, hidden={"GA"})
    block.place("amp_res", array_x, 0, hidden={"X", "OUT"})
    block.place("amp_tail", 0, tail_y)

    # join the rings on VSS
    bridge(block, "amp_pair", 0, "amp_res", array_x)
    below, above = block.outer("amp_pair", 0), block.outer("amp_tail", 0, tail_y)
    x = max(below.left, above.left) + 1000
    block.box("met1.drawing", x, below.top - RING_WIDTH / 2, x + 600, above.bottom + RING_WIDTH / 2)

    # run X from the array to the pair's gate GA on metal 3
    if route_x:
        gate_x, gate_y = block.track("amp_pair", "GA", 0, 0)
        node_x, node_y = block.track("amp_res", "X", array_x, 0)
        for x, y in ((gate_x, gate_y), (node_x, node_y)):
            block.square("via2.drawing", x, y, 200)
        block.box("met3.drawing", gate_x - 150, gate_y - 150, node_x + 150, gate_y + 150)
        block.box("met3.drawing", node_x - 150, min(gate_y, node_y) - 150, node_x + 150, max(gate_y, node_y) + 150)
    elif stub is not None:
        node_x, node_y = block.track("amp_res", "X", array_x, 0)
        block.square("via2.drawing", node_x, node_y, 200)
        block.box("met3.drawing", node_x - 150, node_y - 150, array_x + array_box.right + stub, node_y + 150)

    # take OUT up to metal 4 and label it there, below the array
    out_x, out_y = block.track("amp_res", "OUT", array_x, 0)
    block.square("via2.drawing", out_x, out_y, 200)
    block.square("met3.drawing", out_x, out_y, 400)
    block.square("via3.drawing", out_x, out_y, 200)
    bottom = array_box.bottom - SPACE
    block.box("met4.drawing", out_x - 200, bottom, out_x + 200, out_y + 200)
    block.text("met4.label", "OUT", out_x, bottom + 200)
    return block


def two_pairs(unlabelled=None):
    """Two placements of one pair cell side by side, bridged on VSS unless the one numbered unlabelled loses its ring's label."""
    block = Block("amp_core")
    block.part("amp_pair", pair(PAIR))
    box = block.parts["amp_pair"][0].bbox()
    second_x = box.width() + SPACE
    for number, x in enumerate((0, second_x)):
        block.place("amp_pair", x, 0, hidden={"VSS"} if number == unlabelled else ())
    if unlabelled is None:
        bridge(block, "amp_pair", 0, "amp_pair", second_x)
    return block


def um(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def block_case(name, build, want, word, instances=INSTANCES, kind="block", cell="amp_core"):
    def prepare(folder):
        block = build()
        path = block.write(Path(folder) / (re.sub(r"[^A-Za-z0-9]+", "_", name) + ".gds"))
        return ["--kit", "sky130", "--kind", kind, "--cell", cell, *instances, str(path)]
    return Case(name, prepare, want, word)


def at(name, offset):
    return f"{name} at ({um(offset[0])}, {um(offset[1])})"


PLACED = core().offsets
ARRAY, TAIL = at("amp_res", PLACED["amp_res"][0]), at("amp_tail", PLACED["amp_tail"][0])
SECOND = at("amp_pair", two_pairs().offsets["amp_pair"][1])
NESTED = "amp_pfb: " + at("amp_pair", CORE_OFFSET)

CASES = [
    # a good core, one case for each instance
    block_case("block pair instance", core, "pass", "amp_core: amp_pair at (0, 0): row 1: GB centroid"),
    block_case("block array whose end X leaves on metal 3", core, "pass",
               f"{ARRAY}: resistors: centroids by x IN-unlabelled net"),
    block_case("block array end OUT labelled on metal 4", core, "pass", "OUT-unlabelled net"),
    block_case("block mirror instance", core, "pass", f"{TAIL}: row 1: group centroids"),

    # the node between R1 and R2 kept inside the array, run to its edge and just past it
    block_case("block array node that stays inside", lambda: core(route_x=False), "pass", "IN-OUT (4 strips)"),
    block_case("block array node on metal 3 to the box's edge", lambda: core(route_x=False, stub=0), "pass",
               "IN-OUT (4 strips)"),
    block_case("block array node on metal 3 to 5 nm past the box", lambda: core(route_x=False, stub=5), "pass",
               "IN-unlabelled net"),

    # rings of instances
    block_case("tap_cut_under_strap", lambda: core(tap_cut=True), "fail",
               "amp_pair at (0, 0): ring: tap is one polygon with 0 holes"),
    block_case("block array ring with a 0.1 um gap", lambda: core(gap=True), "fail",
               f"{ARRAY}: ring: tap is one polygon with 0 holes"),

    # placements at any depth, and every placement of one cell
    block_case("block inside a block", lambda: core().wrap("amp_pfb", *CORE_OFFSET), "pass",
               f"{NESTED}: ring: tap is one polygon with 1 hole", cell="amp_pfb"),
    block_case("block of two pairs", two_pairs, "pass",
               f"{SECOND}: ring: p-tap net carries VSS", instances=INSTANCES[:2]),
    block_case("block of two pairs, the second ring unlabelled", lambda: two_pairs(unlabelled=1), "fail",
               f"{SECOND}: ring: p-tap net carries no label", instances=INSTANCES[:2]),
    block_case("block of two pairs, the first ring unlabelled", lambda: two_pairs(unlabelled=0), "fail",
               "amp_pair at (0, 0): ring: p-tap net carries no label", instances=INSTANCES[:2]),

    # instances that are not there
    block_case("block naming a cell that is not in the file", core, "fail", "no instance of amp_bias in amp_core",
               instances=INSTANCES + ["--instance", "mirror_cascode:amp_bias"]),
    block_case("block naming a cell placed nowhere", lambda: core(spare=True), "fail",
               "no instance of amp_spare in amp_core", instances=INSTANCES + ["--instance", "pair_abba:amp_spare"]),

    # garbled --instance lists
    block_case("block without --instance", core, "fail", "needs at least one --instance", instances=[]),
    block_case("block with kind pair_aabb in --instance", core, "fail", "unknown kind pair_aabb",
               instances=["--instance", "pair_aabb:amp_pair"]),
    block_case("block with --instance of no kind", core, "fail", "--instance amp_pair is not KIND:CELL",
               instances=["--instance", "amp_pair"]),
    block_case("block naming one cell twice", core, "fail", "names cell amp_pair twice",
               instances=INSTANCES + ["--instance", "pair_abba:amp_pair"]),
    block_case("pair with --instance", core, "fail", "--instance goes with --kind block",
               instances=INSTANCES[:2], kind="pair_abba", cell="amp_pair"),
]
