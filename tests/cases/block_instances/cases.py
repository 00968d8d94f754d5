"""Cases of the block-instance list"""
from dataclasses import dataclass, field

# A core of a pair, an array and a tail, an outer block around it, and a block with a kit primitive
CORE = """kind = "block"
name = "core"
ports = ["A", "B", "VSS"]

[[prim]]
kind = "pair_abba"
name = "core_pair"

[[prim]]
kind = "res_array"
name = "core_res"

[[prim]]
kind = "mirror_cascode"
name = "core_tail"

[[instance]]
name = "pair"
cell = "core_pair"
pins = { GA = "A", VSS = "VSS" }

[[instance]]
name = "res"
cell = "core_res"
pins = { PA = "A", MA = "B", VSS = "VSS" }

[[instance]]
name = "tail"
cell = "core_tail"
pins = { IN = "B", VSS = "VSS" }
"""

OUTER = """kind = "block"
name = "outer"
ports = ["A", "B", "VSS"]

[[prim]]
kind = "res_array"
name = "outer_res"

[[instance]]
name = "core"
cell = "core"
pins = { A = "A", B = "B", VSS = "VSS" }

[[instance]]
name = "res"
cell = "outer_res"
pins = { PA = "A", MA = "B", VSS = "VSS" }

[[instance]]
name = "again"
cell = "core"
pins = { A = "B", B = "A", VSS = "VSS" }
"""

KITTED = """kind = "block"
name = "kitted"
ports = ["A", "VSS"]

[[instance]]
name = "pair"
cell = "pair_abba"
pins = { GA = "A", VSS = "VSS" }

[[instance]]
name = "ring"
cell = "guard_ring"
pins = { VSS = "VSS" }
"""

DEVICES = """kind = "block"
name = "devices"
ports = ["A", "VSS"]

[[device]]
name = "m1"
type = "nfet"
d = "A"
g = "A"
s = "VSS"
b = "VSS"
w = 1.0
l = 0.15
fingers = 2
"""

GROUPED = DEVICES.replace('name = "devices"', 'name = "grouped"') + """
[[group]]
name = "pair"
devices = { A = "m1" }
pattern = "D A A D"
"""

AROUND = """kind = "block"
name = "around"
ports = ["A", "VSS"]

[[instance]]
name = "inner"
cell = "grouped"
pins = { A = "A", VSS = "VSS" }
"""

KIT_PRIMS = {
    "pair_abba.toml": 'kind = "pair_abba"\nname = "pair_abba"\nw = 2.0\n',
    "guard_ring.toml": 'kind = "guard_ring"\nname = "guard_ring"\n',
}


def config(*cells, library='"build/gds/{cell}.gds"'):
    """A configuration with a [[cell]] for each (name, layout); a layout of None leaves the key out."""
    text = f"[library]\ncells = []\nlayout = {library}\n"
    for name, layout in cells:
        text += f'\n[[cell]]\nname = "{name}"\n' + ("" if layout is None else f'layout = "{layout}"\n')
    return text


@dataclass
class Case:
    """A run on the files given, which must print exactly lines, or fail saying word."""

    name: str
    config: str
    blocks: dict
    lines: list = None
    word: str = ""
    prims: dict = field(default_factory=lambda: dict(KIT_PRIMS))


BLOCKS = {"core.toml": CORE, "outer.toml": OUTER}
CORE_LINE = "core build/gds/core.gds --instance pair_abba:core_pair --instance res_array:core_res --instance mirror_cascode:core_tail"

CASES = [
    # blocks with and without a layout
    Case("core and an outer block laid out", config(("core", "build/gds/core.gds"), ("outer", None)), BLOCKS,
         lines=[CORE_LINE, "outer build/gds/outer.gds --instance pair_abba:core_pair --instance res_array:core_res "
                "--instance mirror_cascode:core_tail --instance res_array:outer_res"]),
    Case("no block laid out", config(("core", ""), ("outer", "")), BLOCKS, lines=[]),
    Case("a primitive's cell beside a block", config(("core_pair", None), ("core", "build/gds/core.gds")), BLOCKS,
         lines=[CORE_LINE]),
    Case("kit primitives in a block", config(("kitted", None)), {"kitted.toml": KITTED},
         lines=["kitted build/gds/kitted.gds --instance pair_abba:pair_abba"]),

    # missing and garbled files
    Case("missing configuration", None, BLOCKS, word="no such file"),
    Case("garbled configuration", "[[cell]\nname = 1", BLOCKS, word="garbled TOML"),
    Case("cell without a name", "[[cell]]\nlayout = \"a.gds\"\n", BLOCKS, word="a [[cell]] has no name"),
    Case("garbled block", config(("core", "build/gds/core.gds")),
         {**BLOCKS, "outer.toml": OUTER.replace("[[instance]]", "[[instance]", 1)}, word="garbled TOML"),
    Case("instance without a cell", config(("core", "build/gds/core.gds")),
         {"core.toml": CORE.replace('cell = "core_tail"\n', "")}, word="an [[instance]] has no cell"),
    Case("missing folder of blocks", config(("core", "build/gds/core.gds")), None, word="no such folder"),
    Case("block named unlike its file", config(("core", "build/gds/core.gds")), {"core.toml": OUTER},
         word="describes outer, not core"),

    # instances that cannot be resolved
    Case("instance of an unknown cell", config(("core", "build/gds/core.gds")),
         {"core.toml": CORE.replace('cell = "core_tail"', 'cell = "core_tale"')},
         word="instance tail names the unknown cell core_tale"),
    Case("block that instances itself through another", config(("outer", "build/gds/outer.gds")),
         {"outer.toml": OUTER, "core.toml": CORE + '\n[[instance]]\nname = "up"\ncell = "outer"\npins = {}\n'},
         word="outer instances itself through outer -> core -> outer"),
    Case("cell described twice", config(("core", "build/gds/core.gds")),
         {**BLOCKS, "outer.toml": OUTER.replace('name = "outer_res"', 'name = "core_res"')}, word="described twice"),
    Case("laid-out block with nothing to prove", config(("devices", "build/gds/devices.gds")),
         {"devices.toml": DEVICES}, word="holds no pair_abba, res_array, mirror_cascode or group"),

    # a block's own groups, in it and in a block around it
    Case("group of a block", config(("grouped", None), ("around", None)), {"grouped.toml": GROUPED, "around.toml": AROUND},
         lines=["grouped build/gds/grouped.gds --instance group:grouped_pair",
                "around build/gds/around.gds --instance group:grouped_pair"]),
    Case("group without a name", config(("grouped", None)),
         {"grouped.toml": GROUPED.replace('name = "pair"\n', "")}, word="a [[group]] has no name"),
    Case("group whose row cell is a cell already", config(("grouped", None)),
         {"grouped.toml": GROUPED, "grouped_pair.toml": DEVICES.replace('name = "devices"', 'name = "grouped_pair"')},
         word="cell grouped_pair is described twice"),
]
