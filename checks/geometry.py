#!/usr/bin/env python3
"""Geometric check"""
import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

KINDS = ("pair_abba", "mirror_cascode", "res_array", "guard_ring", "group", "block")

# Kinds that a block's --instance can name; a group is a block's own matched row
INSTANCE_KINDS = ("pair_abba", "res_array", "mirror_cascode", "group")

# Layer names are the kit's own, looked up in its KLayout layer file.
KITS = {
    "sky130": {
        "layer_file": ("PDK_ROOT", "sky130A/libs.tech/klayout/tech/sky130A.lyp"),
        "layers": {
            "diff": "diff.drawing",
            "tap": "tap.drawing",
            "poly": "poly.drawing",
            "poly_res": "poly.res",
            "licon": "licon1.drawing",
            "li": "li1.drawing",
            "mcon": "mcon.drawing",
            "met1": "met1.drawing",
            "via": "via.drawing",
            "met2": "met2.drawing",
            "via2": "via2.drawing",
            "met3": "met3.drawing",
            "via3": "via3.drawing",
            "met4": "met4.drawing",
            "nwell": "nwell.drawing",
            "nsdm": "nsdm.drawing",
            "psdm": "psdm.drawing",
        },
        "labels": {"li": "li1.label", "met1": "met1.label", "met2": "met2.label", "met3": "met3.label",
                   "met4": "met4.label"},
        "supplies": {"p": "VSS", "n": "VDD"},
    },
}

# One 5 nm grid step
CENTROID_TOLERANCE_NM = 5.0
EXACT_NM = 1e-3


class Refused(Exception):
    pass


