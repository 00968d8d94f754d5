"""Pair cases"""
from draw import Sketch, drawn

GOOD = "D A A B B B B A A D"
SWAPPED = "D B B A A A A B B D"


def row_nets(pattern, dummy="VSS", first_dummy=None):
    """Gate and column nets of a pair row: each unit of fingers alternates drain and source."""
    gates = []
    for i, letter in enumerate(pattern.split()):
        if letter == "D":
            gates.append(first_dummy if (i == 0 and first_dummy) else dummy)
        else:
            gates.append(f"G{letter}")
    columns = ["S"]
    for gate in gates:
        if not gate.startswith("G"):
            columns.append("S")
        else:
            columns.append(f"D{gate[1:]}" if columns[-1] == "S" else "S")
    return gates, columns


def pair(*patterns, first_dummy=None, finish=None, **row):
    """A pair with one row per pattern, in a p-tap ring on VSS unless finish says otherwise."""
    def sketch():
        drawing = Sketch("pair")
        for pattern in patterns:
            gates, columns = row_nets(pattern, first_dummy=first_dummy)
            drawing.mos_row(gates, columns, **row)
        return drawing.finish(**(finish or {}))
    return sketch


def case(name, sketch, want, word):
    return drawn(name, "pair_abba", sketch, want, word)


CASES = [
    # good pairs
    case("pair one row", pair(GOOD), "pass", "GA centroid 3275 nm, GB 3275 nm"),
    case("pair two rows", pair(GOOD, SWAPPED), "pass", "row 2: GA centroid"),

    # tilings without a common centroid in each row
    case("pair AABB row", pair("D A A A A B B B B D"), "fail", "GA centroid 2075 nm, GB 4475 nm"),
    case("pair BBAA row", pair("D B B B B A A A A D"), "fail", "GA centroid 4475 nm, GB 2075 nm"),
    case("pair AABB/BBAA rows", pair("D A A A A B B B B D", "D B B B B A A A A D"), "fail", "row 1: GA centroid"),

    # centroids one and two grid steps apart
    case("pair centroids 5 nm apart", pair(GOOD, shift={2: 20}), "pass", "GA centroid 3280 nm, GB 3275 nm"),
    case("pair centroids 10 nm apart", pair(GOOD, shift={2: 40}), "fail", "GA centroid 3285 nm, GB 3275 nm"),
    case("pair centroids 10 nm apart, B ahead", pair(GOOD, shift={4: 40}), "fail", "GA centroid 3275 nm, GB 3285 nm"),

    # counts and area
    case("pair unequal gate counts", pair("D A A B B B B B A A D"), "fail", "gate count GA 4, GB 5"),
    case("pair unequal gate counts, A more", pair("D B B A A A A A B B D"), "fail", "gate count GA 5, GB 4"),
    case("pair one A finger wider", pair(GOOD, widen={1: 200}), "fail", "gate area GA 1.2300 um2, GB 1.2000 um2"),
    case("pair one B finger wider", pair(GOOD, widen={4: 200}), "fail", "gate area GA 1.2000 um2, GB 1.2300 um2"),

    # end dummies
    case("pair left dummy removed", pair("A A B B B B A A D"), "fail", "left end dummy: gate on GA, not the ring net"),
    case("pair right dummy removed", pair("D A A B B B B A A"), "fail", "right end dummy: gate on GA, not the ring net"),
    case("pair dummy of another L", pair(GOOD, lengths={0: 160}, shift={0: -5}), "fail", "L 160 nm, other gates 150 nm"),
    case("pair dummy 5 nm off pitch", pair(GOOD, shift={0: -5}), "fail", "pitch 605 nm, row pitch 600 nm"),
    case("pair right dummy 5 nm off pitch", pair(GOOD, shift={9: 5}), "fail", "pitch 605 nm, row pitch 600 nm"),
    case("pair dummy not tied to the ring", pair(GOOD, first_dummy="_floating"), "fail", "gate on unlabelled net"),
    case("pair of three devices", pair("D A B C C B A D"), "fail", "GA, GB, GC; a pair has two"),
    case("pair without implant", pair(GOOD, channel="none"), "fail", "10 gates are neither NMOS"),
    case("pair without dummies", pair("A A B B B B A A"), "fail", "left end dummy: gate on GA"),
]
