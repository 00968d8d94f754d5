"""Resistor array cases"""
from draw import Sketch, drawn

# Strips by letter, as (top head, bottom head): a and A make one resistor in series
# through the unlabelled _MID, each pair of b or c strips one in parallel, and D is a
# dummy on the ring.
STRIPS = {
    "D": ("VSS", "VSS"),
    "a": ("A1", "_MID"),
    "A": ("A2", "_MID"),
    "b": ("B1", "B2"),
    "c": ("C1", "C2"),
}


def array(pattern, finish=None, **row):
    def sketch():
        drawing = Sketch("array")
        drawing.res_row([STRIPS[letter] for letter in pattern.split()], **row)
        return drawing.finish(**(finish or {}))
    return sketch


def case(name, sketch, want, word):
    return drawn(name, "res_array", sketch, want, word)


GOOD = "D a b b A D"

CASES = [
    # good arrays, series and parallel resistors
    case("array of two resistors", array(GOOD), "pass", "A1-A2 (2 strips) 3175 nm, B1-B2 (2 strips) 3175 nm"),
    case("array of three resistors", array("D a b c c b A D"), "pass", "C1-C2 (2 strips) 4175 nm"),

    # end strips
    case("array without its left dummy", array("a b b A D"), "fail", "first strip by x at 675 nm has heads on A1, unlabelled net"),
    case("array without its right dummy", array("D a b b A"), "fail", "last strip by x at 4675 nm has heads on A2, unlabelled net"),

    # resistors without a common centroid, either one ahead
    case("array AABB", array("D a A b b D"), "fail", "farthest 1000 nm off"),
    case("array BBAA", array("D b b a A D"), "fail", "farthest 1000 nm off"),

    # one strip of another size, one grid step off
    case("array strip 5 nm longer", array(GOOD, lengths={2: 2005}), "fail", "strip 3 is 350 by 2005 nm"),
    case("array strip 5 nm wider", array(GOOD, widths={2: 355}), "fail", "strip 3 is 355 by 2000 nm"),
    case("array end strip 5 nm shorter", array(GOOD, lengths={0: 1995}), "fail", "strip 1 is 350 by 1995 nm"),

    # a strip without its bottom head
    case("array strip with one head", array(GOOD, headless={2}), "fail", "1 of 6 strips lack a head at each end"),

    # nothing to match, nothing to prove, no ring
    # one resistor alone, centred and off the middle
    case("array of one resistor", array("D a A D"), "pass", "A1-A2 (2 strips) 2175 nm; middle of the array 2175 nm"),
    case("array of one resistor off the middle", array("D a A D D"), "fail", "farthest 500 nm off"),
    case("array of dummies only", array("D D D"), "fail", "no resistor to place"),
    case("array with no strips", array(""), "fail", "no poly resistor strips"),
    case("array without its ring", array(GOOD, finish={"ring": None}), "fail", "no tap"),
]