def read_layer_file(path):
    """Layers and datatypes of every named entry, such as 'poly.drawing - 66/20'."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"{path}: no such layer file")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise Refused(f"{path}: garbled layer file: {error}")
    layers = {}
    for element in root.iter("name"):
        match = re.fullmatch(r"\s*(\S+)\s+-\s+(\d+)/(\d+)\s*", element.text or "")
        if not match:
            continue
        layers.setdefault(match.group(1), set()).add((int(match.group(2)), int(match.group(3))))
    if not layers:
        raise Refused(f"{path}: no entry named like 'poly.drawing - 66/20'")
    return layers


def resolve_layers(kit, layer_path):
    table = read_layer_file(layer_path)
    resolved = {}
    for role, name in list(kit["layers"].items()) + [("label:" + k, v) for k, v in kit["labels"].items()]:
        if name not in table:
            raise Refused(f"{layer_path}: no layer named {name}")
        if len(table[name]) > 1:
            numbers = " and ".join(f"{a}/{b}" for a, b in sorted(table[name]))
            raise Refused(f"{layer_path}: layer {name} is given as {numbers}")
        resolved[role] = next(iter(table[name]))
    return resolved


def kit_layer_file(kit_name, kit):
    variable, relative = kit["layer_file"]
    root = os.environ.get(variable)
    if not root:
        raise Refused(f"kit {kit_name}: ${variable} is not set, so its layer file cannot be found")
    return Path(root) / relative


def read_cell(gds, cell_name):
    """The layout and the named cell, not yet flattened."""
    path = Path(gds)
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Refused(f"{path}: cannot be read: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise Refused(f"{path}: no cell {cell_name} (cells: {names})")
    return layout, cell


def read_instances(values):
    """Kind and cell of every --instance KIND:CELL, in the order given."""
    instances = []
    for value in values:
        kind, colon, name = value.partition(":")
        if not colon or not kind or not name or ":" in name:
            raise Refused(f"--instance {value} is not KIND:CELL")
        if kind not in INSTANCE_KINDS:
            raise Refused(f"unknown kind {kind} in --instance {value} (known: {', '.join(INSTANCE_KINDS)})")
        if name in [other for _, other in instances]:
            raise Refused(f"--instance names cell {name} twice")
        instances.append((kind, name))
    return instances


def placements(layout, top, names):
    """Every placement of the named cells at any depth under top, as transformations into top."""
    found = {}

    def walk(cell):
        if cell.cell_index() in found:
            return found[cell.cell_index()]
        placed = []
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            inner = walk(child)
            for element in instance.cell_inst.each_cplx_trans():
                if child.name in names:
                    placed.append((child, element))
                placed += [(cell_below, element * trans) for cell_below, trans in inner]
        found[cell.cell_index()] = placed
        return placed

    return walk(top)


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def moment(polygon, axis):
    """Twice the area, and six times the first moment along axis (0 for x, 1 for y)."""
    def contour(points):
        points = [(p.x, p.y) for p in points]
        area2 = first = 0
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            area2 += cross
            first += ((x0 + x1) if axis == 0 else (y0 + y1)) * cross
        return (area2, first) if area2 >= 0 else (-area2, -first)

    area2, first = contour(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        hole_area2, hole_first = contour(polygon.each_point_hole(hole))
        area2, first = area2 - hole_area2, first - hole_first
    return area2, first


def interior_point(polygon):
    """A point strictly inside the polygon: the vertex mean of one of its trapezoids."""
    piece = max(polygon.decompose_trapezoids(), key=lambda p: p.area())
    points = list(piece.each_point())
    return db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))


class Gate:
    """One finger: its gate polygon and the nets on its terminals."""

    def __init__(self, channel, net, source, drain, polygons, length, scale):
        self.channel = channel
        self.net = net
        self.diffusions = frozenset(n for n in (source, drain) if n is not None)
        self.polygons = polygons
        area2 = first = 0
        for polygon in polygons:
            a, f = moment(polygon, 0)
            area2, first = area2 + a, first + f
        self.area = area2 / 2 * scale * scale
        self.x = first / (3 * area2) * scale if area2 else 0.0
        self.length = length


class Strip:
    """One resistor strip: its body and the nets on its two heads."""

    def __init__(self, body, heads, scale):
        self.body = body
        self.heads = heads
        box = body.bbox()
        self.box = (box.width() * scale, box.height() * scale)
        self.area2, self.first = {}, {}
        for axis in (0, 1):
            self.area2[axis], self.first[axis] = moment(body, axis)
        self.scale = scale

    def centre(self, axis):
        return self.first[axis] / (3 * self.area2[axis]) * self.scale


def kit_labels(layers):
    return [role[len("label:"):] for role in layers if role.startswith("label:")]


class Extraction:
    """Connectivity, fingers, strips and the ring of one flattened cell."""

    def __init__(self, layout, cell, layers):
        self.dbu = layout.dbu
        self.scale = layout.dbu * 1000.0
        index = {role: layout.layer(*number) for role, number in layers.items()}
        self.flat = {role: db.Region(cell.begin_shapes_rec(i)) for role, i in index.items() if not role.startswith("label:")}

        # derive the device and conductor layers
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n
        deep = {role: l2n.make_layer(i, role) for role, i in index.items() if not role.startswith("label:")}
        poly = deep["poly"] - deep["poly_res"]
        gate = deep["diff"] & poly
        ngate = (gate & deep["nsdm"]) - deep["nwell"]
        pgate = gate & deep["psdm"] & deep["nwell"]
        nsd = ((deep["diff"] & deep["nsdm"]) - deep["nwell"]) - gate
        psd = (deep["diff"] & deep["psdm"] & deep["nwell"]) - gate
        ntap = deep["tap"] & deep["nsdm"]
        substrate = l2n.make_layer("substrate")
        for region, name in ((poly, "poly_conductor"), (ngate, "ngate"), (pgate, "pgate"), (nsd, "nsd"), (psd, "psd"), (ntap, "ntap")):
            l2n.register(region, name)
        self.poly, self.tap = poly, deep["tap"]

        # extract one device per finger and combine none
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": poly, "W": substrate})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": psd, "G": pgate, "P": poly, "W": deep["nwell"]})

        # connect the stack from diffusion and poly up to metal 4
        metals = ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
        stack = [nsd, psd, poly, deep["tap"], ntap, deep["nwell"], substrate] + [deep[name] for name in metals]
        self.conductors = stack
        for region in stack:
            l2n.connect(region)
        for lower in (nsd, psd, poly, deep["tap"]):
            l2n.connect(lower, deep["licon"])
        for lower, upper in zip(metals, metals[1:]):
            l2n.connect(deep[lower], deep[upper])
        l2n.connect(ntap, deep["tap"])
        l2n.connect(ntap, deep["nwell"])
        l2n.connect_global(substrate, "substrate")

        # attach the labels to the conductors under them
        for role in kit_labels(layers):
            text = l2n.make_text_layer(index["label:" + role], "label_" + role)
            l2n.connect(deep[role], text)

        l2n.extract_netlist()
        circuits = list(l2n.netlist().each_circuit_top_down())
        if not circuits:
            raise Refused(f"{cell.name}: the extraction holds no circuit")
        self.circuit = circuits[0]
        self.names = {}
        for net in self.circuit.each_net():
            self.names[net.cluster_id] = sorted(n for n in net.name.split(",") if n) if net.name else []

        flat = self.flat
        flat_gate = flat["diff"] & (flat["poly"] - flat["poly_res"])
        flat_ngate = (flat_gate & flat["nsdm"]) - flat["nwell"]
        flat_pgate = flat_gate & flat["psdm"] & flat["nwell"]
        self.unclassified = (flat_gate - flat_ngate - flat_pgate).merged()
        self.gates = self._gates()
        self.rows = rows_of(self.flat["diff"], self.gates)
        self.strips = self._strips()

    def label(self, net):
        if net is None:
            return "no net"
        labels = self.names.get(net, [])
        return "/".join(labels) if labels else f"unlabelled net ${net}"

    def labels(self, net):
        return self.names.get(net, [])

    def is_end(self, net):
        """Whether a resistor head's net is an end of its resistor: a labelled net."""
        return bool(self.labels(net))

    def net_at(self, region, polygon):
        point = interior_point(polygon)
        net = self.l2n.probe_net(region, db.DPoint(point.x * self.dbu, point.y * self.dbu))
        return None if net is None else net.cluster_id

    def _gates(self):
        terminal = db.DeviceClassMOS4Transistor
        shapes = {}
        for net in self.circuit.each_net():
            for ref in net.each_terminal():
                if ref.terminal_id() == terminal.TERMINAL_G:
                    region = db.Region()
                    for part in self.l2n.shapes_of_terminal(ref).values():
                        region += part
                    shapes[ref.device().id()] = list(region.merged().each())
        gates = []
        for device in self.circuit.each_device():
            if device.id() not in shapes or not shapes[device.id()]:
                raise Refused(f"device {device.expanded_name()} has no gate shape")

            def net(which):
                found = device.net_for_terminal(which)
                return None if found is None else found.cluster_id

            gates.append(Gate(
                device.device_class().name,
                net(terminal.TERMINAL_G),
                net(terminal.TERMINAL_S),
                net(terminal.TERMINAL_D),
                shapes[device.id()],
                device.parameter("L") * 1000.0,
                self.scale,
            ))
        return gates

    def _strips(self):
        bodies = (self.flat["poly"] & self.flat["poly_res"]).merged()
        heads = (self.flat["poly"] - self.flat["poly_res"]).merged()
        strips = []
        for body in bodies.each():
            touching = sorted(heads.interacting(db.Region(body)).each(),
                              key=lambda head: (-head.bbox().center().y, head.bbox().center().x))
            strips.append(Strip(body, [(head, self.net_at(self.poly, head)) for head in touching], self.scale))
        return strips


