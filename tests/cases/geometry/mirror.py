"""Mirror cases"""
from draw import Sketch, drawn

# Each unit is one branch, bottom device and cascode in series: rail, G, X, VC, out, VC, X, G, rail.
UNITS = {
    "R": ("X1", "IREF"),
    "O": ("X2", "IOUT"),
}


def row_nets(pattern, rail):
    gates, columns = [], [rail]
    for unit in pattern.split():
        if unit == "D":
            gates.append(rail)
            columns.append(rail)
            continue
        middle, out = UNITS[unit]
        gates += ["G", "VC", "VC", "G"]
        columns += [middle, out, middle, rail]
    return gates, columns


def mirror(*patterns, channel="n", finish=None, **row):
    """An NMOS mirror in a p-tap ring on VSS, or a PMOS one in an n-tap ring in an n-well on VDD."""
    rail = "VSS" if channel == "n" else "VDD"
    ring = {"ring": "p" if channel == "n" else "n", "net": rail, "label": rail}
    ring.update(finish or {})

    def sketch():
        drawing = Sketch("mirror")
        for pattern in patterns:
            gates, columns = row_nets(pattern, rail)
            drawing.mos_row(gates, columns, channel=channel, **row)
        return drawing.finish(**ring)
    return sketch


def one_group():
    """A row of four fingers of one device between dummies."""
    def sketch():
        drawing = Sketch("mirror")
        drawing.mos_row(["VSS", "G", "G", "G", "G", "VSS"], ["VSS", "VSS", "X1", "VSS", "X1", "VSS", "VSS"])
        return drawing.finish()
    return sketch


def case(name, sketch, want, word):
    return drawn(name, "mirror_cascode", sketch, want, word)


GOOD = "D R O O R D"

CASES = [
    # good mirrors, one ratio and another
    case("mirror NMOS in a p-tap ring", mirror(GOOD), "pass", "spread 0 nm"),
    case("mirror NMOS, two rows", mirror(GOOD, "D O R R O D"), "pass", "row 2: group centroids"),
    case("mirror PMOS in an n-tap ring", mirror(GOOD, channel="p"), "pass", "n-tap net carries VDD, wants VDD"),
    case("mirror 1:2", mirror("D O R R O D", "D O O R R O O D"), "pass", "row 2: group centroids"),

    # groups without a common centroid, either group ahead
    case("mirror RROO", mirror("D R R O O D"), "fail", "spread 4800 nm"),
    case("mirror OORR", mirror("D O O R R D"), "fail", "spread 4800 nm"),

    # one gate of one group moved: 5 nm passes, 10 nm fails, first or last group
    case("mirror group 5 nm off", mirror(GOOD, shift={4: 20}), "pass", "spread 5 nm"),
    case("mirror group 10 nm off", mirror(GOOD, shift={4: 40}), "fail", "spread 10 nm"),
    case("mirror cascode group 10 nm off", mirror(GOOD, shift={7: 40}), "fail", "spread 10 nm"),

    # dummies and ring
    case("mirror left dummy removed", mirror("R O O R D"), "fail", "left end dummy: gate on G, not the ring net"),
    case("mirror right dummy removed", mirror("D R O O R"), "fail", "right end dummy: gate on G, not the ring net"),
    case("mirror PMOS ring labelled VSS", mirror(GOOD, channel="p", finish={"label": "VSS"}), "fail",
         "n-tap net carries VSS, wants VDD"),
    case("mirror PMOS ring outside the n-well", mirror(GOOD, channel="p", finish={"ring": "n_bare"}), "fail",
         "neither"),
    case("mirror with no devices", mirror(), "fail", "nothing to prove"),
    case("mirror row of one device", one_group(), "fail", "1 device group (G on shared"),
]
