"""Ring cases"""
from draw import Sketch, drawn
from pair import GOOD, pair


def empty_ring(**finish):
    def sketch():
        return Sketch("ring").finish(**finish)
    return sketch


def case(name, kind, sketch, want, word):
    return drawn(name, kind, sketch, want, word)


CASES = [
    # a ring around an empty core
    case("guard ring", "guard_ring", empty_ring(), "pass", "p-tap net carries VSS, wants VSS"),
    case("guard ring without its label", "guard_ring", empty_ring(label=None), "fail", "no label, wants VSS"),
    case("guard ring labelled VDD", "guard_ring", empty_ring(label="VDD"), "fail", "carries VDD, wants VSS"),
    case("guard ring with a 0.1 um gap", "guard_ring", empty_ring(gap=True), "fail", "one polygon with 0 holes"),
    case("guard ring with li cut", "guard_ring", empty_ring(cut="li1.drawing"), "fail", "li over the tap is one polygon with 0 holes"),
    case("guard ring with metal 1 cut", "guard_ring", empty_ring(cut="met1.drawing"), "fail", "met1 over the tap is one polygon with 0 holes"),
    case("n-tap guard ring", "guard_ring", empty_ring(ring="n", net="VDD", label="VDD"), "pass", "n-tap net carries VDD"),

    # rings around a good pair
    case("pair ring with a 0.1 um gap", "pair_abba", pair(GOOD, finish={"gap": True}), "fail", "one polygon with 0 holes"),
    case("pair ring with metal 1 cut", "pair_abba", pair(GOOD, finish={"cut": "met1.drawing"}), "fail",
         "met1 over the tap is one polygon with 0 holes"),
    case("pair without a ring", "pair_abba", pair(GOOD, finish={"ring": None}), "fail", "no tap, so no ring"),
    case("pair ring with two holes", "pair_abba", pair(GOOD, finish={"split": True}), "fail", "one polygon with 2 holes"),
    case("pair outside the ring hole", "pair_abba", pair(GOOD, finish={"beside": True}), "fail",
         "10 gates and 0 strip bodies outside the hole"),
    case("pair ring without its label", "pair_abba", pair(GOOD, finish={"label": None}), "fail", "no label, wants VSS"),
    case("pair ring labelled VDD", "pair_abba", pair(GOOD, finish={"label": "VDD"}), "fail", "carries VDD, wants VSS"),
]