def rows_of(diffusion, gates):
    """Gates grouped by the diffusion polygon they lie in, each row left to right."""
    diffusions = sorted(diffusion.merged().each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    rows = [[] for _ in diffusions]
    for gate in gates:
        point = interior_point(gate.polygons[0])
        point = db.Point(round(point.x), round(point.y))
        home = [i for i, polygon in enumerate(diffusions) if polygon.inside(point)]
        if len(home) != 1:
            raise Refused(f"a gate at x {gate.x:.0f} nm lies in {len(home)} diffusion polygons")
        rows[home[0]].append(gate)
    return [sorted(row, key=lambda g: g.x) for row in rows if row]


class Window:
    """The part of a block's extraction that lies inside one instance's box.

    Nets and their labels are those of the whole block.
    """

    def __init__(self, extraction, box):
        self.whole = extraction
        self.box = box
        self.area = db.Region(box)
        self.dbu, self.scale = extraction.dbu, extraction.scale
        self.l2n, self.tap, self.poly = extraction.l2n, extraction.tap, extraction.poly

        # clip the layers and keep what lies wholly inside
        self.flat = {role: region & self.area for role, region in extraction.flat.items()}
        self.unclassified = extraction.unclassified.inside(self.area)
        self.gates = [g for g in extraction.gates if all(self.holds(p) for p in g.polygons)]
        self.rows = rows_of(self.flat["diff"], self.gates)
        self.strips = [s for s in extraction.strips if self.holds(s.body)]
        self.leaving = {}

    def holds(self, polygon):
        return self.box.contains(polygon.bbox().p1) and self.box.contains(polygon.bbox().p2)

    def label(self, net):
        return self.whole.label(net)

    def labels(self, net):
        return self.whole.labels(net)

    def net_at(self, region, polygon):
        return self.whole.net_at(region, polygon)

    def is_end(self, net):
        """Whether a resistor head's net is an end: labelled, or with conductor outside the box."""
        if net is None or self.labels(net):
            return net is not None
        if net not in self.leaving:
            found = self.whole.circuit.net_by_cluster_id(net)
            if found is None:
                raise Refused(f"net ${net} of a strip head is not in the extracted netlist")
            self.leaving[net] = any(not (self.l2n.shapes_of_net(found, layer, True) - self.area).is_empty()
                                    for layer in self.whole.conductors)
        return self.leaving[net]


class Report:
    def __init__(self, cell):
        self.cell = cell
        self.failed = 0

    def proof(self, subject, detail, ok):
        self.failed += 0 if ok else 1
        print(f"geometry: {self.cell}: {subject}: {detail}: {'pass' if ok else 'FAIL'}", flush=True)


def nm(value):
    return f"{value:.0f}" if abs(value - round(value)) < 0.05 else f"{value:.1f}"


class Ring:
    """The tap ring: its hole, its net and its tap type."""

    def __init__(self, extraction):
        self.extraction = extraction
        flat = extraction.flat
        self.polygons = list(flat["tap"].merged().each())
        self.hole = None
        if len(self.polygons) == 1 and self.polygons[0].holes() == 1:
            self.hole = db.Region(db.Polygon(list(self.polygons[0].each_point_hole(0))))
        self.nets = {extraction.net_at(extraction.tap, polygon) for polygon in self.polygons}
        self.net = next(iter(self.nets)) if len(self.nets) == 1 else None
        tap = flat["tap"]
        if self.polygons and (tap - flat["psdm"]).is_empty() and (tap & flat["nwell"]).is_empty():
            self.type = "p"
        elif self.polygons and (tap - flat["nsdm"]).is_empty() and (tap - flat["nwell"]).is_empty():
            self.type = "n"
        else:
            self.type = None

    def prove(self, report, supplies):
        extraction = self.extraction

        # count the ring's polygons and holes
        if not self.polygons:
            report.proof("ring", "no tap, so no ring", False)
        elif len(self.polygons) > 1:
            report.proof("ring", f"tap is {len(self.polygons)} polygons, not one closed ring", False)
        else:
            holes = self.polygons[0].holes()
            report.proof("ring", f"tap is one polygon with {holes} hole{'s' if holes != 1 else ''}", holes == 1)

        # prove the ring's li and metal 1 closed over its tap
        if self.hole is not None:
            band = db.Region(self.polygons[0])
            for name in ("li", "met1"):
                over = (extraction.flat[name] & band).merged()
                polygons = list(over.each())
                holes = polygons[0].holes() if len(polygons) == 1 else 0
                shape = f"{len(polygons)} polygons" if len(polygons) != 1 else f"one polygon with {holes} hole{'s' if holes != 1 else ''}"
                report.proof("ring", f"{name} over the tap is {shape}", len(polygons) == 1 and holes == 1)

        # look for gates and strip bodies outside the hole
        held = f"{len(extraction.gates)} gates and {len(extraction.strips)} strip bodies"
        if self.hole is None:
            report.proof("ring", f"no single hole to hold the {held}", False)
        else:
            outside_gates = len([g for g in extraction.gates if not all(
                (db.Region(p) - self.hole).is_empty() for p in g.polygons)])
            outside_bodies = len([s for s in extraction.strips if not (db.Region(s.body) - self.hole).is_empty()])
            outside = outside_gates + outside_bodies
            detail = f"{held} inside the hole" if not outside else \
                f"{outside_gates} gates and {outside_bodies} strip bodies outside the hole"
            report.proof("ring", detail, outside == 0)

        # read the supply label on the ring's net
        if self.type is None:
            report.proof("ring", "tap is neither all under PSDM outside NWELL nor all under NSDM inside NWELL", False)
        elif self.net is None:
            report.proof("ring", f"{self.type}-tap carries {len(self.nets)} nets, not one", False)
        else:
            want = supplies[self.type]
            other = supplies["p" if self.type == "n" else "n"]
            labels = extraction.labels(self.net)
            ok = want in labels and other not in labels
            said = "/".join(labels) if labels else "no label"
            report.proof("ring", f"{self.type}-tap net carries {said}, wants {want}", ok)


def gate_names(extraction, nets):
    return ", ".join(extraction.label(n) for n in nets)


def row_pitch(row):
    """Most common centre spacing of the inner gates (the smaller on a tie), or None."""
    inner = row[1:-1]
    spacings = [round(b.x - a.x, 3) for a, b in zip(inner, inner[1:])]
    if not spacings:
        return None
    counts = Counter(spacings)
    return min(counts, key=lambda s: (-counts[s], s))


def prove_end_dummies(report, extraction, ring, number, row):
    pitch = row_pitch(row)
    for side, gate, neighbour in (("left", row[0], row[1] if len(row) > 1 else None),
                                  ("right", row[-1], row[-2] if len(row) > 1 else None)):
        faults, facts = [], []

        # check the tie to the ring
        if ring.net is not None and gate.net == ring.net:
            facts.append(f"gate on the ring net {extraction.label(ring.net)}")
        else:
            faults.append(f"gate on {extraction.label(gate.net)}, not the ring net"
                          + ("" if ring.net is not None else " (the ring has no single net)"))

        # compare L with the other gates
        others = sorted({round(g.length, 3) for g in row if g is not row[0] and g is not row[-1]})
        others_text = "/".join(nm(l) for l in others) or "none"
        if others and all(abs(gate.length - l) <= EXACT_NM for l in others):
            facts.append(f"L {nm(gate.length)} nm as the row")
        else:
            faults.append(f"L {nm(gate.length)} nm, other gates {others_text} nm")

        # compare the spacing with the row's pitch
        if neighbour is None or pitch is None:
            faults.append("no row pitch to compare (fewer than two inner gates)")
        else:
            spacing = abs(gate.x - neighbour.x)
            if abs(spacing - pitch) <= EXACT_NM:
                facts.append(f"pitch {nm(spacing)} nm as the row")
            else:
                faults.append(f"pitch {nm(spacing)} nm, row pitch {nm(pitch)} nm")

        report.proof(f"row {number}", f"{side} end dummy: " + "; ".join(faults or facts), not faults)


def centroid(gates):
    area = sum(g.area for g in gates)
    return sum(g.area * g.x for g in gates) / area


def prove_devices(report, extraction):
    """Fingers found, and none that is neither NMOS nor PMOS; False when there is nothing to prove."""
    stray = extraction.unclassified.count()
    if stray:
        report.proof("devices", f"{stray} gates are neither NMOS (NSDM outside NWELL) nor PMOS (PSDM inside NWELL)", False)
    if not extraction.gates:
        report.proof("devices", "no MOS gates, so nothing to prove", False)
        return False
    count = Counter(g.channel for g in extraction.gates)
    report.proof("devices", f"{count['NMOS']} NMOS and {count['PMOS']} PMOS fingers in {len(extraction.rows)} row{'s' if len(extraction.rows) != 1 else ''}", True)
    return True


def prove_pair(report, extraction, ring):
    if not prove_devices(report, extraction):
        return
    inner = {g.net for row in extraction.rows for g in row[1:-1]} - {ring.net}
    devices = sorted(inner, key=lambda n: (extraction.label(n), n or 0))
    have_two = len(devices) == 2
    report.proof("devices", f"gate nets besides the ring: {gate_names(extraction, devices) or 'none'}"
                 + ("" if have_two else "; a pair has two"), have_two)

    for number, row in enumerate(extraction.rows, 1):
        if have_two:
            a, b = ([g for g in row if g.net == net] for net in devices)
            name_a, name_b = (extraction.label(n) for n in devices)

            # compare centroids in this row alone
            if a and b:
                x_a, x_b = centroid(a), centroid(b)
                report.proof(f"row {number}", f"{name_a} centroid {nm(x_a)} nm, {name_b} {nm(x_b)} nm",
                             abs(x_a - x_b) <= CENTROID_TOLERANCE_NM + EXACT_NM)
            else:
                report.proof(f"row {number}", f"centroid: {name_a} has {len(a)} gates, {name_b} {len(b)}", False)

            # compare gate counts and gate area
            report.proof(f"row {number}", f"gate count {name_a} {len(a)}, {name_b} {len(b)}", len(a) == len(b))
            area_a, area_b = sum(g.area for g in a), sum(g.area for g in b)
            report.proof(f"row {number}", f"gate area {name_a} {area_a / 1e6:.4f} um2, {name_b} {area_b / 1e6:.4f} um2",
                         abs(area_a - area_b) <= EXACT_NM)
        prove_end_dummies(report, extraction, ring, number, row)


def device_groups(extraction, ring, row):
    """Gate label, diffusion labels and centroid of each device in a row, the ring's dummies left out.

    A device is the gates of one gate net on the diffusion nets that not every gate of the row shares.
    """
    working = [g for g in row if ring.net is None or g.net != ring.net]
    shared = frozenset.intersection(*(g.diffusions for g in working)) if working else frozenset()
    groups = {}
    for gate in working:
        groups.setdefault((gate.net, gate.diffusions - shared), []).append(gate)
    return sorted((extraction.label(net), "/".join(sorted(extraction.label(n) for n in nets)) or "shared", centroid(gates))
                  for (net, nets), gates in groups.items())


def prove_mirror(report, extraction, ring):
    if not prove_devices(report, extraction):
        return
    for number, row in enumerate(extraction.rows, 1):
        placed = device_groups(extraction, ring, row)
        text = ", ".join(f"{gate} on {nets} {nm(x)} nm" for gate, nets, x in placed)
        if len(placed) < 2:
            report.proof(f"row {number}", f"{len(placed)} device group ({text or 'none'}), nothing to match", False)
        else:
            spread = max(x for _, _, x in placed) - min(x for _, _, x in placed)
            report.proof(f"row {number}", f"group centroids {text}; spread {nm(spread)} nm",
                         spread <= CENTROID_TOLERANCE_NM + EXACT_NM)
        prove_end_dummies(report, extraction, ring, number, row)


def prove_group(report, extraction, ring):
    if not prove_devices(report, extraction):
        return
    if len(extraction.rows) != 1:
        report.proof("devices", f"{len(extraction.rows)} rows, but a group is one row", False)
    for number, row in enumerate(extraction.rows, 1):
        placed = device_groups(extraction, ring, row)
        text = ", ".join(f"{gate} on {nets} {nm(x)} nm" for gate, nets, x in placed)
        if not placed:
            report.proof(f"row {number}", "no device besides the dummies", False)
        else:
            # compare the centroids with each other and with the middle between the end dummies
            spread = max(x for _, _, x in placed) - min(x for _, _, x in placed)
            middle = (row[0].x + row[-1].x) / 2
            worst = max(abs(x - middle) for _, _, x in placed)
            report.proof(f"row {number}", f"device centroids {text}; spread {nm(spread)} nm",
                         spread <= CENTROID_TOLERANCE_NM + EXACT_NM)
            report.proof(f"row {number}", f"middle between the end dummies {nm(middle)} nm, farthest centroid "
                         f"{nm(worst)} nm off", worst <= CENTROID_TOLERANCE_NM + EXACT_NM)
        prove_end_dummies(report, extraction, ring, number, row)


def prove_res_array(report, extraction, ring):
    strips = extraction.strips
    if not strips:
        report.proof("strips", "no poly resistor strips, so nothing to prove", False)
        return

    # find two heads on every strip and one axis for all
    broken = [s for s in strips if len(s.heads) != 2]
    if broken:
        report.proof("strips", f"{len(broken)} of {len(strips)} strips lack a head at each end (head counts "
                     f"{', '.join(str(len(s.heads)) for s in broken)})", False)
        return
    axes = set()
    for strip in strips:
        (first, _), (second, _) = strip.heads
        a, b = first.bbox().center(), second.bbox().center()
        axes.add(0 if abs(b.y - a.y) >= abs(b.x - a.x) else 1)
    if len(axes) != 1:
        report.proof("strips", "strips run both across and along the array", False)
        return
    axis = axes.pop()
    across = "x" if axis == 0 else "y"
    strips = sorted(strips, key=lambda s: s.centre(axis))
    report.proof("strips", f"{len(strips)} strips, ordered by {across}", True)

    # check the dummies at both ends
    for side, strip in (("first", strips[0]), ("last", strips[-1])):
        nets = [net for _, net in strip.heads]
        ok = ring.net is not None and all(net == ring.net for net in nets)
        report.proof("strips", f"{side} strip by {across} at {nm(strip.centre(axis))} nm has heads on "
                     f"{', '.join(extraction.label(n) for n in nets)}"
                     + (", a dummy" if ok else ", not a dummy on the ring net"), ok)

    # compare every strip's width and length
    sizes = [(s.box[axis], s.box[1 - axis]) for s in strips]
    counts = Counter(sizes)
    common = min(counts, key=lambda s: (-counts[s], s))
    odd = [f"strip {i} is {nm(w)} by {nm(l)} nm" for i, (w, l) in enumerate(sizes, 1) if (w, l) != common]
    report.proof("strips", f"width {nm(common[0])} nm and length {nm(common[1])} nm"
                 + (f"; {', '.join(odd)}" if odd else " for every strip"), not odd)

    # join strips into resistors through inner nodes, then by their ends
    working = [s for s in strips if not (ring.net is not None and all(net == ring.net for _, net in s.heads))]
    parent = list(range(len(working)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    by_net = {}
    for i, strip in enumerate(working):
        for _, net in strip.heads:
            if not extraction.is_end(net):
                by_net.setdefault(net, []).append(i)
    for members in by_net.values():
        for other in members[1:]:
            parent[root(other)] = root(members[0])
    chains = {}
    for i in range(len(working)):
        chains.setdefault(root(i), []).append(working[i])
    resistors = {}
    for chain in chains.values():
        ends = frozenset(net for strip in chain for _, net in strip.heads if extraction.is_end(net))
        key = ends if ends else frozenset(net for strip in chain for _, net in strip.heads)
        resistors.setdefault(key, []).extend(chain)

    # compare each resistor's centroid with the middle of the array
    middle = (strips[0].centre(axis) + strips[-1].centre(axis)) / 2
    placed = []
    for ends, chain in resistors.items():
        area2 = sum(s.area2[axis] for s in chain)
        x = sum(s.first[axis] for s in chain) / (3 * area2) * extraction.scale
        name = "-".join(sorted(extraction.label(n) for n in ends))
        placed.append((x, name, len(chain)))
    placed.sort(key=lambda p: p[1])
    if not placed:
        report.proof("resistors", "every strip is a dummy, so there is no resistor to place", False)
        return
    text = ", ".join(f"{name} ({count} strips) {nm(x)} nm" for x, name, count in placed)
    worst = max(abs(p[0] - middle) for p in placed)
    report.proof("resistors", f"centroids by {across} {text}; middle of the array {nm(middle)} nm, "
                 f"farthest {nm(worst)} nm off", worst <= CENTROID_TOLERANCE_NM + EXACT_NM)


def prove(kind, report, extraction, supplies):
    ring = Ring(extraction)
    ring.prove(report, supplies)
    if kind == "pair_abba":
        prove_pair(report, extraction, ring)
    elif kind == "mirror_cascode":
        prove_mirror(report, extraction, ring)
    elif kind == "res_array":
        prove_res_array(report, extraction, ring)
    elif kind == "group":
        prove_group(report, extraction, ring)


def prove_block(arguments, kit, layout, cell, layers, instances):
    dbu = layout.dbu

    # find every instance and its box before flattening
    placed = placements(layout, cell, {name for _, name in instances})
    boxes = []
    for kind, name in instances:
        mine = sorted(((trans, child.bbox().transformed(trans)) for child, trans in placed if child.name == name),
                      key=lambda item: (item[0].disp.y, item[0].disp.x))
        if not mine:
            raise Refused(f"no instance of {name} in {arguments.cell}")
        boxes += [(kind, name, trans, box) for trans, box in mine]

    # extract the whole block, so that its own labels name the nets
    cell.flatten(-1, True)
    extraction = Extraction(layout, cell, layers)

    # prove each instance inside its box
    failed = 0
    for kind, name, trans, box in boxes:
        where = f"{name} at ({um(trans.disp.x * dbu)}, {um(trans.disp.y * dbu)})"
        print(f"geometry: {arguments.cell}: {where}: {kind} in the box ({um(box.left * dbu)}, {um(box.bottom * dbu)}) "
              f"to ({um(box.right * dbu)}, {um(box.top * dbu)}) um", flush=True)
        report = Report(f"{arguments.cell}: {where}")
        prove(kind, report, Window(extraction, box), kit["supplies"])
        failed += report.failed
    return failed


def run(arguments):
    if db is None:
        raise Refused(f"{sys.executable} cannot import klayout.db; run the check with $PYTHON_EXE")
    kit = KITS.get(arguments.kit)
    if kit is None:
        raise Refused(f"unknown kit {arguments.kit} (known: {', '.join(KITS)})")
    if arguments.kind not in KINDS:
        raise Refused(f"unknown kind {arguments.kind} (known: {', '.join(KINDS)})")
    instances = read_instances(arguments.instance)
    if arguments.kind == "block" and not instances:
        raise Refused("a block needs at least one --instance KIND:CELL")
    if arguments.kind != "block" and instances:
        raise Refused(f"--instance goes with --kind block, not with {arguments.kind}")
    layer_path = Path(arguments.layers) if arguments.layers else kit_layer_file(arguments.kit, kit)
    layers = resolve_layers(kit, layer_path)
    layout, cell = read_cell(arguments.gds, arguments.cell)
    print(f"geometry: {arguments.cell}: {arguments.kind} from {arguments.gds}, layers from {layer_path}", flush=True)

    if arguments.kind == "block":
        return prove_block(arguments, kit, layout, cell, layers, instances)
    cell.flatten(-1, True)
    report = Report(arguments.cell)
    prove(arguments.kind, report, Extraction(layout, cell, layers), kit["supplies"])
    return report.failed


def main(argv):
    parser = argparse.ArgumentParser(prog="geometry.py", description="Prove centroids, dummies and rings on a built GDS.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--kind", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--layers", help="KLayout layer file that replaces the kit's own")
    parser.add_argument("--instance", action="append", default=[], metavar="KIND:CELL",
                        help="with --kind block, a primitive cell to prove wherever it is placed")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv[1:])
    try:
        failed = run(arguments)
    except Refused as error:
        print(f"geometry: {arguments.cell}: FAIL ({error})")
        return 1
    except Exception as error:
        print(f"geometry: {arguments.cell}: FAIL (the check stopped: {type(error).__name__}: {error})")
        return 1
    if failed:
        print(f"geometry: {arguments.cell}: FAIL ({failed} proof{'s' if failed != 1 else ''} failed)")
        return 1
    print(f"geometry: {arguments.cell}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
